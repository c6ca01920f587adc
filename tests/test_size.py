import math
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from valphi import parasitics, size
from valphi.errors import ConfigError, RangeError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"


# GEOMETRY

def test_widths_are_whole_fingers_of_the_tables():
    assert size.fingered(10.4e-6, 2e-6) == (pytest.approx(10e-6), 5)
    assert size.fingered(11.2e-6, 2e-6) == (pytest.approx(12e-6), 6)
    assert size.fingered(0.3e-6, 2e-6) == (pytest.approx(2e-6), 1)
    assert size.pair_part(12e-6, 0.13e-6) == {"w": pytest.approx(6e-6), "l": 0.13e-6, "ng": 6, "m": 2}


# BANK ARITHMETIC

def test_bank_capacitance_by_hand():
    # 2 um units of 1.5 fF/um2 are 6 fF; an off unit is 6 fF in series with 10 fF of plate, 3.75 fF.
    value = size.bank_capacitance(2e-6, 1e-6, 3, 3, 1.5e-3, 8e-9, 2e-15)
    assert value == pytest.approx(3 * 6e-15 + 4 * 3.75e-15, rel=1e-12)


def hand_plan(least, most):
    # One condition; the varactor spans 2 fF to 6 fF per metre of a 1 m varactor.
    return size.Plan({"one": (least, most)}, {"one": (least + most) / 2}, {"one": 1.5e-3}, {"one": 0.0},
                     {"one": (2e-15, 4e-15, 6e-15)})


def test_reach_margin_by_hand_and_just_past_it():
    # With no off capacitance an off unit adds nothing, so code n adds n x 6 fF.
    sides, widths = [2e-6], [1.0]
    # The window is narrowed by the wiring spread on each side. Code 3 is 18 fF + 2 fF = 20 fF at vtune_hi
    # against 20 fF, and 18 fF + 6 fF = 24 fF at vtune_lo against 16 fF + 5 fF, so its margin is 0.
    spread = size.WIRING_SPREAD
    plan = hand_plan(20e-15 + spread, 16e-15)
    assert size.reach_margins(plan, sides, widths, 1.0, 3)[0] == pytest.approx(0.0, abs=1e-22)
    plan = hand_plan(20e-15 + spread - 0.1e-15, 16e-15)
    assert size.reach_margins(plan, sides, widths, 1.0, 3)[0] == pytest.approx(-0.1e-15, abs=1e-22)


def test_centre_code_is_the_nearest_in_both_orders():
    plan = hand_plan(0.0, 100e-15)
    plan.centre["one"] = 12.1e-15   # code 2 gives 12 fF + 4 fF of varactor, 16 fF
    assert size.centre_code(plan, "one", 2e-6, 1.0, 1.0, 3) == 1
    plan.centre["one"] = 16.1e-15
    assert size.centre_code(plan, "one", 2e-6, 1.0, 1.0, 3) == 2


# PLATES

def test_plate_level_between_the_oxide_and_the_off_switch():
    target = SimpleNamespace(vgs=1.65)
    assert size.plate_voltage(0.5, target, 1.2) == pytest.approx(1.1)
    assert size.plate_voltage(0.2, target, 1.2) == pytest.approx(1.2)
    # Past the window the oxide wins and the off switch may conduct at the peak, which the stress row shows.
    assert size.plate_voltage(0.95, target, 1.2) == pytest.approx(0.65)


# TARGETS

def test_targets_come_from_the_limits():
    target = size.targets(size.load(ROOT / "signoff/lcvco16.limits.toml"))
    assert (target.swing, target.current, target.vgs, target.vds) == (0.6, 30e-3, 1.65, 2.0)
    assert target.swing_floor == pytest.approx(0.72)
    assert target.temps == (0.0, 85.0)


def test_a_missing_row_fails():
    with pytest.raises(ConfigError, match="no min for the row swing"):
        size.targets({"spec": [{"name": "core_current", "max": 30}]})


# MARGINS

def rows(swings, locks):
    found = {}
    for name, swing, lock in zip(("tt", "ss", "ff"), swings, locks):
        summary = {"starts": True, "forward": SimpleNamespace(swing=swing), "discrimination": 1.2, "lock": lock,
                   "share": {"total": 0.01}, "kick_rise": 1e-9}
        found[name] = {"summary": summary, "kick_spread": 0.0}
    return found


CHOICE = {"current": 20e-3, "reach": {"tt 27 C": 4.0}, "stress": (1.6,)}
TARGET = size.Targets(swing=0.6, swing_margin=0.2, current=30e-3, start=3e-9, reach=0.03, vgs=1.65, vds=2.0)


@pytest.mark.parametrize("swings", [(0.8, 0.71, 0.9), (0.9, 0.71, 0.8)])
def test_the_least_swing_binds_in_either_order(swings):
    lines = {line[0]: line for line in size.margins(rows(swings, (0.5e-9, 0.6e-9, 0.7e-9)), CHOICE, TARGET)}
    assert lines["swing (V)"][4] == pytest.approx(0.71)
    assert size.binding_failures(rows(swings, (0.5e-9, 0.6e-9, 0.7e-9)), CHOICE, TARGET) == ["swing (V)"]


@pytest.mark.parametrize("locks", [(0.5e-9, 0.91e-9, 0.7e-9), (0.91e-9, 0.5e-9, 0.7e-9)])
def test_the_slowest_locking_binds_in_either_order(locks):
    assert size.binding_failures(rows((0.8, 0.8, 0.8), locks), CHOICE, TARGET) == ["phase locking (ns)"]


def test_stretch_rows_do_not_bind():
    choice = dict(CHOICE, stress=(1.7,))
    assert size.binding_failures(rows((0.8, 0.8, 0.8), (0.5e-9,) * 3), choice, TARGET) == []


# COMMITTED POINT

def test_differences_name_each_moved_value(tmp_path):
    from valphi import design
    point = size.Point(design.load(CASES / "design_point.toml"))
    assert size.differences(point, CASES / "design_point.toml") == []
    moved = point.copy()
    moved.values["bias"]["tail_coupling"] *= 1.0005
    assert size.differences(moved, CASES / "design_point.toml") == []
    moved.values["bias"]["tail_coupling"] *= 1.01
    moved.values["bank"]["switch_ng"] += 1
    found = size.differences(moved, CASES / "design_point.toml")
    assert [entry.split(":")[0] for entry in found] == ["bias.tail_coupling", "bank.switch_ng"]


# PARASITICS

def test_parasitics_of_a_hand_netlist():
    values = parasitics.read(CASES / "parasitics_stage.spice")
    assert values["tank_wiring"] == pytest.approx(40e-15 + 2 * 2.5e-15, rel=1e-9)
    # 5, 7 and 11 fF on plates of 1, 2 and 4 units lie on 3 fF + 2 fF a unit
    assert values["plate_per_unit"] == pytest.approx(2e-15, rel=1e-9)
    assert values["plate_fixed"] == pytest.approx(3e-15, rel=1e-9)


def test_parasitics_refuse_garbled_and_missing_input(tmp_path):
    with pytest.raises(ConfigError, match="run make extract"):
        parasitics.read(tmp_path / "none.spice")
    text = (CASES / "parasitics_stage.spice").read_text()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("C4 a_1# vss 5f", "C4 a_1# vss five"))
    with pytest.raises(RangeError, match="unreadable capacitance five"):
        parasitics.read(garbled)
    short = tmp_path / "short.spice"
    short.write_text(text.replace("X2 a_2# bandb0 vss rhigh l=8u w=0.5u\n", ""))
    with pytest.raises(RangeError, match="bit 0 has 1 plate nets"):
        parasitics.read(short)


def test_parasitics_file_round_trip_and_its_limits(tmp_path):
    path = tmp_path / "parasitics.toml"
    parasitics.write(parasitics.read(CASES / "parasitics_stage.spice"), "a netlist", path)
    assert parasitics.load(path)["plate_fixed"] == pytest.approx(3e-15, rel=1e-3)
    path.write_text("tank_wiring = -1e-15\nplate_fixed = 0\nplate_per_unit = 0\n")
    with pytest.raises(ConfigError, match="tank_wiring must be a capacitance"):
        parasitics.load(path)
    path.write_text("tank_wiring = 1e-15\nplate_fixed = 0\nplate_per_unit = 0\nextra = 1\n")
    with pytest.raises(ConfigError, match="unknown key extra"):
        parasitics.load(path)


# SLOW MODES

def test_slow_rate_needed_by_hand():
    """2.7% of the side's amplitude at 0.5 ns, 2 sin(22.5 deg) = 43.85 deg of step per unit: ln(0.2 / 1.184) over
    5.5 ns is -0.3233 /ns."""
    assert size.slow_rate_needed() == pytest.approx(-0.3233e9, rel=1e-3)
    # A mode that starts at half the share needs less: the sense of the rate follows the share.
    assert size.slow_rate_needed(share=size.SLOW_START_SHARE / 2) > size.slow_rate_needed()


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_mode_is_picked_in_either_order(order):
    rates = dict(list({("ff", 0, 0.6): -0.7e9, ("tt", 7, 1.0): -1.3e9, ("ss", 0, 0.2): -0.9e9}.items())[::order])
    assert size.slowest_of(rates) == (("ff", 0, 0.6), -0.7e9)


def test_no_slow_mode_to_pick_fails():
    with pytest.raises(size.SizingError):
        size.slowest_of({})


# THE KICK'S DELAY

SIDES = numpy.array([1.2e-6, 1.4e-6, 1.6e-6, 1.8e-6])


@pytest.mark.parametrize("order", [1, -1])
def test_the_delay_mim_centres_the_corners_geometrically(order):
    """Delays rising with the side; the geometric mean of the shortest and longest corner is nearest the aim at the
    third side (sqrt(8 x 16) = 11.31 ps against 11.26), whichever corner comes first."""
    delays = {"tt": numpy.array([9.0, 10.0, 11.0, 12.0]) * 1e-12, "ss": numpy.array([13.0, 14.5, 16.0, 17.5]) * 1e-12,
              "ff": numpy.array([6.5, 7.2, 8.0, 8.8]) * 1e-12}
    delays = dict(list(delays.items())[::order])
    assert size.centred(SIDES, delays, 13e-12 * math.sqrt(0.75)) == 2


def test_a_delay_mim_that_cannot_reach_the_centre_fails():
    delays = {"tt": numpy.array([5.0, 6.0, 7.0, 8.0]) * 1e-12, "ss": numpy.array([6.0, 7.0, 8.0, 9.0]) * 1e-12}
    with pytest.raises(size.SizingError):
        size.centred(SIDES, delays, 11.26e-12)


@pytest.mark.parametrize("bad", [[9.0, math.nan, 11.0, 12.0], [9.0, 10.0, 11.0], [-9.0, 10.0, 11.0, 12.0]],
                         ids=["nan", "short", "negative"])
def test_garbled_delays_fail(bad):
    delays = {"tt": numpy.array(bad) * 1e-12, "ss": numpy.array([13.0, 14.5, 16.0, 17.5]) * 1e-12}
    with pytest.raises(size.SizingError):
        size.centred(SIDES, delays, 11.26e-12)


# THE COMMON SOURCE

def test_source_capacitance_by_hand():
    """40 x 5.157 mS over 2 x 2 pi x 19.2 GHz = 855.0 fF; twice the g_m, twice the capacitor."""
    assert size.source_capacitance(5.157e-3) == pytest.approx(855.0e-15, rel=1e-3)
    assert size.source_capacitance(2 * 5.157e-3) == pytest.approx(2 * size.source_capacitance(5.157e-3))


@pytest.mark.parametrize("gm", [0.0, -1e-3, math.nan])
def test_a_garbled_gm_fails(gm):
    with pytest.raises(size.SizingError):
        size.source_capacitance(gm)


def test_a_kick_buffer_of_odd_length_fails():
    """An odd count of inverters turns en over, so the buffer model refuses it before any run."""
    with pytest.raises(size.SizingError, match="even count"):
        size.buffer_edges(None, None, {"n_w": 1e-6, "p_w": 2e-6, "l": 0.13e-6}, [(1e-6, 2e-6)] * 3, [0.0], 3e-15)
