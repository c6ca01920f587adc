import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from valphi import tables
from valphi.errors import CacheError, ConfigError, KitError, RangeError, SimulationError
from valphi.kit import Kit

CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "tables.toml"
NMOS = "sg13_lv_nmos"
ONE, TWO = 1e-6, 2e-6  # the finger widths of the small set


@pytest.fixture(scope="module")
def small():
    return tables.Tables(CONFIG, CASES / "tables")


def write_config(path, **changes):
    text = CONFIG.read_text()
    for key, value in changes.items():
        text = re.sub(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
    path.write_text(text)
    return path


# AGAINST A SINGLE OPERATING POINT

def printed(folder, circuit, instance, names):
    """Operating-point values of the device Xm in circuit, from one ngspice run at tt and 27 C."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    Kit("ihp-sg13g2").write_spiceinit(folder)
    probes = " ".join(f"@n.xm.{instance}[{name}]" for name in names)
    (folder / "op.sp").write_text(f"""operating point for the table tests
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
{circuit}
.control
op
print {probes}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for name in names:
        found = re.search(rf"@n\.xm\.{instance}\[{name}\] = (\S+)", result.stdout)
        assert found, f"ngspice printed no {name}"
        values[name] = float(found.group(1))
    return values


def operating_point(folder, width, fingers, vgs, vds):
    circuit = f"Vg g 0 {vgs}\nVd d 0 {vds}\nXm d g 0 0 sg13_lv_nmos w={width} l=0.13e-6 ng={fingers}"
    return printed(folder, circuit, "nsg13_lv_nmos", ["ids", "gm", "cgg", "cgsol", "cgdol"])


def test_lookup_matches_a_single_operating_point(small, tmp_path):
    # The table's own geometry: eight fingers of 1 um.
    op = operating_point(tmp_path, 8e-6, 8, 0.6, 0.6)
    gm_id = op["gm"] / op["ids"]
    ft = op["gm"] / (2 * math.pi * (op["cgg"] + op["cgsol"] + op["cgdol"]))
    assert small.at("gm_id", NMOS, "tt", 27, 0.13e-6, 0.6, vgs=0.6) == pytest.approx(gm_id, rel=0.01)
    assert small.at("ft", NMOS, "tt", 27, 0.13e-6, 0.6, gm_id=gm_id) == pytest.approx(ft, rel=0.02)
    assert small.at("vgs", NMOS, "tt", 27, 0.13e-6, 0.6, gm_id=gm_id) == pytest.approx(0.6, abs=0.005)


def test_widths_scale_like_a_single_operating_point(small, tmp_path):
    # Half the table's width in the same fingers: a slip in width scaling shows as a factor.
    op = operating_point(tmp_path, 4e-6, 4, 0.6, 0.6)
    gm_id = op["gm"] / op["ids"]
    assert small.width_for_current(op["ids"], NMOS, "tt", 27, 0.13e-6, 0.6, gm_id) == pytest.approx(4e-6, rel=0.02)
    assert small.width_for_gm(op["gm"], NMOS, "tt", 27, 0.13e-6, 0.6, gm_id) == pytest.approx(4e-6, rel=0.02)
    assert small.at("gm", NMOS, "tt", 27, 0.13e-6, 0.6, vgs=0.6, width=4e-6) == pytest.approx(op["gm"], rel=0.02)


def test_two_um_fingers_match_a_single_operating_point(small, tmp_path):
    # 16 um in eight fingers of 2 um at the bias of the 1 um comparison.
    op = operating_point(tmp_path, 16e-6, 8, 0.6, 0.6)
    two = small.at("id", NMOS, "tt", 27, 0.13e-6, 0.6, vgs=0.6, width=16e-6, finger=TWO)
    one = small.at("id", NMOS, "tt", 27, 0.13e-6, 0.6, vgs=0.6, width=16e-6)
    assert two == pytest.approx(op["ids"], rel=0.01)
    assert two / one > 1.05
    gm_id = op["gm"] / op["ids"]
    assert small.at("gm_id", NMOS, "tt", 27, 0.13e-6, 0.6, vgs=0.6, finger=TWO) == pytest.approx(gm_id, rel=0.01)
    assert small.width_for_current(op["ids"], NMOS, "tt", 27, 0.13e-6, 0.6, gm_id, finger=TWO) == pytest.approx(16e-6, rel=0.02)
    assert small.width_for_gm(op["gm"], NMOS, "tt", 27, 0.13e-6, 0.6, gm_id, finger=TWO) == pytest.approx(16e-6, rel=0.02)
    assert small.width_for_current(op["ids"], NMOS, "tt", 27, 0.13e-6, 0.6, gm_id) > 1.04 * 16e-6


def test_no_finger_width_is_the_first_one(small):
    assert small.finger_width() == ONE
    assert small.at("id_w", NMOS, "tt", 27, 0.13e-6, 0.6, vgs=0.6) == small.at("id_w", NMOS, "tt", 27, 0.13e-6, 0.6, vgs=0.6, finger=ONE)
    assert small.sheet(NMOS, "tt", 27, 0.13e-6) is small.sheet(NMOS, "tt", 27, 0.13e-6, finger=ONE)
    assert small.sheet(NMOS, "tt", 27, 0.13e-6, finger=TWO).label.endswith("in 2 um fingers")


def test_first_finger_width_follows_the_grid_order(tmp_path):
    config = write_config(tmp_path / "tables.toml", finger_widths="[2e-6, 1e-6]")
    assert tables.Tables(config, tmp_path / "cache").finger_width() == TWO


@pytest.mark.parametrize("finger", [0.999e-6, 2.001e-6, 1.5e-6])
def test_finger_width_outside_the_grid_fails(small, finger):
    with pytest.raises(RangeError, match=rf"^the tables hold fingers of 1, 2 um, not {finger * 1e6:g} um$"):
        small.at("id", NMOS, "tt", 27, 0.13e-6, 0.6, vgs=0.6, finger=finger)
    with pytest.raises(RangeError, match="not"):
        small.sheet(NMOS, "tt", 27, 0.13e-6, finger=finger)
    with pytest.raises(RangeError, match="not"):
        small.width_for_gm(1e-3, NMOS, "tt", 27, 0.13e-6, 0.6, 10, finger=finger)


def test_capacitance_is_swept_in_the_first_finger_width_only(small):
    assert small.capacitance("sg13_lv_pmos", "tt", 27, 0.5e-6, 0.6, finger=ONE) == small.capacitance("sg13_lv_pmos", "tt", 27, 0.5e-6, 0.6)
    with pytest.raises(RangeError, match="^the capacitance tables hold fingers of 1 um only, not 2 um$"):
        small.capacitance("sg13_lv_pmos", "tt", 27, 0.5e-6, 0.6, finger=TWO)


def test_current_density_and_gm_id_lookups_agree(small):
    id_w = small.at("id_w", NMOS, "tt", 27, 0.5e-6, 0.4, gm_id=12)
    assert small.at("gm_id", NMOS, "tt", 27, 0.5e-6, 0.4, id_w=id_w) == pytest.approx(12, rel=0.005)


def test_length_between_grid_points_is_interpolated(small):
    short = small.at("ft", NMOS, "tt", 27, 0.13e-6, 0.6, gm_id=10)
    long = small.at("ft", NMOS, "tt", 27, 0.5e-6, 0.6, gm_id=10)
    middle = small.at("ft", NMOS, "tt", 27, 0.315e-6, 0.6, gm_id=10)
    assert middle == pytest.approx((short + long) / 2, rel=1e-9)


def test_pmos_reads_as_magnitudes(small):
    assert 5 < small.at("gm_id", "sg13_lv_pmos", "tt", 27, 0.13e-6, 0.6, vgs=0.6) < 20
    assert small.at("ft", "sg13_lv_pmos", "tt", 27, 0.13e-6, 0.6, gm_id=10) > 1e9


def test_body_bias_raises_the_threshold(small):
    assert small.at("vth", NMOS, "tt", 27, 0.13e-6, 0.6, vgs=0.6, vsb=0.2) > small.at("vth", NMOS, "tt", 27, 0.13e-6, 0.6, vgs=0.6)


def test_varactor_capacitance_matches_a_single_operating_point(small, tmp_path):
    circuit = "Vg g 0 0.6\nXm 0 g 0 0 sg13_lv_pmos w=4e-6 l=0.5e-6 ng=4"
    total = sum(printed(tmp_path, circuit, "nsg13_lv_pmos", ["cgg", "cgsol", "cgdol"]).values())
    assert small.capacitance("sg13_lv_pmos", "tt", 27, 0.5e-6, 0.6, width=4e-6) == pytest.approx(total, rel=0.03)


def test_varactor_lookup_outside_its_sweep_fails(small):
    with pytest.raises(RangeError, match="VGB 1.2001 V lies outside -1.2 to 1.2 V"):
        small.capacitance("sg13_lv_pmos", "tt", 27, 0.5e-6, 1.2001)
    with pytest.raises(RangeError, match="not sg13_lv_nmos"):
        small.capacitance("sg13_lv_nmos", "tt", 27, 0.5e-6, 0.6)
    with pytest.raises(RangeError, match="not 0.3 um"):
        small.capacitance("sg13_lv_pmos", "tt", 27, 0.3e-6, 0.6)


# RANGES

@pytest.mark.parametrize("length", [0.1299e-6, 0.5001e-6])
def test_length_just_outside_the_tables_fails(small, length):
    with pytest.raises(RangeError, match=r"outside 0\.13 to 0\.5 um"):
        small.at("ft", NMOS, "tt", 27, length, 0.6, gm_id=10)


@pytest.mark.parametrize("vds", [0.1999, 1.2001])
def test_vds_just_outside_the_tables_fails(small, vds):
    with pytest.raises(RangeError, match=r"VDS .* outside 0\.2 to 1\.2 V"):
        small.at("ft", NMOS, "tt", 27, 0.13e-6, vds, gm_id=10)


def test_gm_id_just_outside_the_tables_fails(small):
    sheet = small.sheet(NMOS, "tt", 27, 0.13e-6)
    low, high = sheet.gm_id_range(0.6)
    assert 1 < low < 5 < 20 < high < 40
    with pytest.raises(RangeError, match=r"gm/ID 100 S/A lies outside \S+ to \S+ S/A .* at VDS 0.6 V"):
        sheet.at("ft", 0.6, gm_id=100)
    assert sheet.at("ft", 0.6, gm_id=high * 0.999) > 0
    assert sheet.at("ft", 0.6, gm_id=low * 1.001) > 0
    for gm_id in (high * 1.001, low * 0.999):
        with pytest.raises(RangeError):
            sheet.at("ft", 0.6, gm_id=gm_id)


def test_unknown_corner_temperature_and_body_bias_fail(small):
    with pytest.raises(RangeError, match="not sg13_lv_nmos at ff"):
        small.at("ft", NMOS, "ff", 27, 0.13e-6, 0.6, gm_id=10)
    with pytest.raises(RangeError, match="not 85 C"):
        small.at("ft", NMOS, "tt", 85, 0.13e-6, 0.6, gm_id=10)
    with pytest.raises(RangeError, match="not 0.2 V"):
        small.at("ft", "sg13_lv_pmos", "tt", 27, 0.13e-6, 0.6, gm_id=10, vsb=0.2)


# WORST, LEAST AND GREATEST

@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_extreme_picks_by_value_in_either_order(small, order):
    values = {corner: small.at("ft", NMOS, corner, 27, 0.13e-6, 0.6, gm_id=10) for corner in order}
    assert values["tt"] != values["ss"]
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    assert small.extreme("least", "ft", NMOS, 0.13e-6, 0.6, gm_id=10, corners=list(order))[:2] == (least, 27)
    assert small.extreme("greatest", "ft", NMOS, 0.13e-6, 0.6, gm_id=10, corners=list(order))[:2] == (greatest, 27)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_extreme_reads_the_finger_width_in_either_order(small, order):
    values = {corner: small.at("id_w", NMOS, corner, 27, 0.13e-6, 0.6, gm_id=10, finger=TWO) for corner in order}
    assert values["tt"] != values["ss"]
    for pick, best in (("least", min), ("greatest", max)):
        corner, temp, value = small.extreme(pick, "id_w", NMOS, 0.13e-6, 0.6, gm_id=10, corners=list(order), finger=TWO)
        assert (corner, temp) == (best(values, key=values.get), 27) and value == values[corner]
        assert value != small.extreme(pick, "id_w", NMOS, 0.13e-6, 0.6, gm_id=10, corners=list(order))[2]


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_choose_in_either_order(values):
    assert tables.choose(values, "least") == ("a", 1.0)
    assert tables.choose(values, "greatest") == ("b", 2.0)


@pytest.mark.parametrize("values", [{("tt", 0): 1.0, ("ss", 85): 2.0}, {("ss", 85): 2.0, ("tt", 0): 1.0}])
def test_choose_unpacks_keys_in_either_order(values):
    assert tables.choose(values, "least") == ("tt", 0, 1.0)
    assert tables.choose(values, "greatest") == ("ss", 85, 2.0)


def test_choose_refuses_nothing_and_a_bad_pick():
    with pytest.raises(RangeError):
        tables.choose({}, "least")
    with pytest.raises(ValueError):
        tables.choose({"a": 1.0}, "worst")


# CACHE

def copy_of_small(tmp_path):
    shutil.copytree(CASES / "tables", tmp_path / "tables")
    return tables.Tables(CONFIG, tmp_path / "tables")


def test_missing_cache_file_fails(tmp_path):
    copy = copy_of_small(tmp_path)
    copy.set.path(tables.Run(NMOS, "tt", 27.0, 0.13e-6, 0.0, ONE)).unlink()
    with pytest.raises(CacheError, match="no table for sg13_lv_nmos/tt_27C_L130nm_finger1000nm_vsb0mV"):
        copy.at("ft", NMOS, "tt", 27, 0.13e-6, 0.6, gm_id=10)


@pytest.mark.parametrize("damage", ["truncate", "junk", "column", "bias"])
def test_garbled_cache_file_fails(tmp_path, damage):
    copy = copy_of_small(tmp_path)
    path = copy.set.path(tables.Run(NMOS, "tt", 27.0, 0.13e-6, 0.0, ONE))
    lines = path.read_text().splitlines()
    if damage == "truncate":
        lines = lines[:len(lines) // 2]
    elif damage == "junk":
        lines[5] = "not,a,number" + ",x" * 12
    elif damage == "column":
        lines[1] = lines[1].replace("gm_id", "gmid")
    else:
        lines[2] = "0.025" + lines[2][1:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CacheError, match="garbled table"):
        copy.at("ft", NMOS, "tt", 27, 0.13e-6, 0.6, gm_id=10)


@pytest.mark.parametrize("column", ["gm_gds", "gm_id", "gmb", "vsb"])
@pytest.mark.parametrize("value", ["nan", "inf", ""])
def test_cached_value_that_is_not_finite_fails(tmp_path, column, value):
    copy = copy_of_small(tmp_path)
    path = copy.set.path(tables.Run(NMOS, "tt", 27.0, 0.13e-6, 0.0, TWO))
    lines = path.read_text().splitlines()
    cells = lines[40].split(",")
    cells[tables.COLUMNS.index(column)] = value
    lines[40] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CacheError, match=rf"^garbled table .*: values that are not finite numbers in {column}$"):
        copy.sheet(NMOS, "tt", 27, 0.13e-6, finger=TWO)


def test_cached_table_of_another_body_bias_fails(tmp_path):
    copy = copy_of_small(tmp_path)
    path = copy.set.path(tables.Run(NMOS, "tt", 27.0, 0.13e-6, 0.0, ONE))
    path.write_text(copy.set.path(tables.Run(NMOS, "tt", 27.0, 0.13e-6, 0.2, ONE)).read_text())
    with pytest.raises(CacheError, match="its bias points are not the grid's"):
        copy.sheet(NMOS, "tt", 27, 0.13e-6)


def test_committed_tables_say_how_they_were_made():
    files = sorted((CASES / "tables").rglob("*.csv"))
    assert len(files) == 28
    assert len([path for path in files if "_finger2000nm" in path.name]) == 12
    for path in files:
        header = path.read_text().splitlines()[0]
        assert header.startswith("# generated by valphi tables from tests/cases/tables.toml")
        finger = re.search(r"_finger(\d+)nm", path.name).group(1)
        assert f" W={int(finger) * 8e-9:.4g} ng=8 finger={int(finger) * 1e-9:.4g} " in header


# TABLES FROM NGSPICE VALUES

def sweep_values(grid, **changes):
    count = len(grid.vgs) * len(grid.vds)
    values = {name: numpy.linspace(1e-6, 2e-6, count) for name in tables.OP}
    for name, (index, value) in changes.items():
        values[name][index] = value
    return values


def test_gm_id_without_current_is_stored_as_zero():
    grid = tables.Grid(CONFIG)
    run = tables.Run(NMOS, "tt", 27.0, 0.13e-6, 0.0, TWO)
    table = tables.tabulate(grid, run, sweep_values(grid, ids=(0, 0.0), gm=(0, 0.0)))
    assert table["gm_id"][0] == 0 and table["gm_id"][1] == pytest.approx(1.0, rel=1e-3)
    assert table["id_w"][1] == pytest.approx(table["id"][1] / 16e-6, rel=1e-12)
    assert list(table.columns) == tables.COLUMNS


@pytest.mark.parametrize("name, value, column", [("gds", 0.0, "gm_gds"), ("gmb", math.nan, "gmb"), ("cgg", math.inf, "cgg")])
def test_sweep_value_that_is_not_finite_fails(name, value, column):
    grid = tables.Grid(CONFIG)
    run = tables.Run(NMOS, "tt", 27.0, 0.13e-6, 0.0, ONE)
    with pytest.raises(SimulationError, match=rf"^ngspice output for .* holds values that are not finite in {column}"):
        tables.tabulate(grid, run, sweep_values(grid, **{name: (7, value)}))


# CONFIGURATION AND KIT

@pytest.mark.parametrize("changes, error, message", [
    ({"kit": '"nokit"'}, KitError, "unknown kit nokit"),
    ({"devices": '["sg13_lv_nmos", "sg13_hv_nmos"]'}, KitError, "unknown device sg13_hv_nmos"),
    ({"corners": '["tt", "xx"]'}, KitError, "unknown corner xx"),
    ({"lengths": "[0.5e-6, 0.13e-6]"}, ConfigError, "ascending"),
    ({"vgs": "[0.0, 1.2]"}, ConfigError, r"\[start, stop, step\]"),
    ({"finger_widths": '"1u"'}, ConfigError, "finger_widths must be a non-empty list"),
    ({"finger_widths": "[]"}, ConfigError, "finger_widths must be a non-empty list"),
    ({"finger_widths": '[1e-6, "2u"]'}, ConfigError, "finger_widths must hold numbers only"),
    ({"finger_widths": "[1e-6, 0.0]"}, ConfigError, "finger_widths and fingers must be positive"),
    ({"fingers": "0"}, ConfigError, "finger_widths and fingers must be positive"),
    ({"finger_widths": "[1e-6, 2e-6]\nwidth = 8e-6"}, ConfigError, "unknown keys width$"),
])
def test_bad_configuration_fails_and_writes_nothing(tmp_path, changes, error, message):
    config = write_config(tmp_path / "tables.toml", **changes)
    with pytest.raises(error, match=message):
        tables.TableSet(tables.Grid(config), tmp_path / "cache", tmp_path / "runs").build(progress=False)
    assert not (tmp_path / "cache").exists() and not (tmp_path / "runs").exists()


@pytest.mark.parametrize("key, values, message", [
    ("devices", '["sg13_lv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"]', "devices holds sg13_lv_nmos twice"),
    ("corners", '["tt", "tt"]', "corners holds tt twice"),
    ("temperatures", "[27, 27.0]", "temperatures holds 27 twice"),
    ("lengths", "[0.13e-6, 0.1300004e-6]", "lengths holds 1.3e-07 twice"),
    ("vsb", "[0.0, 0.2, 0.2004]", "vsb holds 0.2004 twice"),
    ("finger_widths", "[1e-6, 2e-6, 1.0000004e-6]", "finger_widths holds 1e-06 twice"),
    ("cv_devices", '["sg13_lv_pmos", "sg13_lv_pmos"]', "cv_devices holds sg13_lv_pmos twice"),
])
def test_duplicate_grid_values_fail(tmp_path, key, values, message):
    config = write_config(tmp_path / "tables.toml", **{key: values})
    with pytest.raises(ConfigError, match=rf"^{re.escape(str(config))}: {message}$"):
        tables.Grid(config)


@pytest.mark.parametrize("key, values", [
    ("temperatures", "[27, 27.5]"),
    ("lengths", "[0.13e-6, 0.131e-6]"),
    ("vsb", "[0.0, 0.2, 0.201]"),
    ("finger_widths", "[1e-6, 1.001e-6]"),
])
def test_grid_values_one_step_apart_are_kept(tmp_path, key, values):
    config = write_config(tmp_path / "tables.toml", **{key: values})
    grid = tables.Grid(config)
    names = [run.name for run in grid.runs()]
    assert len(names) == len(set(names))


def test_missing_finger_widths_fail(tmp_path):
    config = tmp_path / "tables.toml"
    config.write_text(re.sub(r"^finger_widths = .*\n", "", CONFIG.read_text(), flags=re.M))
    with pytest.raises(ConfigError, match="missing keys finger_widths$"):
        tables.Grid(config)


def test_garbled_and_unknown_configuration_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = ihp-sg13g2\n[[")
    with pytest.raises(ConfigError, match="not valid TOML"):
        tables.Grid(garbled)
    extra = tmp_path / "extra.toml"
    extra.write_text(CONFIG.read_text() + "seed = 1\n")
    with pytest.raises(ConfigError, match="unknown keys seed"):
        tables.Grid(extra)
    with pytest.raises(ConfigError, match="no table configuration"):
        tables.Grid(tmp_path / "missing.toml")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        tables.Grid(CONFIG)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        tables.Grid(CONFIG)


# SWEEPS

# A test that sweeps runs from its own folder, because spicelib writes sweep.exe.log in the working folder and
# not in the sweep's. Parallel workers would otherwise share one log in the checkout.
@pytest.fixture
def own_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)


@pytest.mark.usefixtures("own_folder")
def test_failing_ngspice_writes_no_table(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.Ngspice, "spice_exe", ["false"])
    table_set = tables.TableSet(tables.Grid(CONFIG), tmp_path / "cache", tmp_path / "runs")
    with pytest.raises(SimulationError, match="28 of 28 sweeps failed; the first: ngspice failed on"):
        table_set.build(jobs=2, progress=False)
    assert not list((tmp_path / "cache").rglob("*.csv"))


@pytest.mark.usefixtures("own_folder")
def test_ngspice_that_cannot_start_is_a_simulation_error(tmp_path, monkeypatch):
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\n")
    program.chmod(0o644)
    monkeypatch.setattr(tables.Ngspice, "spice_exe", [str(program)])
    grid = tables.Grid(CONFIG)
    run = next(grid.runs())
    with pytest.raises(SimulationError, match=r"^ngspice could not run sg13_lv_nmos/\S+ in .*Permission denied"):
        tables.simulate(grid, run, tmp_path / "runs" / run.name)


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True])
def test_workers_below_one_fail_and_write_nothing(tmp_path, jobs):
    table_set = tables.TableSet(tables.Grid(CONFIG), tmp_path / "cache", tmp_path / "runs")
    with pytest.raises(ConfigError, match=f"^jobs must be a whole number from 1, not {jobs}$"):
        table_set.build(jobs=jobs, progress=False)
    assert not (tmp_path / "cache").exists() and not (tmp_path / "runs").exists()


@pytest.mark.usefixtures("own_folder")
def test_table_that_cannot_be_written_stops_the_build(tmp_path, monkeypatch):
    shutil.copytree(CASES / "tables", tmp_path / "cache")
    table_set = tables.TableSet(tables.Grid(CONFIG), tmp_path / "cache", tmp_path / "runs")
    run = tables.Run(NMOS, "ss", 27.0, 0.5e-6, 0.2, TWO)
    table_set.path(run).unlink()

    def refused(path, text):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(tables, "write_atomic", refused)
    with pytest.raises(CacheError, match=rf"^cannot write {re.escape(str(table_set.path(run)))}: Permission denied$"):
        table_set.build(jobs=1, progress=False)


@pytest.mark.usefixtures("own_folder")
def test_sweep_resumes_and_rebuilds_only_what_is_missing(tmp_path):
    shutil.copytree(CASES / "tables", tmp_path / "cache")
    grid = tables.Grid(CONFIG)
    table_set = tables.TableSet(grid, tmp_path / "cache", tmp_path / "runs")
    removed = table_set.path(tables.Run(NMOS, "ss", 27.0, 0.5e-6, 0.2, TWO))
    kept = table_set.path(tables.Run(NMOS, "tt", 27.0, 0.5e-6, 0.2, TWO))
    before = kept.stat().st_mtime_ns
    removed.unlink()
    runs, _, spent = table_set.build(jobs=1, progress=False)
    assert runs == 1 and spent > 0
    assert removed.is_file() and kept.stat().st_mtime_ns == before
    assert table_set.read(tables.Run(NMOS, "ss", 27.0, 0.5e-6, 0.2, TWO)).equals(
        tables.TableSet(grid, CASES / "tables").read(tables.Run(NMOS, "ss", 27.0, 0.5e-6, 0.2, TWO)))


def test_command_reports_a_bad_configuration(tmp_path):
    config = write_config(tmp_path / "tables.toml", kit='"nokit"')
    result = subprocess.run([sys.executable, "-m", "valphi", "tables", "--config", str(config), "--cache", str(tmp_path / "cache")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.strip() == "valphi: unknown kit nokit; valphi knows ihp-sg13g2"
    assert not (tmp_path / "cache").exists()


def command(tmp_path, *options, config=CONFIG, cache=None, path=None):
    cache = cache or tmp_path / "cache"
    environment = dict(os.environ, PATH=path) if path is not None else None
    return subprocess.run([sys.executable, "-m", "valphi", "tables", "--config", str(config), "--cache", str(cache),
                           "--runs", str(tmp_path / "runs"), *options], capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_command_reports_workers_below_one(tmp_path, jobs):
    result = command(tmp_path, "--jobs", jobs)
    assert result.returncode == 2
    assert result.stderr == f"valphi: jobs must be a whole number from 1, not {jobs}\n"
    assert not (tmp_path / "cache").exists()


def test_command_runs_on_one_worker(tmp_path):
    shutil.copytree(CASES / "tables", tmp_path / "cache")
    result = command(tmp_path, "--jobs", "1")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("tables: 28 sweeps in ")


@pytest.mark.parametrize("blocked, reason", [("cache", "Not a directory"), ("grid", "File exists")])
def test_command_reports_a_cache_folder_it_cannot_write(tmp_path, blocked, reason):
    # A file where a folder should be, which fails for root as well.
    cache = tmp_path / "cache"
    folder = cache / tables.Grid(CONFIG).key
    blocker = cache if blocked == "cache" else folder
    blocker.parent.mkdir(parents=True, exist_ok=True)
    blocker.write_text("")
    result = command(tmp_path, cache=cache)
    assert result.returncode == 2
    assert result.stderr == f"valphi: cannot write in {folder}: {reason}\n"
    assert not (tmp_path / "runs").exists()


def test_command_reports_no_ngspice_on_path(tmp_path):
    (tmp_path / "bin").mkdir()
    result = command(tmp_path, path=str(tmp_path / "bin"))
    assert result.returncode == 2
    assert result.stderr == "valphi: ngspice is not on PATH\n"
    assert not (tmp_path / "cache").exists() and not (tmp_path / "runs").exists()
