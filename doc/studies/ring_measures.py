"""The ring bench's measures against a second reading, for the comparisons of doc/lcvco16.md.

    .venv/bin/python doc/studies/ring_measures.py build/signoff/ring_tt/spec/ring/tt

The argument is one corner run of `signoff sim signoff/lcvco16.toml ring --schematic --corner tt --samples 0
--out build/signoff/ring_tt`. The study runs the same deck again to 3 ns at 0.05 ps steps and compares the sine fit's
lags with lags from zero crossings, on that run and on the bench's own main window. It then prints what a hand
reading of the main window needs: the envelope of the slowest output around its 90% point with its extrema, and the
peaks of the smallest tank's difference over the window's last four periods.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import ring  # noqa: E402
from valphi.kit import Kit  # noqa: E402

FINE_END = 3e-9
FINE_STEP = "0.05p"


def fine_run(run, folder):
    deck = (run / "run.sp").read_text()
    head, rest = deck.split("\n.control\n", 1)
    tail = rest.split("\n.endc\n", 1)[1]
    names = " ".join(f"v({name})" for name in ["en", *ring.phase_names()])
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
               f"tran {FINE_STEP} {FINE_END * 1e9:g}n 0 {FINE_STEP}", f"wrdata fine.txt {names}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((run / "cells.spice").read_text())
    (folder / "fine.sp").write_text(head + "\n.control\n" + "\n".join(control) + "\n.endc\n" + tail)
    Kit("ihp-sg13g2").write_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "fine.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {folder / 'fine.sp'}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return ring.table(folder / "fine.txt", ["en", *ring.phase_names()], FINE_END)


def crossing_lags(time, waves, frequency, end):
    """Lag of each wave behind the first, from upward crossings of its own mean over the last ten periods."""
    pick = (time >= end - ring.PERIODS / frequency) & (time <= end)

    def crossings(wave):
        t, x = time[pick], wave[pick] - wave[pick].mean()
        index = numpy.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
        return t[index] - x[index] * (t[index + 1] - t[index]) / (x[index + 1] - x[index])

    first = crossings(waves[0])
    lags = []
    for wave in waves:
        delays = [(edge - first[first <= edge][-1]) * frequency * 360 for edge in crossings(wave) if (first <= edge).any()]
        lags.append(numpy.mean(delays) % 360)
    return numpy.array(lags)


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def step_error(lags):
    steps = numpy.diff(numpy.append(lags, 360.0))
    return float(numpy.abs(steps - ring.STEP_DEG).max())


def extrema(time, wave, start, end):
    pick = (time >= start) & (time <= end)
    t, x = time[pick], wave[pick]
    inner = numpy.arange(1, len(x) - 1)
    top = inner[(x[inner] >= x[inner - 1]) & (x[inner] > x[inner + 1])]
    bottom = inner[(x[inner] <= x[inner - 1]) & (x[inner] < x[inner + 1])]
    return [(t[i], x[i]) for i in top], [(t[i], x[i]) for i in bottom]


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/ring_tt/spec/ring/tt"
    names = ring.phase_names()

    # SINE FIT AGAINST CROSSINGS
    fine = fine_run(run, ROOT / "build/studies/ring_measures")
    main_run = ring.table(run / "ring_main.txt", ["en", *names], ring.WINDOW_END)
    results = {}
    for label, columns in (("0.05 ps", fine), ("bench", main_run)):
        time, waves = columns["time"], [columns[name] for name in names]
        frequency, _, phase = ring.sine_fit(time, waves, FINE_END)
        fit = (phase[0] - phase) % 360
        results[label] = (fit, crossing_lags(time, waves, frequency, FINE_END))
        print(f"{label}: {frequency / 1e9:.4f} GHz, step error {step_error(fit):.3f} deg by the fit, "
              f"{step_error(results[label][1]):.3f} deg by crossings")
    fit, cross = results["0.05 ps"]
    print(f"largest fit - crossing, 0.05 ps: {numpy.abs(wrapped(fit - cross)).max():.3f} deg")
    print(f"largest fit at the bench's step - fit at 0.05 ps: {numpy.abs(wrapped(results['bench'][0] - fit)).max():.3f} deg")
    print(f"largest crossing at the bench's step - crossing at 0.05 ps: "
          f"{numpy.abs(wrapped(results['bench'][1] - cross)).max():.3f} deg")

    # HAND READING
    time, waves = main_run["time"], [main_run[name] for name in names]
    frequency, amplitude, _ = ring.sine_fit(time, waves, ring.WINDOW_END)
    period = 1 / frequency
    centres, shapes = ring.envelopes(time, waves, period, ring.WINDOW_END)
    en_time = ring.rising_edge(time, main_run["en"])
    last = centres >= ring.WINDOW_END - ring.NANOSECOND
    reached = []
    for envelope in shapes:
        below = numpy.nonzero(envelope < 0.9 * envelope[last].mean())[0]
        reached.append(centres[below[-1] + 1] if below.size else centres[0])
    slowest = int(numpy.argmax(reached))
    print(f"slowest output ph{slowest}: 90% at {(reached[slowest] - en_time) * 1e9:.3f} ns after en by the script")
    tops, bottoms = extrema(time, waves[slowest], ring.WINDOW_END - ring.NANOSECOND, ring.WINDOW_END)
    print(f"  over 5 ns to 6 ns: maxima {min(v for _, v in tops):.4f} to {max(v for _, v in tops):.4f} V, "
          f"minima {min(v for _, v in bottoms):.4f} to {max(v for _, v in bottoms):.4f} V")
    tops, bottoms = extrema(time, waves[slowest], en_time, reached[slowest] + 3 * period)
    for t, value in sorted(tops + bottoms):
        if t >= reached[slowest] - 3 * period:
            print(f"  {'max' if (t, value) in tops else 'min'} at {t * 1e12:.0f} ps: {value:.4f} V")

    swings = ring.tank_swings(main_run, frequency, (time >= ring.WINDOW_END - ring.PERIODS * period) & (time <= ring.WINDOW_END))
    smallest = int(numpy.argmin(swings))
    difference = waves[smallest] - waves[smallest + ring.PHASES // 2]
    tops, bottoms = extrema(time, difference, ring.WINDOW_END - 4 * period, ring.WINDOW_END)
    print(f"smallest tank ph{smallest} - ph{smallest + 8}: fit {min(swings):.4f} V; last four periods' peaks "
          f"{min(v for _, v in tops):.4f} to {max(v for _, v in tops):.4f} V and "
          f"{min(v for _, v in bottoms):.4f} to {max(v for _, v in bottoms):.4f} V")


if __name__ == "__main__":
    main()
