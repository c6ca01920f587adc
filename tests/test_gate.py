"""The coupling gate's capacitance at the swing: valphi's describing function against an ngspice run of the pair."""

import math
import os
import subprocess

import numpy as np
import pytest

from valphi.errors import RangeError
from valphi.kit import Kit
from valphi.stage import gate_capacitance, pair_device_from_tables
from valphi.tank import tails

FREQUENCY = 19.7e9


def measured(design, ff, amplitude, folder):
    """C_GG of one gate of the coupling pair at the carrier, from a transient of the pair with its gates driven in
    antiphase by amplitude about vdd, its drains at vdd and its tail ideal: the fundamental of the gate's current."""
    part, tail = design["coupling"], tails(design)[1]
    kit = Kit("ihp-sg13g2")
    device = (f"sg13_lv_nmos w={part['w']:g} l={part['l']:g} ng={part['ng']} m={part.get('m', 1)}")
    deck = "\n".join([
        "* coupling pair's gates at the swing",
        f".lib {kit.library} {kit.section(ff.process)}",
        f".temp {ff.temp:g}",
        f"Vp gp 0 dc {ff.vdd} sin({ff.vdd} {amplitude} {FREQUENCY:g} 0 0 0)",
        f"Vn gn 0 dc {ff.vdd} sin({ff.vdd} {-amplitude} {FREQUENCY:g} 0 0 0)",
        f"Vd d 0 {ff.vdd}",
        f"X1 d gp sc 0 {device}",
        f"X2 d gn sc 0 {device}",
        f"Itail sc 0 {tail:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "tran 0.1p 1.2n 0 0.1p",
        "wrdata gate.txt i(vp) v(gp)",
        ".endc",
        ".end"])
    (folder / "gate.sp").write_text(deck + "\n")
    kit.write_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)
    assert result.returncode == 0 and (folder / "gate.txt").exists(), result.stdout[-800:]
    data = np.loadtxt(folder / "gate.txt")
    time, current, voltage = data[:, 0], -data[:, 1], data[:, 2] - ff.vdd
    count = int(round(10 / FREQUENCY / np.median(np.diff(time))))
    turn = np.exp(-2j * math.pi * FREQUENCY * time[-count:])
    admittance = np.mean(current[-count:] * turn) / np.mean(voltage[-count:] * turn)
    return admittance.imag / (2 * math.pi * FREQUENCY)


def test_gate_capacitance_against_ngspice(design, tables, ff, tmp_path):
    """At rest and at a swing like the ring's: the model's C_GS plus C_GD against the gate's C_GG in ngspice, within
    3%, and the fall between them within a tenth of its size."""
    part, tail = design["coupling"], tails(design)[1]
    device, _, _ = pair_device_from_tables(tables, ff.process, ff.temp, part, tail, ff.vdd)
    found = {}
    for amplitude in (0.005, 0.45):
        folder = tmp_path / f"a{amplitude}"
        folder.mkdir()
        model = gate_capacitance(tables, ff.process, ff.temp, part, tail, ff.vdd, amplitude) + device.cgd
        found[amplitude] = (model, measured(design, ff, amplitude, folder))
    for amplitude, (model, ngspice) in found.items():
        assert model == pytest.approx(ngspice, rel=0.03), f"{amplitude} V: {model * 1e15:.2f} fF against {ngspice * 1e15:.2f} fF"
    fall_model = found[0.005][0] - found[0.45][0]
    fall_ngspice = found[0.005][1] - found[0.45][1]
    assert fall_ngspice > 0
    assert fall_model == pytest.approx(fall_ngspice, rel=0.1)


def test_small_swing_gives_the_balance_capacitance(design, tables, ff):
    part, tail = design["coupling"], tails(design)[1]
    device, _, _ = pair_device_from_tables(tables, ff.process, ff.temp, part, tail, ff.vdd)
    assert gate_capacitance(tables, ff.process, ff.temp, part, tail, ff.vdd, 0.0) == pytest.approx(device.cgs, rel=0.005)


@pytest.mark.parametrize("amplitude", [math.nan, -0.1, math.inf])
def test_a_garbled_amplitude_fails(design, tables, ff, amplitude):
    with pytest.raises(RangeError):
        gate_capacitance(tables, ff.process, ff.temp, design["coupling"], tails(design)[1], ff.vdd, amplitude)
