import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring as bench  # noqa: E402

FREQUENCY = 19.2e9
AMPLITUDE = 0.4
EN_TIME = 0.1e-9
RISE = 0.3e-9
STEP = 1e-12

CELLS = """* a small ring for the tests
.subckt lcvco16 vdd vss ibias en vtune band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
XM1 ph0 ph8 tail vss sg13_lv_nmos w=1u l=0.13u
XM2 ph8 ph0 tail vss sg13_lv_nmos w=1u l=0.13u
XS1 tail en vss vss sg13_lv_nmos w=1u l=0.13u
XV1 vtune ph0 vtune vtune sg13_lv_pmos w=1u l=0.5u
XC1 ph0 vss cap_cmim w=1u l=1u
.ends
"""


# WAVEFORMS

def write_table(path, columns):
    """A file as the deck's wrdata writes it: one time column, a header of vector names, a space before each end of line."""
    names = list(columns)
    data = numpy.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .9e}" for value in row) for row in data]
    Path(path).write_text(" \n".join(lines) + " \n")


def envelope(time, rise=RISE):
    return numpy.where(time > EN_TIME, 1 - numpy.exp(-numpy.clip(time - EN_TIME, 0, None) / rise), 0.0)


def phases(time, lags, amplitudes=None, shape=None):
    """ph0 to ph15 at the common-mode level 0.9 V, each lagging ph0 by its lag in degrees."""
    amplitudes = [AMPLITUDE] * 16 if amplitudes is None else amplitudes
    shape = envelope(time) if shape is None else shape
    return {f"v(ph{k})": 0.9 + amplitudes[k] * shape * numpy.cos(2 * math.pi * FREQUENCY * time - math.radians(lags[k]))
            for k in range(16)}


def forward_lags():
    return [22.5 * k for k in range(16)]


def main_window(time, lags=None, amplitudes=None, shape=None, code=1):
    columns = {"time": time, "v(en)": numpy.where(time >= EN_TIME, 1.2, 0.0), "v(vtune)": numpy.full_like(time, 0.6)}
    for bit in range(3):
        columns[f"v(band{bit})"] = numpy.full_like(time, 1.2 * (code >> bit & 1))
    columns |= phases(time, forward_lags() if lags is None else lags, amplitudes, shape)
    columns["i(vdd)"] = numpy.full_like(time, -16e-3)
    return columns


def sample_run(folder, **changes):
    """The files of a mismatch sample: the matched pair apart, one 6 ns window and the device nets."""
    folder = Path(folder)
    time = numpy.arange(0, bench.WINDOW_END + STEP / 2, STEP)
    (folder / "ring_op.txt").write_text(" ibias i(vmatcha) i(vmatchb) \n 4.5e-01 -1.83e-05 -1.85e-05 \n")
    main = main_window(time, **changes)
    write_table(folder / "ring_main.txt", main)
    nets = {"time": time, "v(ph0)": main["v(ph0)"], "v(ph8)": main["v(ph8)"], "v(en)": main["v(en)"],
            "v(vtune)": main["v(vtune)"], "v(vss)": numpy.zeros_like(time), "v(x1.tail)": numpy.full_like(time, 0.25)}
    write_table(folder / "ring_nets.txt", nets)
    (folder / "cells.spice").write_text(CELLS)
    return folder


@pytest.fixture
def offline(monkeypatch):
    """The design point and valphi's prediction without the tables."""
    monkeypatch.setattr(bench, "design_point", lambda: ("design.toml", {"band": {"tt": 1}, "stress": {"band": 0, "vtune": 1.0}}))
    monkeypatch.setattr(bench, "prediction", lambda corner, band, vtune, design: {"f_ghz": 19.2, "idd_ma": 16.0, "swing_min_vpk": 0.8})


def figures(folder):
    return dict(bench.analyse(folder, "tt", "3", Path(folder) / "cells.spice"))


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


@pytest.mark.parametrize("lags", [[(-22.5 * k) % 360 for k in range(16)], [(247.5 * k) % 360 for k in range(16)]],
                         ids=["backward", "247.5 degrees"])
def test_other_modes_are_not_forward(lags):
    time = numpy.arange(5e-9, 6e-9, STEP)
    columns = {"time": time} | {name[2:-1]: wave for name, wave in phases(time, lags, shape=numpy.ones_like(time)).items()}
    assert sorted(numpy.diff(sorted(lags))) == pytest.approx([22.5] * 15)
    assert bench.forward_at(columns, 6e-9) == 0


def test_a_ring_that_never_started_is_not_forward():
    time = numpy.arange(2e-9, 3e-9, STEP)
    columns = {"time": time} | {f"ph{k}": numpy.full_like(time, 1.2) for k in range(16)}
    assert bench.forward_at(columns, 3e-9) == 0


def test_backward_mode_is_forward_in_reverse_pin_order():
    lags = numpy.array([(-22.5 * k) % 360 for k in range(16)])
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


# SMALLEST SWING AND LARGEST DEVICE VOLTAGE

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
    with pytest.raises(bench.BenchError, match="sg13g2_inv_1"):
        bench.devices(bench.subcircuits(netlist))


# BROKEN RUNS

def run_main(folder, capsys):
    code = bench.main(["--dir", str(folder), "--corner", "tt", "--seed", "3"])
    message = capsys.readouterr()
    return code, message.out, message.err.strip()


def test_missing_file_fails(tmp_path, offline, capsys):
    (sample_run(tmp_path) / "ring_nets.txt").unlink()
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "ring_nets.txt is missing" in err and "\n" not in err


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


# RECOVERY AND NOISE STARTS

def recovery_run(path, backward_first=True):
    """en high at 0.1 ns, low from 2.1 ns to 4.1 ns, with the ring backward (or forward) before and forward after."""
    time = numpy.arange(0, bench.RECOVERY_END + STEP / 2, STEP)
    en = numpy.where((time >= EN_TIME) & ((time < 2.1e-9) | (time >= 4.1e-9)), 1.2, 0.0)
    first = phases(time, [(-22.5 * k) % 360 if backward_first else 22.5 * k for k in range(16)],
                   shape=envelope(time) * (time < 2.1e-9))
    second = phases(time, forward_lags(), shape=numpy.where(time >= 4.1e-9, 1.0, 0.0) * envelope(time - 4.0e-9))
    write_table(path, {"time": time, "v(en)": en} | {name: first[name] + second[name] - 0.9 for name in first})
    return numpy.full(16, 0.9)


def test_recovery_from_the_backward_mode_ends_forward(tmp_path):
    rest = recovery_run(tmp_path / "ring_recovery.txt")
    assert bench.recovery(tmp_path / "ring_recovery.txt", rest) == 1


def test_recovery_that_was_never_backward_fails(tmp_path):
    rest = recovery_run(tmp_path / "ring_recovery.txt", backward_first=False)
    with pytest.raises(bench.BenchError, match="not in the backward mode"):
        bench.recovery(tmp_path / "ring_recovery.txt", rest)


def test_a_start_away_from_rest_fails():
    time = numpy.arange(0, 1e-9, STEP)
    columns = {name[2:-1]: wave for name, wave in phases(time, forward_lags()).items()}
    columns["ph3"] = columns["ph3"] - 0.01
    with pytest.raises(bench.BenchError, match="does not start from rest: ph3"):
        bench.from_rest(columns, numpy.full(16, 0.9), "ring_start1.txt")


def test_save_script_names_every_device_net(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    bench.write_save_script(tmp_path / "cells.spice", "tran1", ["tran2", "tran3"], tmp_path / "ring_nets.sp")
    lines = (tmp_path / "ring_nets.sp").read_text().splitlines()
    assert lines[:4] == ["* device nets of x1", ".control", "set numdgt=6", "setplot tran1"]
    assert lines[4] == "wrdata ring_nets.txt v(en) v(ph0) v(ph8) v(vss) v(vtune) v(x1.tail)"
    names = lines[4][len("wrdata ring_nets.txt"):]
    assert lines[5:] == ["setplot tran2", "wrdata ring_stress1_nets.txt" + names,
                         "setplot tran3", "wrdata ring_stress2_nets.txt" + names, ".endc"]
    bench.write_save_script(tmp_path / "cells.spice", "tran1", ["none", "none"], tmp_path / "ring_nets.sp")
    assert "ring_stress" not in (tmp_path / "ring_nets.sp").read_text()


# A WHOLE CORNER RUN

def device_table(time, main, vtune, code=0, tail=0.25):
    nets = {"time": time, "v(ph0)": main["v(ph0)"], "v(ph8)": main["v(ph8)"], "v(en)": main["v(en)"],
            "v(vtune)": numpy.full_like(time, vtune), "v(vss)": numpy.zeros_like(time),
            "v(x1.tail)": numpy.full_like(time, tail)}
    for bit in range(3):
        nets[f"v(band{bit})"] = numpy.full_like(time, 1.2 * ((code >> bit) & 1))
    return nets


def corner_run(folder, stress_vtunes=(0.2, 1.0), stress_gate=None):
    """The files of a corner run: the matched pair equal, the 8 ns main run, eight starts, the recovery run and the
    two stress points. stress_gate sets the tail net of one stress run to a level, as (run, volts)."""
    folder = Path(folder)
    (folder / "ring_op.txt").write_text(" ibias i(vmatcha) i(vmatchb) \n 4.5e-01 -1.83e-05 -1.83e-05 \n")
    time = numpy.arange(0, bench.STRESS_END + STEP / 2, STEP)
    main = main_window(time)
    write_table(folder / "ring_main.txt", main)
    write_table(folder / "ring_nets.txt", device_table(time, main, 0.6, code=1))
    start_time = numpy.arange(0, bench.START_END + STEP / 2, STEP)
    start = {"time": start_time, "v(en)": numpy.where(start_time >= EN_TIME, 1.2, 0.0)} | phases(start_time, forward_lags())
    for index in range(1, bench.STARTS + 1):
        write_table(folder / f"ring_start{index}.txt", start)
    recovery_run(folder / "ring_recovery.txt")
    stress_time = numpy.arange(0, bench.STRESS_RUN_END + STEP / 2, STEP)
    stress_main = main_window(stress_time)
    for index, vtune in enumerate(stress_vtunes, 1):
        level = stress_gate[1] if stress_gate and stress_gate[0] == index else 0.25
        write_table(folder / f"ring_stress{index}_nets.txt", device_table(stress_time, stress_main, vtune, tail=level))
    (folder / "cells.spice").write_text(CELLS)
    return folder


def corner_figures(folder, tuning=(0.2, 1.0)):
    return bench.analyse(folder, "tt", "", Path(folder) / "cells.spice", tuning)


def test_corner_run_gives_ten_forward_figures(tmp_path, offline):
    found = corner_figures(corner_run(tmp_path))
    assert [value for name, value in found if name == "forward"] == [1] * 10


@pytest.mark.parametrize("run", [1, 2])
def test_largest_voltage_of_either_stress_point_is_taken(tmp_path, offline, run):
    found = dict(corner_figures(corner_run(tmp_path, stress_gate=(run, 1.45))))
    assert found["vds_max_v"] == pytest.approx(1.45, rel=1e-9)


@pytest.mark.parametrize("vtunes, message", [((1.0, 0.2), "ring_stress1_nets.txt ran band code 0 at 1 V"),
                                             ((0.2, 0.2), "ring_stress2_nets.txt ran band code 0 at 0.2 V")])
def test_stress_points_must_sit_at_both_ends_of_the_tuning_range(tmp_path, offline, vtunes, message):
    with pytest.raises(bench.BenchError, match=message):
        corner_figures(corner_run(tmp_path, stress_vtunes=vtunes))


def test_stress_point_without_the_tuning_range_fails(tmp_path, offline):
    with pytest.raises(bench.BenchError, match="vtune_lo and vtune_hi are unknown"):
        corner_figures(corner_run(tmp_path), tuning=(None, None))


def test_missing_stress_point_fails(tmp_path, offline):
    (corner_run(tmp_path) / "ring_stress2_nets.txt").unlink()
    with pytest.raises(bench.BenchError, match="ring_stress2_nets.txt is missing"):
        corner_figures(tmp_path)


@pytest.mark.parametrize("drift, settled", [(5.5e-3, False), (4.5e-3, True)])
def test_stress_point_settling_limit(drift, settled):
    time = numpy.arange(0, bench.STRESS_RUN_END + STEP / 2, STEP)
    found = [("x1.xs1", "tail", "en", "0", "0")]
    tail = 0.25 + drift * (time >= bench.STRESS_RUN_END - bench.NANOSECOND / 2)
    nets = {"time": time, "tail": tail, "en": numpy.full_like(time, 1.2)}
    moved = bench.stress_settling(found, nets, bench.STRESS_RUN_END)
    assert moved == pytest.approx(drift, rel=1e-6)
    assert (moved <= bench.STRESS_SETTLED_V) == settled
