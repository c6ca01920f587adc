import math
import sys
from pathlib import Path

import numpy
import pytest

from waveforms import CELLS, FREQUENCY, STEP, forward_lags, phases, settings, write_table

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402
import stress as bench  # noqa: E402

TUNING = (0.2, 1.0)


# WAVEFORMS

def stress_run(path, vtune, code=0, tail=0.25, drift=0.0, end=None):
    """The device nets of one run from rest, with the tail net at a level and a late drift of it."""
    time = numpy.arange(0, (end or bench.RUN_END) + STEP / 2, STEP)
    waves = phases(time, forward_lags())
    nets = {"time": time, "v(ph0)": waves["v(ph0)"], "v(ph8)": waves["v(ph8)"], "v(vss)": numpy.zeros_like(time),
            "v(x1.tail)": tail + drift * (time >= bench.RUN_END - bench.NANOSECOND / 2)}
    write_table(path, nets | settings(time, code, vtune))


def corner_run(folder, vtunes=TUNING, changes=None):
    """Both stress points; changes maps a run's number to more arguments of its stress_run."""
    folder = Path(folder)
    changes = changes or {}
    for index, vtune in enumerate(vtunes, 1):
        stress_run(folder / f"stress{index}_nets.txt", vtune, **changes.get(index, {}))
    (folder / "cells.spice").write_text(CELLS)
    return folder


@pytest.fixture
def offline(monkeypatch):
    monkeypatch.setattr(bench, "design_point", lambda: ("design.toml", {"stress": {"band": 0, "vtune": 1.0}}))


def figures(folder, tuning=TUNING):
    return dict(bench.analyse(folder, "", Path(folder) / "cells.spice", tuning))


def run_main(folder, capsys, seed=""):
    code = bench.main(["--dir", str(folder), "--seed", seed, "--vtune-lo", "0.2", "--vtune-hi", "1.0"])
    message = capsys.readouterr()
    return code, message.out, message.err.strip()


# LARGEST DEVICE VOLTAGE

@pytest.mark.parametrize("position", [0, 2, 4])
@pytest.mark.parametrize("rising", [True, False])
def test_largest_device_voltage_is_found(position, rising):
    time = numpy.arange(0, 1e-9, STEP)
    levels = numpy.linspace(0.5, 0.9, 5)[:: 1 if rising else -1].tolist()
    levels[position] = 1.3
    found = [(f"x1.xm{k}", f"d{k}", f"g{k}", "0", "0") for k in range(5)]
    nets = {"time": time}
    for k, level in enumerate(levels):
        nets[f"g{k}"] = level * numpy.cos(2 * math.pi * FREQUENCY * time + 0.3 * k)
        nets[f"d{k}"] = 0.5 * level * numpy.sin(2 * math.pi * FREQUENCY * time + 0.3 * k)
    gate, channel = bench.stress(found, nets)
    assert gate == pytest.approx(math.hypot(1.3, 0.65), rel=2e-4)
    assert channel == pytest.approx(0.65, rel=2e-4)


def test_peak_between_samples_is_refined():
    # Half a period at a 2.5 ps step, with the crest half way between two samples.
    time = numpy.arange(10e-12, 42e-12, 2.5e-12)
    wave = 1.4 * numpy.cos(2 * math.pi * FREQUENCY * (time - 26.25e-12))
    assert numpy.abs(wave).max() < 1.4 * 0.99
    assert bench.peak(wave) == pytest.approx(1.4, rel=1e-3)


@pytest.mark.parametrize("run", [1, 2])
def test_largest_voltage_of_either_stress_point_is_taken(tmp_path, offline, run):
    found = figures(corner_run(tmp_path, changes={run: {"tail": 1.45}}))
    assert found["vds_max_v"] == pytest.approx(1.45, rel=1e-9)


def test_corner_run_gives_both_figures(tmp_path, offline, capsys):
    code, out, err = run_main(corner_run(tmp_path), capsys)
    assert code == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["vgs_max_v", "vds_max_v"]


# NETLIST

def test_every_mos_device_of_the_hierarchy_is_read(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace("XC1 ph0 vss cap_cmim w=1u l=1u", "XC1 ph0 vss cap_cmim w=1u l=1u\nXH ph0 ph8 en half")
                       + ".subckt half a b c\nXM1 a c mid 0 sg13_lv_nmos w=1u l=0.13u\n+ ng=1\nXM2 mid c b 0 sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    found = bench.devices(bench.subcircuits(netlist))
    assert [device[0] for device in found] == ["x1.xm1", "x1.xm2", "x1.xs1", "x1.xv1", "x1.xh.xm1", "x1.xh.xm2"]
    assert found[4] == ("x1.xh.xm1", "ph0", "en", "x1.xh.mid", "0")
    assert "x1.tail" in bench.device_nets(found)


def test_an_unknown_cell_in_the_ring_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace("XC1 ph0 vss cap_cmim w=1u l=1u", "XI1 en ph0 vdd vss sg13g2_inv_1"))
    with pytest.raises(ring.BenchError, match="sg13g2_inv_1"):
        bench.devices(bench.subcircuits(netlist))


def test_save_script_names_every_device_net_and_the_setting(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    bench.write_save_script(tmp_path / "cells.spice", ["tran1", "tran2"], tmp_path / "stress_nets.sp")
    lines = (tmp_path / "stress_nets.sp").read_text().splitlines()
    names = " v(en) v(ph0) v(ph8) v(vss) v(vtune) v(x1.tail) v(band0) v(band1) v(band2)"
    assert lines == ["* device nets of x1", ".control", "set numdgt=6", "setplot tran1", "wrdata stress1_nets.txt" + names,
                     "setplot tran2", "wrdata stress2_nets.txt" + names, ".endc"]


def test_save_script_needs_both_plots(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(CELLS)
    code = bench.main(["--nets", str(tmp_path / "cells.spice"), "--plot", "tran1", "--output", str(tmp_path / "nets.sp")])
    assert code == 1
    assert "two --plot" in capsys.readouterr().err


# SETTING OF EACH RUN

@pytest.mark.parametrize("vtunes, message", [((1.0, 0.2), "stress1_nets.txt ran band code 0 at 1 V"),
                                             ((0.2, 0.2), "stress2_nets.txt ran band code 0 at 0.2 V"),
                                             ((0.2012, 1.0), "stress1_nets.txt ran band code 0 at 0.201 V")])
def test_stress_points_must_sit_at_both_ends_of_the_tuning_range(tmp_path, offline, vtunes, message):
    with pytest.raises(ring.BenchError, match=message):
        figures(corner_run(tmp_path, vtunes=vtunes))


def test_stress_point_just_inside_the_tuning_tolerance_passes(tmp_path, offline):
    assert "vgs_max_v" in figures(corner_run(tmp_path, vtunes=(0.2009, 0.9991)))


@pytest.mark.parametrize("run", [1, 2])
def test_stress_point_at_another_band_code_fails(tmp_path, offline, run):
    with pytest.raises(ring.BenchError, match=f"stress{run}_nets.txt ran band code 4"):
        figures(corner_run(tmp_path, changes={run: {"code": 4}}))


def test_stress_point_without_the_tuning_range_fails(tmp_path, offline):
    with pytest.raises(ring.BenchError, match="vtune_lo and vtune_hi are unknown"):
        figures(corner_run(tmp_path), tuning=(None, None))


# SETTLING

@pytest.mark.parametrize("drift, settled", [(5.5e-3, False), (4.5e-3, True)])
def test_stress_point_settling_limit(drift, settled):
    time = numpy.arange(0, bench.RUN_END + STEP / 2, STEP)
    found = [("x1.xs1", "tail", "en", "0", "0")]
    tail = 0.25 + drift * (time >= bench.RUN_END - bench.NANOSECOND / 2)
    nets = {"time": time, "tail": tail, "en": numpy.full_like(time, 1.2)}
    moved = bench.stress_settling(found, nets, bench.RUN_END)
    assert moved == pytest.approx(drift, rel=1e-6)
    assert (moved <= bench.SETTLED_V) == settled


@pytest.mark.parametrize("run", [1, 2])
def test_stress_point_that_has_not_settled_fails(tmp_path, offline, run):
    with pytest.raises(ring.BenchError, match=f"still moves 5.5 mV between the last two half nanoseconds of stress{run}"):
        figures(corner_run(tmp_path, changes={run: {"drift": 5.5e-3}}))


# BROKEN RUNS

@pytest.mark.parametrize("name", ["stress1_nets.txt", "stress2_nets.txt", "cells.spice"])
def test_missing_file_fails(tmp_path, offline, capsys, name):
    (corner_run(tmp_path) / name).unlink()
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert name in err and "missing" in err and "\n" not in err


def test_truncated_file_fails(tmp_path, offline, capsys):
    path = corner_run(tmp_path) / "stress2_nets.txt"
    path.write_text(path.read_text()[:-40])
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "truncated" in err


def test_run_that_stopped_early_fails(tmp_path, offline, capsys):
    corner_run(tmp_path, changes={1: {"end": 3.5e-9}})
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "stopped early" in err


def test_a_mismatch_sample_is_refused(tmp_path, offline, capsys):
    code, out, err = run_main(corner_run(tmp_path), capsys, seed="2")
    assert code == 1 and out == ""
    assert "corners only" in err
