"""Long runs of the ring bench's deck, for the phase settling of doc/lcvco16.md.

    .venv/bin/python doc/studies/ring_long.py RUN_FOLDER OUT_FOLDER STOP_NS [--gear] [--vtune V]

RUN_FOLDER is one corner run of `signoff sim signoff/lcvco16.toml ring --schematic --corner C --samples 0`
(its run.sp and cells.spice). The study keeps that deck's netlist and parameters, runs one transient to STOP_NS at
0.5 ps maximum step, and prints every two nanoseconds the step error, the
smallest step and the spread of the tank swings, each from the bench's own sine fit over ten periods.
"""
import argparse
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

NANOSECOND = 1e-9


def write_deck(run, folder, stop_ns, gear, vtune):
    deck = (run / "run.sp").read_text()
    head, rest = deck.split("\n.control\n", 1)
    tail = rest.split("\n.endc\n", 1)[1]
    names = " ".join(f"v({name})" for name in ["en", *ring.phase_names()])
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=9", "option interp"]
    if vtune is not None:
        control.append(f"alterparam vtune_set={vtune}")
    control.append("reset")
    if gear:
        # After the reset, which reads the deck's options again.
        control.append("option method=gear")
    control += [f"tran 1p {stop_ns:g}n 0 0.5p", f"wrdata long.txt {names}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((run / "cells.spice").read_text())
    (folder / "long.sp").write_text(head + "\n.control\n" + "\n".join(control) + "\n.endc\n" + tail)
    Kit("ihp-sg13g2").write_spiceinit(folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("stop_ns", type=float)
    parser.add_argument("--gear", action="store_true")
    parser.add_argument("--vtune", type=float)
    args = parser.parse_args()
    write_deck(args.run, args.out, args.stop_ns, args.gear, args.vtune)
    result = subprocess.run(["ngspice", "-b", "long.sp"], cwd=args.out, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {args.out / 'long.sp'}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    columns = ring.table(args.out / "long.txt", ["en", *ring.phase_names()], args.stop_ns * NANOSECOND)
    time, waves = columns["time"], [columns[name] for name in ring.phase_names()]
    print(f"{'end ns':>7} {'f GHz':>8} {'step err':>9} {'min step':>9} {'swing min':>10} {'swing max':>10}")
    for end in numpy.arange(2.0, args.stop_ns + 1e-9, 2.0):
        frequency, amplitude, phase = ring.sine_fit(time, waves, end * NANOSECOND)
        forward, margin, error = ring.order(phase)
        swing = amplitude[:8] + amplitude[8:]
        print(f"{end:7.1f} {frequency / 1e9:8.4f} {error:9.3f} {margin:9.3f} {swing.min():10.4f} {swing.max():10.4f}"
              f"{'' if forward else '  not forward'}")


if __name__ == "__main__":
    main()
