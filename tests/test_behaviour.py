import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from valphi.behaviour import Ring
from valphi.errors import SimulationError
from valphi.ring import Device, Pair, Stage

STAGES = 8
AMPLITUDE = 0.03             # per side at the start, a tenth of the settled swing
STOP = 5e-9
WINDOW = 2e-9                # settled end of every run
MAX_STEP = 0.25e-12          # ngspice's trapezoidal step, for 0.01 % of frequency error
NAMES = ["time"] + [f"v(x{k})" for k in range(STAGES)]


def case():
    """19.2 GHz tank of Q 10 with 208 fF a side, 10 fF of it the coupling gate behind 200 ohm."""
    omega = 2 * math.pi * 19.2e9
    c_node = 208e-15
    g = omega * c_node / 10
    stage = Stage(1 / (omega ** 2 * c_node), c_node - 10e-15, g, Device(0.6 * g), Device(8e-3, cgs=10e-15),
                  r_gate=200.0)
    return Ring(stage, STAGES, Pair.tanh(0.6 * g, 0.6e-3), Pair.tanh(8e-3, 1e-3))


def starts(ring):
    # The backward start carries a little of the forward mode. A pure mode stays pure in a symmetric ring
    # whether it is stable or not, and the admixture shows that the backward mode holds.
    backward = [b + f for b, f in zip(ring.pure(157.5, AMPLITUDE), ring.pure(202.5, AMPLITUDE / 30))]
    return {"forward": ring.pure(202.5, AMPLITUDE), "backward": backward}


# NGSPICE DECK

def deck(ring, state, stop):
    x, j, u = (np.asarray(value, float).reshape(STAGES) for value in state)
    stage, cross, coupling = ring.stage, ring.cross, ring.coupling
    lines = ["valphi behavioural ring, one side of every stage",
             f".param gx={cross.gm:.12g} ix={cross.tail:.12g} gc={coupling.gm:.12g} ic={coupling.tail:.12g}"]
    for k in range(STAGES):
        driver = f"x{k - 1}" if k else "xd"
        lines += [f"C{k} x{k} 0 {ring.c:.12g} IC={x[k]:.12g}",
                  f"R{k} x{k} 0 {1 / ring.g:.12g}",
                  f"L{k} x{k} 0 {ring.l:.12g} IC={j[k]:.12g}",
                  f"BX{k} 0 x{k} I=0.5*ix*tanh(gx*2*v(x{k})/ix)",
                  f"BC{k} x{k} 0 I=0.5*ic*tanh(gc*2*v(u{k})/ic)",
                  f"RG{k} {driver} u{k} {stage.r_gate:.12g}",
                  f"CG{k} u{k} 0 {stage.coupling.cgs:.12g} IC={u[k]:.12g}"]

    # CROSSED CLOSURE
    # The E source shows stage 0 the inverse of x7 but draws nothing from x7. F0 puts the gate resistor's
    # current back on x7, inverted as well, so x7 is loaded like every other side.
    lines += ["E0 xi 0 x7 0 -1", "VD xi xd 0", "F0 0 x7 VD 1"]

    lines += [".control", f"tran {MAX_STEP:.12g} {stop:.12g} 0 {MAX_STEP:.12g} uic",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata waves.txt " + " ".join(NAMES[1:]), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path, stop):
    """Times and the eight sides from a wrdata file; a missing, garbled or short file raises SimulationError."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no waves to {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != NAMES:
        raise SimulationError(f"{path}: the first line is not the header {' '.join(NAMES)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(value) for value in line.split()]
        except ValueError:
            row = []
        if len(row) != len(NAMES) or not all(map(math.isfinite, row)):
            raise SimulationError(f"{path}: line {number} is not {len(NAMES)} finite numbers: {line!r}")
        rows.append(row)
    table = np.array(rows).reshape(-1, len(NAMES))
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError(f"{path}: the times do not rise from row to row")
    if not math.isclose(table[-1, 0], stop, rel_tol=1e-9):
        raise SimulationError(f"{path}: the waves end at {table[-1, 0]:.6g} s instead of {stop:.6g} s, "
                              "so the file is cut short")
    return table[:, 0], table[:, 1:]


# MEASUREMENT

def settled(times, x):
    """Mean peak per side, frequency and the eight stage steps of the settled window, the last across the closure."""
    keep = times >= times[-1] - WINDOW
    times, x = times[keep], x[keep]

    # Frequency from rising crossings
    side = x[:, 0]
    rising = np.flatnonzero((side[:-1] < 0) & (side[1:] >= 0))
    crossings = times[rising] - side[rising] * (times[rising + 1] - times[rising]) / (side[rising + 1] - side[rising])
    if len(crossings) < 2:
        raise SimulationError(f"the ring does not oscillate, {len(crossings)} rising crossings in the last {WINDOW:g} s")
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])

    # Steps over whole periods
    span = (times >= crossings[0]) & (times <= crossings[-1])
    chain = np.column_stack([x, -x[:, 0]])[span]
    tones = np.trapezoid(chain * np.exp(-2j * np.pi * frequency * times[span])[:, None], times[span], axis=0)
    steps = -np.degrees(np.angle(tones[1:] / tones[:-1])) % 360.0

    return {"amplitude": float(np.mean(np.max(np.abs(x), axis=0))), "frequency": frequency, "steps": steps}


# RUNS

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The settled figures of both starts from the Python ring and from ngspice, and the ngspice wave files."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    ring = case()
    states = starts(ring)

    # Both ngspice runs go ahead on one thread each while the Python ring runs.
    processes, files = {}, {}
    for name, state in states.items():
        folder = tmp_path_factory.mktemp(f"behaviour_{name}")
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "ring.sp").write_text(deck(ring, state, STOP))
        with open(folder / "ngspice.log", "w") as log:
            processes[name] = subprocess.Popen(["ngspice", "-b", "ring.sp"], cwd=folder, stdout=log,
                                               stderr=subprocess.STDOUT)
        files[name] = folder / "waves.txt"

    # The rows of a state are separate rings, so both starts share one run.
    batch = [np.concatenate(parts) for parts in zip(*states.values())]
    times, x, _, _ = ring.run(batch, STOP, noise=False, every=1)
    python = {name: settled(times, x[:, row, :]) for row, name in enumerate(states)}

    ngspice = {}
    for name, process in processes.items():
        process.wait(timeout=120)
        assert process.returncode == 0, (files[name].parent / "ngspice.log").read_text()
        ngspice[name] = settled(*read_waves(files[name], STOP))
    return {"python": python, "ngspice": ngspice, "files": files}


# AGREEMENT

def test_forward_mode_agrees_with_ngspice(runs):
    python, ngspice = runs["python"]["forward"], runs["ngspice"]["forward"]
    assert ngspice["amplitude"] == pytest.approx(python["amplitude"], rel=0.01)
    assert ngspice["frequency"] == pytest.approx(python["frequency"], rel=0.003)
    assert ngspice["steps"] == pytest.approx(python["steps"], abs=1.0)
    assert ngspice["steps"] == pytest.approx(np.full(STAGES, 202.5), abs=1.0)


def test_backward_mode_holds_in_both(runs):
    python, ngspice = runs["python"]["backward"], runs["ngspice"]["backward"]
    assert python["steps"] == pytest.approx(np.full(STAGES, 157.5), abs=1.0)
    assert ngspice["steps"] == pytest.approx(np.full(STAGES, 157.5), abs=1.0)
    assert ngspice["amplitude"] == pytest.approx(python["amplitude"], rel=0.01)
    assert ngspice["frequency"] == pytest.approx(python["frequency"], rel=0.003)


# READER

def test_reader_takes_the_whole_file(runs):
    times, x = read_waves(runs["files"]["forward"], STOP)
    assert times[-1] == pytest.approx(STOP) and x.shape == (len(times), STAGES)


@pytest.mark.parametrize("fault, message", [
    ("mid_line", "line .* is not 9 finite numbers"),
    ("whole_lines", "cut short"),
    ("garbled", "line 101 is not 9 finite numbers"),
    ("header", "not the header"),
    ("empty", "not the header"),
    ("missing", "ngspice wrote no waves"),
])
def test_reader_refuses_a_broken_file(runs, tmp_path, fault, message):
    lines = runs["files"]["forward"].read_text().splitlines(keepends=True)
    half = len(lines) // 2
    broken = {
        "mid_line": "".join(lines[:half]) + lines[half][:30],
        "whole_lines": "".join(lines[:half]),
        "garbled": "".join(lines[:100] + [lines[100].replace("e-", "e#", 1)] + lines[101:]),
        "header": "".join(lines[1:]),
        "empty": "",
    }
    path = tmp_path / "waves.txt"
    if fault in broken:
        path.write_text(broken[fault])
    with pytest.raises(SimulationError, match=message):
        read_waves(path, STOP)
