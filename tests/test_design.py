import copy
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from valphi import design
from valphi.errors import ConfigError
from valphi.inductor import minimum_diameter

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "xschem"))
import check_netlist  # noqa: E402

with open(CASES / "design_point.toml", "rb") as file:
    POINT = tomllib.load(file)
DELETE = object()


def edited(changes):
    point = copy.deepcopy(POINT)
    for path, value in changes.items():
        section, _, key = path.partition(".")
        if not key:
            point[section] = value
        elif value is DELETE:
            del point[section][key]
        else:
            point[section][key] = value
    return point


def write(tmp_path, changes):
    path = tmp_path / "point.toml"
    lines = []
    for section, keys in edited(changes).items():
        if not isinstance(keys, dict):
            lines.append(f"{section} = {keys!r}".replace("'", '"'))
    for section, keys in edited(changes).items():
        if isinstance(keys, dict):
            lines.append(f"[{section}]")
            lines += [f"{key} = {value!r}".replace("'", '"') for key, value in keys.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# SCHEMA

def test_the_case_point_passes():
    assert design.checked(POINT)["bank"]["switch_ng"] == 11


@pytest.mark.parametrize("changes, message", [
    ({"bank.cap_w": DELETE}, "no bank.cap_w"),
    ({"tail_cross.w": -30e-6}, "tail_cross.w = -3e-05 lies below"),
    ({"inductor.d": 40e-6}, "lies below the PCell's least"),
    ({"inductor.nr_r": 0}, "inductor.nr_r = 0 lies below 1"),
    ({"inductor.nr_r": 2.5}, "must be a whole number"),
    ({"bank.bits": 4}, "bank.bits = 4 lies above 3"),
    ({"bias.ibias": "100u"}, "bias.ibias must be a number"),
    ({"bias.ibias": float("nan")}, "bias.ibias must be a number"),
    ({"cross.ng": 7}, "cross has fingers of 0.7143 um"),
    ({"band.ss": 8}, "band.ss = 8 needs more than 3 bank bits"),
    ({"stress.band": 7, "bank.bits": 3}, None),
    ({"surplus": {"x": 1}}, "unknown section or key surplus"),
    ({"bank.colour": 1}, "unknown key bank.colour"),
    ({"lag": 3}, "lag must be a table"),
])
def test_design_point_faults_fail_in_one_line(changes, message):
    if message is None:
        design.checked(edited(changes))
        return
    with pytest.raises(ConfigError, match=message.replace("(", r"\(").replace(".", r"\.")) as caught:
        design.checked(edited(changes))
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("path, inside, past", [
    ("bias.ibias", 1e-3, 1.001e-3),
    ("lag.w", 0.5e-6, 0.49e-6),
    ("bank.plate_v", 1.2, 1.21),
    ("kick.delay", 100e-12, 101e-12),
])
def test_a_value_just_past_its_range_fails(path, inside, past):
    design.checked(edited({path: inside}))
    with pytest.raises(ConfigError, match=path.replace(".", r"\.")):
        design.checked(edited({path: past}))


def test_coil_at_the_pcell_minimum_passes_and_just_below_fails():
    least = minimum_diameter(8e-6, 2.1e-6, 2) * 1e-6
    design.checked(edited({"inductor.d": least}))
    with pytest.raises(ConfigError, match="PCell's least"):
        design.checked(edited({"inductor.d": least - 0.01e-6}))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ConfigError, match="No such file"):
        design.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[bias\nibias = 1")
    with pytest.raises(ConfigError, match="not valid TOML"):
        design.load(garbled)


# THE VIEWS REFUSE A FAULTY POINT
# The commands are the Makefile's own, so that the probes of a new user are run as they were.

@pytest.mark.parametrize("changes, message", [
    ({"bank.cap_w": DELETE}, "no bank.cap_w"),
    ({"tail_cross.w": -30e-6}, "lies below"),
    ({"inductor.d": 40e-6}, "PCell's least"),
    ({"inductor.nr_r": 0}, "nr_r = 0"),
])
def test_netlist_and_layout_refuse_a_faulty_point(tmp_path, changes, message):
    point = write(tmp_path, changes)
    tcl = subprocess.run([sys.executable, str(ROOT / "xschem/design_tcl.py"), str(point), str(tmp_path / "dp.tcl")],
                         capture_output=True, text=True)
    assert tcl.returncode != 0 and message in tcl.stderr and not (tmp_path / "dp.tcl").exists()
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
    gds = tmp_path / "stage.gds"
    layout = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/lcvco16_stage.py")], capture_output=True, text=True,
                            cwd=ROOT, env=dict(os.environ, KLAYOUT_PATH=str(kit), DESIGN=str(point), OUTPUT=str(gds)))
    assert layout.returncode != 0 and message in layout.stdout + layout.stderr and not gds.exists()


# NETLIST CHECK

GOOD = "** lcvco16_stage\n.subckt lcvco16_stage vdd vss\nXM1 a b c vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1\n.ends\n"


@pytest.mark.parametrize("text, message", [
    (GOOD, None),
    (GOOD.replace("w=2e-06", "w=?"), "w has no value"),
    (GOOD + "XM2 a b c vss IS MISSING\n", "IS MISSING"),
    (GOOD.replace(".subckt lcvco16_stage", ".subckt other"), "no .subckt lcvco16_stage"),
    ("* w=? in a comment only\n" + GOOD, None),
])
def test_netlist_check(tmp_path, text, message):
    path = tmp_path / "lcvco16_stage.spice"
    path.write_text(text)
    code = check_netlist.main([str(path), "^.subckt lcvco16_stage "])
    if message is None:
        assert code == 0 and path.exists()
    else:
        assert code == 1 and not path.exists()
        assert message in "; ".join(check_netlist.faults(text, "^.subckt lcvco16_stage "))


def test_netlist_check_fails_on_a_missing_netlist(tmp_path):
    assert check_netlist.main([str(tmp_path / "none.spice"), "^.subckt x "]) == 1
