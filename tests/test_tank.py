import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

from valphi import parasitics
from valphi.errors import RangeError, ValphiError
from valphi.tables import Tables
from valphi.tank import Condition, Tank, mim, stage_tank, wiring

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import stage_tank as bench  # noqa: E402


class Coil:
    """A series R-L between the two tank nodes."""

    def __init__(self, inductance, resistance):
        self.inductance, self.resistance = inductance, resistance

    def impedance(self, frequency):
        return self.resistance + 2j * math.pi * frequency * self.inductance


# TANK BY HAND

def test_resonance_and_q_of_a_hand_tank():
    # 0.5 nH across the tank and 270 fF on each side, which is 135 fF across it, with 1 kohm per side.
    tank = Tank(Coil(0.5e-9, 1e-6), [("c", lambda omega: 1e-3 + 1j * omega * 270e-15)])
    figures = tank.figures()
    assert figures["f0_ghz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(0.5e-9 * 135e-15)) / 1e9, rel=1e-4)
    assert figures["cdiff_ff"] == pytest.approx(135, rel=1e-3)
    assert figures["rdiff_ohm"] == pytest.approx(2000, rel=1e-3)
    assert figures["q"] == pytest.approx(2000 * 2 * math.pi * figures["f0_ghz"] * 1e9 * 135e-15, rel=1e-3)


def test_doubled_capacitance_moves_resonance_by_root_two():
    single = Tank(Coil(0.5e-9, 1e-6), [("c", lambda omega: 1j * omega * 270e-15 + 1e-4)]).figures()["f0_ghz"]
    double = Tank(Coil(0.5e-9, 1e-6), [("c", lambda omega: 1j * omega * 540e-15 + 1e-4)]).figures()["f0_ghz"]
    assert single / double == pytest.approx(math.sqrt(2), rel=1e-4)


def test_tank_without_resonance_in_range_fails():
    with pytest.raises(RangeError, match="no resonance"):
        Tank(Coil(0.5e-9, 1e-6), [("c", lambda omega: 1j * omega * 1e-18)]).resonance()


def test_mim_by_hand():
    # 5 um x 5 um at 1.5 fF/um2 and 40 aF/um of perimeter, twice, at the slow capacitance corner
    assert mim(5e-6, 5e-6, 2, "wcs") == pytest.approx(2 * (1.1 * 1.5e-15 * 25 + 40e-18 * 20), rel=1e-9)


# WIRING

def test_wiring_of_the_tank_nodes():
    assert wiring(CASES / "tank_wiring.spice") == pytest.approx(((3 + 1 + 2) / 2 + 2 * 0.5) * 1e-15, rel=1e-9)


def test_wiring_refuses_a_netlist_without_the_nodes_and_a_garbled_value(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt stage a b\nC0 a b 1f\n.ends\n")
    with pytest.raises(RangeError, match="no capacitance on outp or outn"):
        wiring(bare)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt stage outp outn\nC0 outp 0 three\n.ends\n")
    with pytest.raises(RangeError, match="unreadable capacitance three"):
        wiring(garbled)


# STAGE TANK AGAINST THE BENCH ON THE EXTRACTED STAGE

@pytest.fixture(scope="module")
def extracted_bench(tmp_path_factory):
    targets = ["tables", "build/extracted/lcvco16_stage.spice", "build/benches/lcvco16_stage_tank.spice"]
    result = subprocess.run(["make", "-s", *targets], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = bench.run(ROOT / "build/benches/lcvco16_stage_tank.spice", ROOT / "build/extracted/lcvco16_stage.spice",
                        tmp_path_factory.mktemp("stage_tank"))
    return figures


def test_stage_tank_matches_the_extracted_stage(extracted_bench):
    # The stage bench has no next stage, so no coupling gate of one hangs on the tank.
    design = tomllib.loads((ROOT / "design/lcvco16.toml").read_text())
    tables = Tables(ROOT / "design/tables.toml", ROOT / "build/tables")
    drawn = parasitics.read(ROOT / "build/extracted/lcvco16_stage.spice")
    condition = Condition("tt", 27, 0.011, 50, band=3, vtune=0.6, wiring=drawn["tank_wiring"], next_gate=False,
                          plate_fixed=drawn["plate_fixed"], plate_per_unit=drawn["plate_per_unit"])
    predicted = stage_tank(design, tables, condition).figures()
    assert predicted["f0_ghz"] == pytest.approx(extracted_bench["f0_ghz"], rel=0.05)
    assert predicted["cdiff_ff"] == pytest.approx(extracted_bench["cdiff_ff"], rel=0.10)
    assert predicted["q"] == pytest.approx(extracted_bench["q"], rel=0.25)
    assert predicted["rdiff_ohm"] == pytest.approx(extracted_bench["rdiff_ohm"], rel=0.25)


def test_band_code_outside_the_bank_fails():
    design = tomllib.loads((ROOT / "design/lcvco16.toml").read_text())
    tables = Tables(CASES / "tables.toml", CASES / "tables")
    with pytest.raises(RangeError, match="band code 8 lies outside 0 to 7"):
        stage_tank(design, tables, Condition("tt", 27, 0.011, 50, band=8, vtune=0.6))


def test_missing_corner_parameter_fails():
    design = tomllib.loads((ROOT / "design/lcvco16.toml").read_text())
    tables = Tables(CASES / "tables.toml", CASES / "tables")
    with pytest.raises(ValphiError, match="rho_sub"):
        stage_tank(design, tables, Condition("tt", 27, 0.011, None, band=3, vtune=0.6))


# BENCH MEASUREMENT

def admittance(frequency, resistance, inductance, capacitance):
    omega = 2 * numpy.pi * frequency
    return 1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_bench_reads_resonance_r_and_c_of_a_hand_tank():
    frequency = numpy.linspace(10e9, 30e9, 801)
    y = admittance(frequency, 400.0, 0.5e-9, 130e-15)
    figures = bench.resonance(frequency, y.real, y.imag)
    assert figures["f0_ghz"] == pytest.approx(1 / (2 * numpy.pi * numpy.sqrt(0.5e-9 * 130e-15)) / 1e9, rel=1e-4)
    assert figures["rdiff_ohm"] == pytest.approx(400, rel=1e-6)
    assert figures["cdiff_ff"] == pytest.approx(130, rel=0.01)


def test_bench_refuses_no_resonance_and_a_negative_conductance():
    frequency = numpy.linspace(10e9, 30e9, 801)
    y = admittance(frequency, 400.0, 0.5e-9, 10e-15)
    with pytest.raises(bench.BenchError, match="crosses zero 0 times"):
        bench.resonance(frequency, y.real, y.imag)
    y = admittance(frequency, -400.0, 0.5e-9, 130e-15)
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.resonance(frequency, y.real, y.imag)


@pytest.mark.parametrize("order", [("X1 outp outn xs vss", "X2 xs outn outp vss"), ("X2 xs outn outp vss", "X1 outp outn xs vss")])
def test_cross_fingers_are_found_with_drain_and_source_in_either_order(tmp_path, order):
    lines = [f"{line} sg13_lv_nmos w=1u l=0.13u" for line in order]
    lines += ["X3 outn outp xs vss sg13_lv_nmos w=1u l=0.13u", "X4 xs outp outn vss sg13_lv_nmos w=1u l=0.13u",
              "X5 outp gp cs vss sg13_lv_nmos w=1u l=0.13u", "X6 vtune outp vtune vtune sg13_lv_pmos w=1u l=0.5u"]
    netlist = tmp_path / "stage.spice"
    netlist.write_text("\n".join(lines) + "\n")
    sides = bench.cross_devices(netlist)
    assert sorted(sides["p"]) == ["x1", "x2"] and sorted(sides["n"]) == ["x3", "x4"]


def test_unequal_cross_sides_fail(tmp_path):
    netlist = tmp_path / "stage.spice"
    netlist.write_text("X1 outp outn xs vss sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(bench.BenchError, match="1 and 0 cross-pair fingers"):
        bench.cross_devices(netlist)


def test_bench_gives_the_cross_pair_gain_to_its_sources_or_fails():
    deck = "title\n.param gmx_p=0 gmx_n=0\n.end\n"
    assert ".param gmx_p=4.660000e-03 gmx_n=4.650000e-03" in bench.compensated(deck, {"p": 4.66e-3, "n": 4.65e-3})
    with pytest.raises(bench.BenchError, match="no single line"):
        bench.compensated("title\n.param gmx_p=1 gmx_n=1\n.end\n", {"p": 4.66e-3, "n": 4.65e-3})
