import math
import sys
from pathlib import Path

import numpy
import pytest

from waveforms import (AMPLITUDE, EN_TIME, FREQUENCY, RISE, STEP, backward_lags, envelope, forward_lags, phases,
                       settings, upper_lags, write_table)

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring as bench  # noqa: E402


# WAVEFORMS

def main_window(time, lags=None, amplitudes=None, shape=None, code=1):
    columns = {"time": time} | settings(time, code)
    columns |= phases(time, forward_lags() if lags is None else lags, amplitudes, shape)
    columns["i(vdd)"] = numpy.full_like(time, -16e-3)
    return columns


def sample_run(folder, equal=False, **changes):
    """The files of one run: the matched pair apart (a mismatch sample) or equal (a corner), and the 6 ns window."""
    folder = Path(folder)
    time = numpy.arange(0, bench.WINDOW_END + STEP / 2, STEP)
    second = "-1.83e-05" if equal else "-1.85e-05"
    (folder / "ring_op.txt").write_text(f" ibias i(vmatcha) i(vmatchb) \n 4.5e-01 -1.83e-05 {second} \n")
    write_table(folder / "ring_main.txt", main_window(time, **changes))
    return folder


@pytest.fixture
def offline(monkeypatch):
    """The design point and valphi's prediction without the tables."""
    monkeypatch.setattr(bench, "design_point", lambda: ("design.toml", {"band": {"tt": 1}}))
    monkeypatch.setattr(bench, "prediction", lambda corner, band, vtune, design: {"f_ghz": 19.2, "idd_ma": 16.0, "swing_min_vpk": 0.8})


def figures(folder, seed="3"):
    return dict(bench.analyse(folder, "tt", seed))


# FORWARD MODE

def test_forward_ring_gives_its_figures(tmp_path, offline):
    found = figures(sample_run(tmp_path))
    assert found["forward"] == 1
    assert found["step_err_deg"] == pytest.approx(0, abs=1e-3)
    assert found["order_margin_deg"] == pytest.approx(22.5, abs=1e-3)
    assert found["f_ghz"] == pytest.approx(19.2, rel=1e-6)
    assert found["swing_min_vpk"] == pytest.approx(2 * AMPLITUDE, rel=1e-4)
    assert found["idd_ma"] == pytest.approx(16.0, rel=1e-9)
    assert found["t90_ns"] == pytest.approx(RISE * math.log(10) * 1e9, abs=0.03)
    assert found["pred_err_swing_pct"] == pytest.approx(0, abs=0.02)
    assert "vgs_max_v" not in found


def test_corner_run_gives_the_same_figures(tmp_path, offline):
    found = figures(sample_run(tmp_path, equal=True), seed="")
    assert found["forward"] == 1
    assert found["f_ghz"] == pytest.approx(19.2, rel=1e-6)


@pytest.mark.parametrize("lags", [backward_lags(), upper_lags()], ids=["backward", "247.5 degrees"])
def test_other_modes_are_not_forward(lags):
    time = numpy.arange(5e-9, 6e-9, STEP)
    columns = {"time": time} | {name[2:-1]: wave for name, wave in phases(time, lags, shape=numpy.ones_like(time)).items()}
    assert sorted(numpy.diff(sorted(lags))) == pytest.approx([22.5] * 15)
    assert bench.forward_at(columns, 6e-9) == 0


@pytest.mark.parametrize("lags", [backward_lags(), upper_lags()], ids=["backward", "247.5 degrees"])
def test_window_in_another_mode_prints_forward_zero(tmp_path, offline, lags):
    found = figures(sample_run(tmp_path, lags=lags))
    assert found["forward"] == 0


def test_a_ring_that_never_started_is_not_forward():
    time = numpy.arange(2e-9, 3e-9, STEP)
    columns = {"time": time} | {f"ph{k}": numpy.full_like(time, 1.2) for k in range(16)}
    assert bench.forward_at(columns, 3e-9) == 0


def test_backward_mode_is_forward_in_reverse_pin_order():
    lags = numpy.array(backward_lags())
    assert bench.order(-lags, [0, *range(15, 0, -1)])[0] == 1
    assert bench.order(-lags)[0] == 0


@pytest.mark.parametrize("shift, inside", [(2.05, False), (1.95, True)])
def test_step_error_limit(shift, inside):
    lags = forward_lags()
    lags[5] += shift
    time = numpy.arange(5e-9, 6e-9, STEP)
    waves = list(phases(time, lags, shape=numpy.ones_like(time)).values())
    _, _, phase = bench.sine_fit(time, waves, 6e-9)
    forward, _, error = bench.order(phase)
    assert forward == 1
    assert error == pytest.approx(shift, abs=1e-4)
    assert (error <= 2) == inside


# SETTLING

@pytest.mark.parametrize("change, settled", [(0.021, False), (0.019, True)])
def test_settling_over_the_last_nanosecond(change, settled):
    time = numpy.arange(0, 6e-9 + STEP / 2, STEP)
    shape = envelope(time) * (1 + change * (time - 5.5e-9) / 1e-9)
    waves = list(phases(time, forward_lags(), shape=shape).values())
    if settled:
        assert 0 < bench.start_time(time, waves, 1 / FREQUENCY, EN_TIME, 6e-9) < 2e-9
    else:
        with pytest.raises(bench.BenchError, match="has not settled"):
            bench.start_time(time, waves, 1 / FREQUENCY, EN_TIME, 6e-9)


@pytest.mark.parametrize("drift, settled", [(0.55, False), (0.45, True)])
def test_phase_settling_over_the_last_nanosecond(tmp_path, offline, capsys, drift, settled):
    # ph5 slides by drift degrees a nanosecond, so its steps to ph4 and ph6 change by that much over the window's end.
    time = numpy.arange(0, bench.WINDOW_END + STEP / 2, STEP)
    main = main_window(time)
    lag = math.radians(5 * 22.5) + numpy.radians(drift) * (time - 5.5e-9) / 1e-9
    main["v(ph5)"] = 0.9 + AMPLITUDE * envelope(time) * numpy.cos(2 * math.pi * FREQUENCY * time - lag)
    waves = [main[f"v(ph{k})"] for k in range(16)]
    assert bench.phase_settling(time, waves, bench.WINDOW_END) == pytest.approx(drift, rel=0.02)
    folder = sample_run(tmp_path)
    write_table(folder / "ring_main.txt", main)
    printed = dict(figures(folder))
    assert printed["forward"] == 1
    assert ("step_err_deg" in printed) == settled
    assert ("order_margin_deg" in printed) == settled
    assert "swing_min_vpk" in printed
    assert ("phases have not settled" in capsys.readouterr().err) != settled


# SMALLEST SWING

@pytest.mark.parametrize("position", [0, 3, 7])
@pytest.mark.parametrize("rising", [True, False])
def test_smallest_tank_swing_is_found(position, rising):
    sizes = numpy.linspace(0.30, 0.44, 8)[:: 1 if rising else -1].tolist()
    sizes[position] = 0.25
    amplitudes = sizes + sizes
    time = numpy.arange(5e-9, 6e-9, STEP)
    columns = {"time": time} | {name[2:-1]: wave for name, wave in
                                phases(time, forward_lags(), amplitudes, numpy.ones_like(time)).items()}
    swings = bench.tank_swings(columns, FREQUENCY, time >= 5.4e-9)
    assert int(numpy.argmin(swings)) == position
    assert min(swings) == pytest.approx(0.5, rel=1e-6)


# BROKEN RUNS

def run_main(folder, capsys):
    code = bench.main(["--dir", str(folder), "--corner", "tt", "--seed", "3"])
    message = capsys.readouterr()
    return code, message.out, message.err.strip()


def test_missing_file_fails(tmp_path, offline, capsys):
    (sample_run(tmp_path) / "ring_main.txt").unlink()
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "ring_main.txt is missing" in err and "\n" not in err


def test_truncated_file_fails(tmp_path, offline, capsys):
    path = sample_run(tmp_path) / "ring_main.txt"
    path.write_text(path.read_text()[:-40])
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "truncated" in err and "\n" not in err


def test_run_that_stopped_early_fails(tmp_path, offline, capsys):
    path = sample_run(tmp_path) / "ring_main.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-500]))
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "stopped early" in err and "\n" not in err


def test_value_that_is_not_finite_fails(tmp_path, offline, capsys):
    path = sample_run(tmp_path) / "ring_main.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[100] = lines[100].replace("1.200000000e+00", "nan", 1)
    path.write_text("".join(lines))
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and "not finite" in err


def test_corner_and_sample_must_agree(tmp_path, offline, capsys):
    folder = sample_run(tmp_path)
    code = bench.main(["--dir", str(folder), "--corner", "tt", "--seed", ""])
    assert code == 1
    assert "mismatch sample" in capsys.readouterr().err


def test_missing_prediction_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "valphi.predict", None)
    with pytest.raises(bench.BenchError, match="cannot be imported"):
        bench.prediction("tt", 1, 0.6, "design/lcvco16.toml")

def test_missing_matched_pair_fails(tmp_path, offline, capsys):
    (sample_run(tmp_path) / "ring_op.txt").write_text(" ibias i(vmatcha) \n 4.5e-01 -1.83e-05 \n")
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "does not hold the currents of the matched pair" in err


@pytest.mark.parametrize("code", [0, 2])
def test_window_at_another_band_code_fails(tmp_path, offline, code):
    with pytest.raises(bench.BenchError, match=f"held band code {code}, but the design point's code at tt is 1"):
        figures(sample_run(tmp_path, code=code))


def test_supply_current_is_a_mean_over_time():
    # 10 mA for the first 0.4 ns on a dense grid, then 20 mA for 0.6 ns on a sparse one: 16 mA over time, not the
    # 12.6 mA that a mean over points would give.
    time = numpy.concatenate([numpy.arange(0, 0.4e-9, 0.1e-12), numpy.arange(0.4e-9, 1e-9 + 1e-15, 1e-12)])
    current = numpy.where(time < 0.4e-9, 10e-3, 20e-3)
    assert current.mean() < 13e-3
    assert bench.time_mean(time, current) == pytest.approx(16e-3, rel=2e-3)


# LIMITS OF THE RUN

@pytest.mark.parametrize("amplitude, running", [(0.049, False), (0.051, True)])
@pytest.mark.parametrize("position", [0, 15])
def test_running_level(tmp_path, offline, amplitude, running, position):
    amplitudes = [AMPLITUDE] * 16
    amplitudes[position] = amplitude
    assert figures(sample_run(tmp_path, amplitudes=amplitudes))["forward"] == int(running)


@pytest.mark.parametrize("short, whole", [(1.1e-12, False), (0.9e-12, True)])
def test_slack_at_the_end_of_a_file(tmp_path, short, whole):
    time = numpy.append(numpy.arange(0, 1e-9, STEP), 2e-9 - short)
    path = tmp_path / "run.txt"
    write_table(path, {"time": time, "v(en)": numpy.zeros_like(time)})
    if whole:
        assert bench.table(path, ["en"], 2e-9)["time"][-1] == pytest.approx(2e-9 - short)
    else:
        with pytest.raises(bench.BenchError, match="stopped early"):
            bench.table(path, ["en"], 2e-9)


@pytest.mark.parametrize("spread, corner", [(0.9e-9, True), (1.1e-9, False)])
@pytest.mark.parametrize("larger", ["a", "b"])
def test_matched_pair_spread_that_makes_a_corner(tmp_path, spread, corner, larger):
    first, second = -1.83e-05, -1.83e-05 * (1 + spread)
    if larger == "a":
        first, second = second, first
    (tmp_path / "ring_op.txt").write_text(f" ibias i(vmatcha) i(vmatchb) \n 4.5e-01 {first:.15e} {second:.15e} \n")
    assert bench.is_corner(tmp_path, None) == corner
