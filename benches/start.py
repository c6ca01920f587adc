import sys
from pathlib import Path

import numpy

from ring import (PHASES, RUNNING_V, BenchError, corner_run, finite, forward_at, operating_point, order, phase_names,
                  rising_edge, sine_fit, table, window_code)

STARTS = 8
START_END = 1.5e-9
RECOVERY_END = 6.1e-9
REST_V = 1e-3                # a run from rest starts its outputs this close to the operating point
DRAWN_V = 10e-6              # least departure from rest that shows a thermal draw before en rises
SAME_V = 1e-6                # two starts closer than this before en rises drew the same state
EDGE_GUARD = 10e-12          # the drawn state is read this long before the middle of the en edge

COLUMNS = ["en", "vtune", "band0", "band1", "band2", *phase_names()]


# FILES

def rest_state(path):
    """The tank nodes at the operating point, from the one line of values that the deck writes after op."""
    rest = numpy.array(operating_point(path, phase_names(), "the operating point of ph0 to ph15"))
    if not numpy.isfinite(rest).all():
        raise BenchError(f"{path.name} holds values that are not finite")
    return rest


# STARTS

def from_rest(columns, rest, name):
    start = numpy.array([columns[phase][0] for phase in phase_names()])
    worst = int(numpy.argmax(numpy.abs(start - rest)))
    if abs(start[worst] - rest[worst]) > REST_V:
        raise BenchError(f"{name} does not start from rest: ph{worst} starts at {start[worst]:.4f} V, where the "
                         f"operating point has {rest[worst]:.4f} V")


def drawn_state(columns, rest, name):
    """The tank nodes just before en rises, less the rest state. A start without its thermal draw proves nothing."""
    time = columns["time"]
    edge = rising_edge(time, columns["en"])
    before = numpy.nonzero(time < edge - EDGE_GUARD)[0]
    if not before.size:
        raise BenchError(f"{name} has no time point before en rises")
    state = numpy.array([columns[phase][before[-1]] for phase in phase_names()]) - rest
    if numpy.abs(state).max() < DRAWN_V:
        raise BenchError(f"{name} holds its tank nodes within {DRAWN_V * 1e6:g} uV of rest before en rises, "
                         "so it took no thermal draw")
    return state


def starts(folder, rest, corner_name):
    figures, states = [], []
    for index in range(1, STARTS + 1):
        name = f"start{index}.txt"
        columns = table(folder / name, COLUMNS, START_END)
        from_rest(columns, rest, name)
        window_code(columns, columns["time"] >= START_END / 2, corner_name)
        state = drawn_state(columns, rest, name)
        for other, earlier in enumerate(states, 1):
            if numpy.abs(state - earlier).max() < SAME_V:
                raise BenchError(f"{name} drew the same thermal state as start{other}.txt, so the starts are not independent")
        states.append(state)
        figures.append(("forward", forward_at(columns, START_END)))
    return figures


# RECOVERY

def falling_edge(time, wave, after):
    high = wave.max()
    below = numpy.nonzero((time > after) & (wave < high / 2))[0]
    if not below.size:
        raise BenchError("en has no falling edge")
    return time[below[0]]


def recovery(path, rest, corner_name):
    """1 where the recovery run ends forward. It must have been backward before en fell, or it proves nothing."""
    columns = table(path, COLUMNS, RECOVERY_END)
    from_rest(columns, rest, path.name)
    window_code(columns, columns["time"] >= RECOVERY_END - START_END, corner_name)
    time, en = columns["time"], columns["en"]
    switched_off = falling_edge(time, en, rising_edge(time, en))
    waves = [columns[name] for name in phase_names()]
    _, amplitude, phase = sine_fit(time, waves, switched_off)
    backward = order(phase, [0, *range(PHASES - 1, 0, -1)])[0] and amplitude.min() >= RUNNING_V
    if not backward:
        raise BenchError("the recovery run was not in the backward mode before en fell, so it shows no recovery")
    return forward_at(columns, RECOVERY_END)


def analyse(folder, corner_name, seed):
    if seed:
        raise BenchError(f"the start bench runs at the corners only, but signoff ran sample {seed}")
    folder = Path(folder)
    rest = rest_state(folder / "start_op.txt")
    figures = starts(folder, rest, corner_name)
    figures.append(("forward", recovery(folder / "start_recovery.txt", rest, corner_name)))
    return finite(figures)


def main(argv=None):
    return corner_run("start", analyse, argv)


if __name__ == "__main__":
    sys.exit(main())
