"""The readings of doc/studies/slow_mode.py on waves whose second mode and plates are known."""

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "doc/studies"))
import slow_mode  # noqa: E402

FORWARD, AMPLITUDE = 19.9e9, 0.5
NANOSECOND = 1e-9


def ring_waves(second_frequency, second_step, second_size, growth, stop=14e-9, step=0.5e-12):
    """Sixteen outputs: the forward mode at 22.5 degrees an output and a second mode growing at growth per second."""
    time = numpy.arange(0, stop, step)
    outputs = numpy.arange(16)
    forward = AMPLITUDE * numpy.cos(2 * math.pi * FORWARD * time[:, None] - math.radians(22.5) * outputs)
    second = (second_size * numpy.exp(growth * time)[:, None]
              * numpy.cos(2 * math.pi * second_frequency * time[:, None] - math.radians(second_step) * outputs))
    columns = {"time": time}
    for index in range(16):
        columns[f"ph{index}"] = 0.9 + forward[:, index] + second[:, index]
    return columns


@pytest.mark.parametrize("growth", [0.08e9, -0.3e9])
def test_second_mode_growth_and_step(growth, capsys):
    columns = ring_waves(21.1e9, 67.5, 0.01, growth)
    found = slow_mode.second_mode(columns, 14.0, 4.0, 12.0)
    assert found == pytest.approx(growth / 1e9, abs=0.01)
    lines = [line.split() for line in capsys.readouterr().out.splitlines() if line.strip().startswith("8.0")]
    assert float(lines[0][2]) == pytest.approx(21.1, abs=0.01)
    assert float(lines[0][5]) == pytest.approx(67.5, abs=0.5)


@pytest.mark.parametrize("end_ns", [6.0, 8.0, 10.0])
def test_the_mode_above_is_read_whichever_tone_the_search_finds(end_ns):
    """A second mode above the forward one and a weaker product below it: the reading gives the one above."""
    above = ring_waves(21.1e9, 67.5, 0.01, 0.0)
    below = ring_waves(2 * FORWARD - 21.1e9, -22.5, 0.004, 0.0)
    time = above["time"]
    block = numpy.column_stack([above[f"ph{i}"] + below[f"ph{i}"] - 0.9 - AMPLITUDE
                                * numpy.cos(2 * math.pi * FORWARD * time - math.radians(22.5) * i) for i in range(16)])
    second, _, (amplitude, phase) = slow_mode.two_modes(time, block, end_ns * NANOSECOND, 2 * math.pi * FORWARD)
    assert second / (2 * math.pi) == pytest.approx(21.1e9, rel=1e-4)
    assert amplitude.mean() == pytest.approx(0.01, rel=0.02)
    lags = (phase[0] - phase) % 360.0
    assert numpy.diff(lags) % 360.0 == pytest.approx(numpy.full(15, 67.5), abs=0.5)


def test_plates_settle_where_a_hand_calculation_puts_them():
    """Plates 50 mV low at the step that come back with 18 ns: within 1 mV after 18 ns x ln 50, read at the end
    of the ten-period mean whose middle is there."""
    columns = ring_waves(21.1e9, 67.5, 0.0, 0.0, stop=120e-9, step=2e-12)
    time = columns["time"]
    for name in slow_mode.plate_names():
        columns[name] = 1.11 - 0.05 * numpy.exp(-(time - 3e-9).clip(0) / 18e-9) * (time >= 3e-9) \
            + 0.3 * numpy.cos(2 * math.pi * FORWARD * time)
    values = {"band_step": "0@3", "stop_ns": "120"}
    span = 10 / FORWARD * 1e9
    left = 50 * math.exp(-(117 - span / 2) / 18)       # mV still to go in the last mean, which the reading calls settled
    expected = 18 * math.log(50 / (1 + left)) + span / 2
    found = slow_mode.plate_settling(columns, values)
    assert found == pytest.approx(expected, abs=0.5)


def test_a_missing_run_file_fails(tmp_path):
    (tmp_path / "setting.txt").write_text("stop_ns = 20\n")
    with pytest.raises(slow_mode.ring.BenchError, match="missing"):
        slow_mode.read(type("Arguments", (), {"out": tmp_path, "start": 4.0, "end": 12.0})())
