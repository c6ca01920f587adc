import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from valphi import tables
from valphi.errors import CacheError, ConfigError, KitError, RangeError, SimulationError
from valphi.kit import Kit

CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "tables.toml"
NMOS = "sg13_lv_nmos"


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


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_choose_in_either_order(values):
    assert tables.choose(values, "least") == ("a", 1.0)
    assert tables.choose(values, "greatest") == ("b", 2.0)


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
    copy.set.path(tables.Run(NMOS, "tt", 27.0, 0.13e-6, 0.0)).unlink()
    with pytest.raises(CacheError, match="no table for sg13_lv_nmos/tt_27C_L130nm_vsb0mV"):
        copy.at("ft", NMOS, "tt", 27, 0.13e-6, 0.6, gm_id=10)


@pytest.mark.parametrize("damage", ["truncate", "junk", "column", "bias"])
def test_garbled_cache_file_fails(tmp_path, damage):
    copy = copy_of_small(tmp_path)
    path = copy.set.path(tables.Run(NMOS, "tt", 27.0, 0.13e-6, 0.0))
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


def test_committed_tables_say_how_they_were_made():
    files = sorted((CASES / "tables").rglob("*.csv"))
    assert len(files) == 16
    for path in files:
        assert path.read_text().startswith("# generated by valphi tables from tests/cases/tables.toml")


# CONFIGURATION AND KIT

@pytest.mark.parametrize("changes, error, message", [
    ({"kit": '"nokit"'}, KitError, "unknown kit nokit"),
    ({"devices": '["sg13_lv_nmos", "sg13_hv_nmos"]'}, KitError, "unknown device sg13_hv_nmos"),
    ({"corners": '["tt", "xx"]'}, KitError, "unknown corner xx"),
    ({"lengths": "[0.5e-6, 0.13e-6]"}, ConfigError, "ascending"),
    ({"vgs": "[0.0, 1.2]"}, ConfigError, r"\[start, stop, step\]"),
    ({"width": '"1u"'}, ConfigError, "width must be"),
])
def test_bad_configuration_fails_and_writes_nothing(tmp_path, changes, error, message):
    config = write_config(tmp_path / "tables.toml", **changes)
    with pytest.raises(error, match=message):
        tables.TableSet(tables.Grid(config), tmp_path / "cache", tmp_path / "runs").build(progress=False)
    assert not (tmp_path / "cache").exists() and not (tmp_path / "runs").exists()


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

def test_failing_ngspice_writes_no_table(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.Ngspice, "spice_exe", ["false"])
    table_set = tables.TableSet(tables.Grid(CONFIG), tmp_path / "cache", tmp_path / "runs")
    with pytest.raises(SimulationError, match="16 of 16 sweeps failed; the first: ngspice failed on"):
        table_set.build(jobs=2, progress=False)
    assert not list((tmp_path / "cache").rglob("*.csv"))


def test_sweep_resumes_and_rebuilds_only_what_is_missing(tmp_path):
    shutil.copytree(CASES / "tables", tmp_path / "cache")
    grid = tables.Grid(CONFIG)
    table_set = tables.TableSet(grid, tmp_path / "cache", tmp_path / "runs")
    removed = table_set.path(tables.Run(NMOS, "ss", 27.0, 0.5e-6, 0.2))
    kept = table_set.path(tables.Run(NMOS, "tt", 27.0, 0.5e-6, 0.2))
    before = kept.stat().st_mtime_ns
    removed.unlink()
    runs, _, spent = table_set.build(jobs=1, progress=False)
    assert runs == 1 and spent > 0
    assert removed.is_file() and kept.stat().st_mtime_ns == before
    assert table_set.read(tables.Run(NMOS, "ss", 27.0, 0.5e-6, 0.2)).equals(
        tables.TableSet(grid, CASES / "tables").read(tables.Run(NMOS, "ss", 27.0, 0.5e-6, 0.2)))


def test_command_reports_a_bad_configuration(tmp_path):
    config = write_config(tmp_path / "tables.toml", kit='"nokit"')
    result = subprocess.run([sys.executable, "-m", "valphi", "tables", "--config", str(config), "--cache", str(tmp_path / "cache")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.strip() == "valphi: unknown kit nokit; valphi knows ihp-sg13g2"
    assert not (tmp_path / "cache").exists()
