"""The ring's slow modes: the envelope model against its reduced ring, the varactor against ngspice, and the picks."""

import math
import os
import subprocess

import numpy as np
import pytest

from valphi import slow
from valphi.errors import RangeError, SimulationError
from valphi.kit import Kit

FF_BAND = 2


@pytest.fixture(scope="module")
def envelope(design, tables, ff):
    return slow.schematic_model(design, tables, ff, FF_BAND, 0.6)


# THE MODEL AGAINST THE REDUCED RING
# The same stage as a circuit of ideal tanks, tabled pairs and tabled varactor charges, started in the forward
# state with 5% of the 247.5 degree mode; the mode's decay read from the transient.

@pytest.mark.parametrize("linear", [False, True], ids=["varactor", "linear varactor"])
def test_slowest_mode_agrees_with_the_reduced_ring(envelope, linear, tmp_path):
    model = envelope
    if linear:
        model = slow.VaractorEnvelope(envelope.stage, 8, envelope.cross, envelope.coupling,
                                      slow.Varactor.linear(envelope.varactor.small))
    mode = slow.slowest(slow.slow_modes(model)[0])
    growth = slow.reduced_growth(model, 247.5, folder=tmp_path)
    assert mode.cycles == 1
    assert mode.rate < 0 and growth < 0
    assert 1 / 1.5 < growth / mode.rate < 1.5


def test_varactor_moves_the_slow_mode_toward_growth(envelope):
    """At ff and mid tuning the varactors' capacitance rises with the swing, which undamps the slow mode."""
    linear = slow.VaractorEnvelope(envelope.stage, 8, envelope.cross, envelope.coupling,
                                   slow.Varactor.linear(envelope.varactor.small))
    assert slow.slowest(slow.slow_modes(envelope)[0]).rate > slow.slowest(slow.slow_modes(linear)[0]).rate + 0.3e9


# THE VARACTOR AGAINST NGSPICE
# Both varactors of the sized stage between two ideal sines about vdd, at ff and vtune 0.6 V; the amplitude steps
# by 2% at 3 ns. The fundamental of the current over ten periods gives the large-signal capacitance.

FREQUENCY = 19.86e9
AMPLITUDES = (0.515, 0.5253)


def varactor_deck(design, corner):
    kit = Kit("ihp-sg13g2")
    varactor = design["varactor"]
    return f"""* both varactors of lcvco16_stage between ideal sines
.lib {kit.library} {kit.section(corner.process)}
.temp {corner.temp:g}
Vtune vtune 0 0.6
Bamp amp 0 V={AMPLITUDES[0]} + {AMPLITUDES[1] - AMPLITUDES[0]}*(time > 3n ? 1 - exp(-(time - 3n)/20p) : 0)
Bp outp 0 V={corner.vdd} + v(amp)*sin(2*pi*{FREQUENCY}*time)
Bn outn 0 V={corner.vdd} - v(amp)*sin(2*pi*{FREQUENCY}*time)
XMVP vtune outp vtune vtune sg13_lv_pmos w={varactor['w']:.6g} l={varactor['l']:.6g} ng={varactor['ng']}
XMVN vtune outn vtune vtune sg13_lv_pmos w={varactor['w']:.6g} l={varactor['l']:.6g} ng={varactor['ng']}
.control
set num_threads=1
set wr_singlescale
tran 0.25p 6n 0 0.25p
wrdata varactor.txt i(bp)
.endc
.end
"""


def fundamental_capacitance(time, current, end):
    period = 1 / FREQUENCY
    pick = (time > end - 10 * period) & (time <= end)
    t = time[pick]
    basis = np.column_stack([np.ones_like(t), np.cos(2 * math.pi * FREQUENCY * t), np.sin(2 * math.pi * FREQUENCY * t)])
    values = np.linalg.lstsq(basis, current[pick], rcond=None)[0]
    return values


def test_varactor_large_signal_capacitance_against_ngspice(design, tables, ff, tmp_path):
    (tmp_path / "varactor.sp").write_text(varactor_deck(design, ff))
    Kit("ihp-sg13g2").write_spiceinit(tmp_path)
    result = subprocess.run(["ngspice", "-b", "varactor.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-1000:] + result.stderr[-1000:]
    data = np.loadtxt(tmp_path / "varactor.txt")
    found = []
    for amplitude, end in zip(AMPLITUDES, (2.95e-9, 5.95e-9)):
        # V = vdd + A sin: the current into the varactor is -i(bp), and its cos part over A omega is the capacitance.
        values = fundamental_capacitance(data[:, 0], -data[:, 1], end)
        found.append(values[1] / (amplitude * 2 * math.pi * FREQUENCY))
    varactor = slow.Varactor.from_tables(tables, ff, design, 0.6)
    model = [varactor.df(amplitude) for amplitude in AMPLITUDES]
    assert model[0] == pytest.approx(found[0], rel=0.02)
    slope_sim = (found[1] - found[0]) / (AMPLITUDES[1] - AMPLITUDES[0])
    slope_model = (model[1] - model[0]) / (AMPLITUDES[1] - AMPLITUDES[0])
    assert slope_sim > 0
    assert slope_model == pytest.approx(slope_sim, rel=0.1)


def test_varactor_at_rest_is_its_small_signal_capacitance(design, tables, ff):
    varactor = slow.Varactor.from_tables(tables, ff, design, 0.6)
    assert varactor.df(0.0) == varactor.small
    assert varactor.df(1e-4) == pytest.approx(varactor.small, rel=1e-4)


def test_varactor_swing_past_the_tables_is_refused(design, tables, ff):
    varactor = slow.Varactor.from_tables(tables, ff, design, 0.6)
    low, high = varactor.span
    varactor.swing_inside(high - varactor.bias - 1e-3)
    with pytest.raises(RangeError, match="past the tables"):
        varactor.swing_inside(high - varactor.bias + 1e-3)


# PICKS AND VERDICTS

def test_slowest_is_the_greatest_rate_in_both_orders():
    slower, faster = slow.SlowMode(-0.5e9, 0.8e9, 1), slow.SlowMode(-2.0e9, 1.3e9, 2)
    assert slow.slowest([slower, faster]) is slower
    assert slow.slowest([faster, slower]) is slower


def test_a_mode_just_past_zero_grows():
    assert slow.SlowMode(-1.0, 0.0, 1).decays
    assert not slow.SlowMode(1.0, 0.0, 1).decays
    assert slow.SlowMode(1.0, 0.0, 1).time_constant == math.inf
    assert slow.SlowMode(-1e9, 0.0, 1).time_constant == pytest.approx(1e-9)


def test_cycles_count_either_way_around():
    assert slow.SlowMode(-1.0, 0.0, 7).cycles == 1
    assert slow.SlowMode(-1.0, 0.0, 1).cycles == 1
    assert slow.SlowMode(-1.0, 0.0, 4).cycles == 4


def test_no_modes_is_refused():
    with pytest.raises(RangeError):
        slow.slowest([])


# BAD INPUTS OF THE REDUCED RING

def test_a_garbled_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        slow.run_reduced("* not a ring\nthis is not spice\n.end\n", tmp_path)


def test_a_file_short_of_the_span_fails():
    time = np.linspace(0, 2e-9, 4001)
    block = np.zeros((len(time), 8))
    with pytest.raises(RangeError, match="does not cover"):
        slow.mode_growth(time, block, 247.5, 1.5e-9, 8e-9, 20e9)


def test_a_ring_with_no_second_mode_gives_no_fit():
    time = np.linspace(0, 8e-9, 16001)
    block = np.zeros((len(time), 8))
    with pytest.raises(RangeError, match="no amplitude"):
        slow.mode_growth(time, block, 247.5, 1.5e-9, 8e-9, 20e9)


def test_growth_of_a_known_mode():
    """A 247.5 degree pattern at 21 GHz that decays at 0.5 /ns beside a steady forward one at 20 GHz."""
    time = np.arange(0, 8e-9, 0.5e-12)
    stages = np.arange(8)
    forward = 0.5 * np.cos(2 * math.pi * 20e9 * time[:, None] - math.radians(202.5) * stages)
    other = 0.01 * np.exp(-0.5e9 * time)[:, None] * np.cos(2 * math.pi * 21e9 * time[:, None] - math.radians(247.5) * stages)
    third = 0.005 * np.cos(3 * (2 * math.pi * 20e9 * time[:, None] - math.radians(202.5) * stages))
    growth, _, _ = slow.mode_growth(time, forward + other + third, 247.5, 1.5e-9, 8e-9, 20e9)
    assert growth == pytest.approx(-0.5e9, rel=0.02)


def test_a_garbled_output_fails(tmp_path, monkeypatch):
    """ngspice that ends well but leaves a file of text in place of numbers."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'time p0 p1' > reduced.txt\necho 'not numbers' >> reduced.txt\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(SimulationError, match="unreadable"):
        slow.run_reduced("* any deck\n.end\n", tmp_path / "run")
