import sys
from pathlib import Path

import numpy
import pytest

from waveforms import (EN_TIME, LEVEL, STEP, backward_lags, envelope, forward_lags, phases, settings, upper_lags,
                       write_table)

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402
import start as bench  # noqa: E402

DRAW_TIME = 70e-12           # the thermal draw lands here, before en rises at EN_TIME


# WAVEFORMS

def drawn(index, node):
    """A state of some 100 uV that differs from start to start and from node to node."""
    return 1e-4 * numpy.sin(1.7 * index + 0.9 * node + 0.3)


def start_run(path, index, lags=None, draw=None, offset=0.0, code=1):
    """A start from rest: the thermal draw before en, then the ring in the mode of lags."""
    time = numpy.arange(0, bench.START_END + STEP / 2, STEP)
    columns = {"time": time} | settings(time, code)
    waves = phases(time, forward_lags() if lags is None else lags)
    draw = [drawn(index, node) for node in range(16)] if draw is None else draw
    for node in range(16):
        waves[f"v(ph{node})"] = waves[f"v(ph{node})"] + draw[node] * (time >= DRAW_TIME) + offset * (node == 3)
    write_table(path, columns | waves)


def recovery_run(path, backward_first=True, code=1):
    """en high at 0.1 ns, low from 2.1 ns to 4.1 ns, with the ring backward (or forward) before and forward after."""
    time = numpy.arange(0, bench.RECOVERY_END + STEP / 2, STEP)
    columns = settings(time, code)
    columns["v(en)"] = numpy.where((time >= EN_TIME) & ((time < 2.1e-9) | (time >= 4.1e-9)), 1.2, 0.0)
    first = phases(time, backward_lags() if backward_first else forward_lags(), shape=envelope(time) * (time < 2.1e-9))
    second = phases(time, forward_lags(), shape=numpy.where(time >= 4.1e-9, 1.0, 0.0) * envelope(time - 4.0e-9))
    write_table(path, {"time": time} | columns | {name: first[name] + second[name] - LEVEL for name in first})


def corner_run(folder, changes=None):
    """Eight starts and the recovery; changes maps a start's number to the arguments of its start_run."""
    changes = changes or {}
    folder = Path(folder)
    (folder / "start_op.txt").write_text(" v(ph0) " + " ".join(f"v(ph{k})" for k in range(16)) + " \n "
                                         + " ".join([f"{LEVEL:.6e}"] * 17) + " \n")
    for index in range(1, bench.STARTS + 1):
        start_run(folder / f"start{index}.txt", index, **changes.get(index, {}))
    recovery_run(folder / "start_recovery.txt")
    return folder


@pytest.fixture
def offline(monkeypatch):
    monkeypatch.setattr(ring, "design_point", lambda: ("design.toml", {"band": {"tt": 1}}))


def figures(folder):
    return bench.analyse(folder, "tt", "")


def run_main(folder, capsys, seed=""):
    code = bench.main(["--dir", str(folder), "--corner", "tt", "--seed", seed])
    message = capsys.readouterr()
    return code, message.out, message.err.strip()


# STARTS

def test_corner_run_gives_nine_forward_figures(tmp_path, offline, capsys):
    code, out, err = run_main(corner_run(tmp_path), capsys)
    assert code == 0, err
    assert out.splitlines() == ["forward = 1"] * 9


@pytest.mark.parametrize("lags", [backward_lags(), upper_lags()], ids=["backward", "247.5 degrees"])
@pytest.mark.parametrize("index", [1, 8])
def test_start_in_another_mode_prints_forward_zero(tmp_path, offline, lags, index):
    found = figures(corner_run(tmp_path, {index: {"lags": lags}}))
    assert [value for _, value in found] == [int(start != index) for start in range(1, 10)]


@pytest.mark.parametrize("size, taken", [(9e-6, False), (11e-6, True)])
@pytest.mark.parametrize("node", [0, 15])
def test_start_without_a_thermal_draw_fails(tmp_path, offline, size, taken, node):
    draw = [0.0] * 16
    draw[node] = size
    folder = corner_run(tmp_path, {4: {"draw": draw}})
    if taken:
        assert len(figures(folder)) == 9
    else:
        with pytest.raises(bench.BenchError, match="start4.txt holds its tank nodes within 10 uV of rest"):
            figures(folder)


@pytest.mark.parametrize("apart, independent", [(0.9e-6, False), (1.1e-6, True)])
@pytest.mark.parametrize("node", [2, 13])
def test_starts_with_the_same_draw_fail(tmp_path, offline, apart, independent, node):
    draw = [drawn(2, k) for k in range(16)]
    draw[node] += apart
    folder = corner_run(tmp_path, {5: {"draw": draw}})
    if independent:
        assert len(figures(folder)) == 9
    else:
        with pytest.raises(bench.BenchError, match="start5.txt drew the same thermal state as start2.txt"):
            figures(folder)


@pytest.mark.parametrize("offset, inside", [(1.1e-3, False), (0.9e-3, True)])
def test_a_start_away_from_rest_fails(tmp_path, offline, offset, inside):
    folder = corner_run(tmp_path, {2: {"offset": offset}})
    if inside:
        assert len(figures(folder)) == 9
    else:
        with pytest.raises(bench.BenchError, match="start2.txt does not start from rest: ph3"):
            figures(folder)


@pytest.mark.parametrize("code", [0, 3])
def test_start_at_another_band_code_fails(tmp_path, offline, code):
    with pytest.raises(bench.BenchError, match=f"held band code {code}"):
        figures(corner_run(tmp_path, {6: {"code": code}}))


# RECOVERY

def test_recovery_from_the_backward_mode_ends_forward(tmp_path, offline):
    recovery_run(tmp_path / "start_recovery.txt")
    assert bench.recovery(tmp_path / "start_recovery.txt", numpy.full(16, LEVEL), "tt") == 1


def test_recovery_that_was_never_backward_fails(tmp_path, offline):
    recovery_run(tmp_path / "start_recovery.txt", backward_first=False)
    with pytest.raises(bench.BenchError, match="not in the backward mode"):
        bench.recovery(tmp_path / "start_recovery.txt", numpy.full(16, LEVEL), "tt")


@pytest.mark.parametrize("code", [0, 3])
def test_recovery_at_another_band_code_fails(tmp_path, offline, code):
    recovery_run(tmp_path / "start_recovery.txt", code=code)
    with pytest.raises(bench.BenchError, match=f"held band code {code}"):
        bench.recovery(tmp_path / "start_recovery.txt", numpy.full(16, LEVEL), "tt")


# BROKEN RUNS

@pytest.mark.parametrize("name", ["start_op.txt", "start7.txt", "start_recovery.txt"])
def test_missing_file_fails(tmp_path, offline, capsys, name):
    (corner_run(tmp_path) / name).unlink()
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert f"{name} is missing" in err and "\n" not in err


def test_truncated_file_fails(tmp_path, offline, capsys):
    path = corner_run(tmp_path) / "start3.txt"
    path.write_text(path.read_text()[:-40])
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "truncated" in err


def test_garbled_operating_point_fails(tmp_path, offline, capsys):
    (corner_run(tmp_path) / "start_op.txt").write_text(" v(ph0) v(ph1) \n 9.0e-01 9.0e-01 \n")
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "does not hold the operating point" in err


@pytest.mark.parametrize("name", ["start8.txt", "start_recovery.txt"])
def test_run_that_stopped_early_fails(tmp_path, offline, capsys, name):
    path = corner_run(tmp_path) / name
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-200]))
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "stopped early" in err


def test_a_mismatch_sample_is_refused(tmp_path, offline, capsys):
    code, out, err = run_main(corner_run(tmp_path), capsys, seed="4")
    assert code == 1 and out == ""
    assert "corners only" in err
