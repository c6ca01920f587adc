import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from valphi import bias
from valphi.errors import ConfigError, RangeError
from valphi.kit import Kit
from valphi.tables import Tables, points

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"

# First-pass design point in the tables' 1 um fingers, with the reference at the mirror ratio of 15.
TAIL = {"w": 30e-6, "l": 0.5e-6, "ng": 30}
SWITCH = {"w": 30e-6, "l": 0.13e-6, "ng": 30}
REFERENCE = {"w": 2e-6, "l": 0.5e-6, "ng": 2}
PAIR = {"w": 6e-6, "l": 0.13e-6, "ng": 6, "m": 2}
IBIAS = 100e-6
ENABLE = 0.1e-9


# AGAINST A TRANSIENT OF THE BIAS NETWORK

def instance(name, drain, gate, source, part):
    return f"{name} {drain} {gate} {source} 0 sg13_lv_nmos w={part['w'] * part.get('m', 1):g} l={part['l']:g} ng={part['ng'] * part.get('m', 1)}"


def transient(folder):
    """Line voltage and the first tail's current from one ngspice run at tt and 27 C, en rising at ENABLE."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = Kit("ihp-sg13g2")
    kit.write_spiceinit(folder)
    lines = ["gate line of sixteen tails at enable",
             f".lib {kit.library} {kit.section('tt')}",
             ".temp 27",
             "Vdd vdd 0 1.2",
             f"Ven en 0 pulse(0 1.2 {ENABLE:g} 20p 20p 1 2)",
             f"Ibias vdd nbias {IBIAS:g}",
             instance("Xreference", "nbias", "nbias", "0", REFERENCE)]
    for index in range(16):
        lines += [f"Vsense{index} drain{index} tail{index} 0",
                  instance(f"Xtail{index}", f"tail{index}", "nbias", "0", TAIL),
                  instance(f"Xswitch{index}", f"source{index}", "en", f"drain{index}", SWITCH),
                  instance(f"Xpair{index}a", "vdd", "vdd", f"source{index}", PAIR),
                  instance(f"Xpair{index}b", "vdd", "vdd", f"source{index}", PAIR)]
    lines += [".control", "tran 2p 30n 0 10p", "wrdata line.txt v(nbias) i(vsense0)", ".endc", ".end"]
    (folder / "line.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "line.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0 and (folder / "line.txt").is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    data = numpy.loadtxt(folder / "line.txt")
    return data[:, 0], data[:, 1], numpy.abs(data[:, 3])


def measured(time, line, current):
    before = line[time < ENABLE][-1]
    deviation = line - before
    peak = int(numpy.argmax(deviation))

    # Recovery from 30% down to 5% of the peak, where the reference is near its operating point.
    window = (time > time[peak]) & (deviation < 0.3 * deviation[peak]) & (deviation > 0.05 * deviation[peak])
    assert window.sum() > 20, "the run ends before the line has recovered"
    slope = numpy.polyfit(time[window], numpy.log(deviation[window]), 1)[0]
    outside = numpy.nonzero(numpy.abs(deviation) > 0.01 * before)[0]
    return {"line_v": before, "step_v": deviation[peak], "plateau_v": deviation[numpy.searchsorted(time, ENABLE + 0.1e-9)],
            "tau_s": -1 / slope, "tail_a": current[-1], "settling_s": time[outside[-1]] - ENABLE}


def test_step_and_recovery_match_a_transient_of_the_bias_network(tmp_path):
    tables = Tables(ROOT / "design/tables.toml", ROOT / "build/tables")
    predicted = bias.gate_line(tables, "tt", 27, TAIL, SWITCH, REFERENCE, PAIR, IBIAS)
    simulated = measured(*transient(tmp_path))
    # The model's step stands against both the top of the line and its level once the drains have settled.
    report = "\n".join(f"{name:>12}  valphi {predicted[name.replace('plateau', 'step')]:.4g}  ngspice {value:.4g}"
                       for name, value in simulated.items())
    assert predicted["line_v"] == pytest.approx(simulated["line_v"], abs=5e-3), report
    assert predicted["step_v"] == pytest.approx(simulated["step_v"], rel=0.25), report
    assert predicted["tau_s"] == pytest.approx(simulated["tau_s"], rel=0.30), report
    assert predicted["tail_a"] == pytest.approx(simulated["tail_a"], rel=0.05), report


# BY HAND

class SquareLaw:
    """A stand-in for the tables: k = 100 uA/V2 and 2 uS of gds per um, VT = 0.4 V + 0.5 VSB, saturated from
    VDS 0.05 V, and 1, 0.2 and 0.5 fF/um of cgg, cgd and cdd."""

    grid = SimpleNamespace(vds=points(0.05, 1.2, 0.05), vgs=points(0.0, 1.2, 0.025), vsb=[0.0, 0.2, 0.4])

    def at(self, quantity, device, corner, temp, length, vds, vgs=None, vsb=0.0, width=None):
        overdrive = max(vgs - 0.4 - 0.5 * vsb, 0.0)
        share = min(vds / 0.05, 1.0)
        values = {"id": 1e-4 * overdrive ** 2 * share, "gm": 2e-4 * overdrive * share, "gds": 2e-6,
                  "cgg": 1e-15, "cgd": 0.2e-15, "cdd": 0.5e-15}
        return values[quantity] * width / 1e-6


def square_law(**changes):
    # Two tails of 10 um on a 1 um reference at 4 uA, pairs of 10 um, and a switch wide enough to drop 10 uV.
    sizes = {"tail": {"w": 10e-6, "l": 1e-6, "ng": 1}, "switch": {"w": 0.1, "l": 1e-6, "ng": 1},
             "reference": {"w": 1e-6, "l": 1e-6, "ng": 1}, "pair": {"w": 10e-6, "l": 1e-6, "ng": 1}}
    arguments = {"ibias": 4e-6, "vdd": 1.2, "count": 2, "wiring": 0.5e-15}
    for name, value in changes.items():
        if name in sizes:
            sizes[name] = value
        else:
            arguments[name] = value
    return bias.gate_line(SquareLaw(), "tt", 27, **sizes, **arguments)


def test_charge_and_recovery_of_a_square_law_case_by_hand():
    result = square_law()

    # The line sits at 0.4 V + sqrt(4 uA / 100 uA/V2) = 0.6 V, so a tail carries 40 uA with 400 uS of gm.
    # Half of that in a pair device takes 0.1414 V of overdrive, which sets its source at (1.2 - 0.4 - 0.1414) / 1.5.
    overdrive = math.sqrt(20e-6 / 1e-3)
    drain = (0.8 - overdrive) / 1.5 - 40e-6 / 4.0
    charge = 2 * 2e-15 * drain

    # A higher line lowers the pair source by overdrive / (2 I) / 1.5 per ampere of tail current.
    slope = -overdrive / (2 * 40e-6) / 1.5 * 400e-6
    capacitance = 2 * (10e-15 - slope * 2e-15) + (1 + 0.5 - 2 * 0.2) * 1e-15 + 0.5e-15
    step = charge / capacitance
    tau = capacitance / (40e-6 + 2e-6)

    assert result["line_v"] == pytest.approx(0.6, abs=1e-6)
    assert result["drain_v"] == pytest.approx(drain, abs=1e-6)
    assert result["charge_c"] == pytest.approx(charge, rel=1e-4)
    assert result["line_f"] == pytest.approx(capacitance, rel=1e-3)
    assert result["step_v"] == pytest.approx(step, rel=1e-3) and step > 0
    assert result["tau_s"] == pytest.approx(tau, rel=1e-3)
    assert result["current_step_pct"] == pytest.approx(100 * ((0.2 + step) ** 2 / 0.04 - 1), rel=1e-3)
    assert result["settling_s"] == pytest.approx(tau * math.log(step / 0.006), rel=1e-3)


# INPUT ERRORS

@pytest.mark.parametrize("changes, message", [
    ({"tail": {"w": 30e-6, "ng": 15}}, "tail has no l"),
    ({"tail": {"w": "30u", "l": 0.5e-6, "ng": 15}}, "tail w must be a positive number, not '30u'"),
    ({"pair": [12e-6, 0.13e-6]}, "pair must be a table of w, l and ng"),
    ({"ibias": "100u"}, "ibias must be a positive number"),
])
def test_missing_and_garbled_inputs_fail_in_one_line(changes, message):
    with pytest.raises(ConfigError, match=message) as error:
        square_law(**changes)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("corner, temp, message", [("ff", 27, "not sg13_lv_nmos at ff"), ("tt", 85, "not 85 C")])
def test_corner_and_temperature_outside_the_tables_fail(corner, temp, message):
    tables = Tables(CASES / "tables.toml", CASES / "tables")
    with pytest.raises(RangeError, match=message) as error:
        bias.gate_line(tables, corner, temp, TAIL, SWITCH, REFERENCE, PAIR, IBIAS)
    assert "\n" not in str(error.value)


# LIMITS

@pytest.mark.parametrize("changes, message", [
    ({"tail": {"w": 0.0, "l": 1e-6, "ng": 1}}, "tail w must be a positive number"),
    ({"switch": {"w": 0.1, "l": -1e-9, "ng": 1}}, "switch l must be a positive number"),
    ({"reference": {"w": 1e-6, "l": 1e-6, "ng": 0}}, "reference ng must be a positive number"),
    ({"pair": {"w": 10e-6, "l": 1e-6, "ng": 1, "m": 1.5}}, "pair m must be a whole number"),
    ({"ibias": 0.0}, "ibias must be a positive number"),
    ({"vdd": 0.0}, "vdd must be a positive number"),
    ({"wiring": -1e-18}, "wiring must be a non-negative number"),
    ({"count": 0}, "count must be a whole number of tails from 1"),
])
def test_inputs_just_past_their_limits_fail(changes, message):
    with pytest.raises(ConfigError, match=message):
        square_law(**changes)


def test_least_count_and_wiring_pass():
    assert square_law(count=1, wiring=0.0)["step_v"] > 0


def test_reference_current_just_past_what_the_reference_carries_fails():
    # At VGS = VDS = 1.2 V the 1 um reference carries 100 uA/V2 x 0.8 V squared, which is 64 uA.
    with pytest.raises(RangeError, match="no VGS from 0.05 to 1.2 V carries 64.01 uA in the reference"):
        square_law(ibias=64.01e-6)
    assert square_law(ibias=63.99e-6)["line_v"] == pytest.approx(1.2, abs=1e-4)


def test_pair_source_just_past_the_body_bias_reach_fails():
    # One VSB step past the tables' last line is 0.6 V, where the pair source sits at vdd = 0.4 + 1.5 x 0.6 + 0.1414 V.
    edge = 0.4 + 1.5 * 0.6 + math.sqrt(20e-6 / 1e-3)
    with pytest.raises(RangeError, match="pair source would rise above 0.6 V"):
        square_law(vdd=edge + 1e-4)
    assert square_law(vdd=edge - 1e-4)["source_v"] == pytest.approx(0.6, abs=1e-4)


def test_supply_just_past_the_drains_headroom_fails():
    def fails(vdd):
        try:
            square_law(vdd=vdd)
        except RangeError as error:
            assert "leave the tail drains below 0.05 V" in str(error)
            return True
        return False

    low, high = 0.3, 1.2
    assert fails(low) and not fails(high)
    while high - low > 1e-5:
        middle = (low + high) / 2
        low, high = (middle, high) if fails(middle) else (low, middle)
    assert square_law(vdd=high)["drain_v"] == pytest.approx(0.05, abs=2e-3)
    assert fails(high - 1e-4)


# MIRROR AND REPLICA SWITCH

MIRROR = {"w": 1e-6, "l": 1e-6, "ng": 1, "pw": 2e-6, "pl": 1e-6, "png": 1, "ratio": 3}
REPLICA = {"w": 20e-6, "l": 1e-6, "ng": 1}


def test_mirror_and_replica_of_a_square_law_case_by_hand():
    # ibias 4 uA into the 1 um diode, three times that out of the PMOS diode and copied into the line. The copies
    # are saturated at any drain voltage here, so the line carries exactly 12 uA and sits at 0.4 V + sqrt(12/100) V.
    result = square_law(mirror=MIRROR, replica=REPLICA)
    assert result["line_a"] == pytest.approx(12e-6, rel=1e-6)
    assert result["line_v"] == pytest.approx(0.4 + math.sqrt(0.12), abs=1e-6)
    assert square_law(mirror=MIRROR)["line_v"] == pytest.approx(result["line_v"], abs=1e-6)
    assert square_law()["line_a"] == pytest.approx(4e-6, rel=1e-9)


def test_mirror_without_its_ratio_fails():
    with pytest.raises(ConfigError, match="mirror has no ratio"):
        square_law(mirror={key: value for key, value in MIRROR.items() if key != "ratio"})


def test_mirror_copy_just_past_what_the_pmos_diode_carries_fails():
    # The 2 um PMOS diode carries 200 uA/V2 x (1.15 - 0.4)^2 = 112.5 uA at its largest VSG of vdd - 0.05 V.
    edge = 112.5e-6 / MIRROR["ratio"]
    with pytest.raises(RangeError, match="balances the mirror's PMOS diode"):
        square_law(mirror=MIRROR, ibias=edge * 1.001)
    wide = {"w": 4e-6, "l": 1e-6, "ng": 1}
    assert square_law(mirror=MIRROR, ibias=edge * 0.999, reference=wide)["line_a"] == pytest.approx(3 * 0.999 * edge, rel=1e-6)


def test_mirror_and_replica_match_an_operating_point_of_kit_devices(tmp_path):
    # The ring's bias chain at the sizes of the design point: a line 3% above 15 times ibias at tt.
    mirror = {"w": 10e-6, "l": 0.5e-6, "ng": 5, "pw": 178e-6, "pl": 0.5e-6, "png": 89, "ratio": 15}
    reference = {"w": 156e-6, "l": 0.5e-6, "ng": 78}
    replica = {"w": 98e-6, "l": 0.13e-6, "ng": 49}
    kit = Kit("ihp-sg13g2")
    kit.write_spiceinit(tmp_path)

    def pmos(name, drain, gate, part):
        return f"{name} {drain} {gate} vdd vdd sg13_lv_pmos w={part['pw']:g} l={part['pl']:g} ng={part['png']}"

    lines = ["bias chain of lcvco16", f".lib {kit.library} {kit.section('tt')}", ".temp 27", "Vdd vdd 0 1.2",
             f"Ibias vdd ibias {IBIAS:g}",
             instance("Xdiode", "ibias", "ibias", "0", mirror),
             instance("Xcopy", "pbias", "ibias", "0", {"w": mirror["w"] * 15, "l": mirror["l"], "ng": mirror["ng"] * 15}),
             pmos("Xpdiode", "pbias", "pbias", mirror), pmos("Xpcopy", "nbias", "pbias", mirror),
             instance("Xreplica", "nbias", "vdd", "nref", replica), "Vsense nref drain 0",
             instance("Xreference", "drain", "nbias", "0", reference),
             ".control", "op", "print v(nbias) i(vsense)", ".endc", ".end"]
    (tmp_path / "chain.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = dict(re.findall(r"^(v\(nbias\)|i\(vsense\))\s*=\s*(\S+)", result.stdout, re.M))
    assert len(found) == 2, result.stdout[-2000:]

    tables = Tables(ROOT / "design/tables.toml", ROOT / "build/tables")
    tail = {"w": 130e-6, "l": 0.5e-6, "ng": 65}
    switch = {"w": 82e-6, "l": 0.13e-6, "ng": 41}
    pair = {"w": 8e-6, "l": 0.13e-6, "ng": 8, "m": 2}
    predicted = bias.gate_line(tables, "tt", 27, tail, switch, reference, pair, IBIAS, count=8, replica=replica,
                               mirror=mirror)
    assert predicted["line_a"] == pytest.approx(float(found["i(vsense)"]), rel=0.005)
    assert predicted["line_v"] == pytest.approx(float(found["v(nbias)"]), abs=2e-3)
    assert predicted["line_a"] == pytest.approx(1.5e-3 * 1.03, rel=0.01)
