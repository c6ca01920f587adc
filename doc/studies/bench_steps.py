"""Accuracy and run time of the ring, start and stress benches against their time step, for doc/lcvco16.md (Run time).

    .venv/bin/python doc/studies/bench_steps.py accuracy SIGNOFF OUT [--jobs N]
    .venv/bin/python doc/studies/bench_steps.py timing SIGNOFF OUT --core C

SIGNOFF is a build/signoff folder that holds the runs of
    signoff sim signoff/lcvco16.toml ring --schematic --samples 4
    signoff sim signoff/lcvco16.toml start --schematic --samples 0
    signoff sim signoff/lcvco16.toml stress --schematic --samples 0
The study keeps each run's deck (run.sp, with signoff's models and parameters) and cells, sets the deck's own step
variables to each step of the table below, runs ngspice in a folder of its own under OUT on one thread, and runs the
bench's post script on the result. 'accuracy' runs every step and prints each figure beside its reference with the
tolerance stated here. 'timing' runs the benches' own steps one at a time on core C and prints ngspice's time.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from valphi.kit import Kit  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402

# STEPS
# Each run's references come first: the phases of the ring are held to 0.05 ps, everything else to the step that
# the benches used before the split (0.5 ps at a corner, 1 ps elsewhere). The bench's own step comes last, and the
# steps between were tried and not taken.
STEPS = {
    "ring": ["0.05p", "0.5p", "1p"],
    "ring sample": ["0.05p", "1p", "2.5p"],
    "start": ["1p", "2.5p"],
    "stress": ["1p", "2p", "1.5p"],
}
PHASE_REFERENCE = {"ring": "0.05p", "ring sample": "0.05p"}
TODAY = {"ring": "0.5p", "ring sample": "1p", "start": "1p", "stress": "1p"}

# TOLERANCES
# Stated before the runs. A phase figure may move by 5% of its row's limit, the rest as listed.
PHASE_FIGURES = {"step_err_deg", "order_margin_deg", "f_ghz"}
TOLERANCE = {
    "step_err_deg": ("deg", 0.1),
    "order_margin_deg": ("deg", 0.1),
    "f_ghz": ("%", 0.1),
    "swing_min_vpk": ("%", 0.5),
    "idd_ma": ("%", 0.5),
    "t90_ns": ("%", 5.0),
    "vgs_max_v": ("V", 0.01),
    "vds_max_v": ("V", 0.01),
    "forward": ("equal", 0),
}
SAMPLE_TOLERANCE = {"step_err_deg": ("deg", 0.2), "order_margin_deg": ("deg", 0.2)}
SAMPLE_ROWS = {"step_err_deg", "forward", "t90_ns"}   # the figures that a sample's rows judge


def kind(bench, run):
    return "ring sample" if bench == "ring" and "_sample_" in run else bench


def runs(signoff):
    """(bench, run folder) for every run that the study uses."""
    found = []
    for bench in ("ring", "start", "stress"):
        folder = signoff / f"lcvco16.sim.{bench}" / "spec" / bench
        if not folder.is_dir():
            sys.exit(f"bench_steps: {folder} is missing; run signoff sim for the {bench} bench first")
        found += [(bench, run) for run in sorted(folder.iterdir()) if (run / "run.sp").is_file()]
    return found


def deck(text, bench, step):
    """The run's deck with its step variables set to step."""
    names = {"ring": ["corner_step", "sample_step"], "start": ["step"], "stress": ["step"]}[bench]
    for name in names:
        text, count = re.subn(rf"(?m)^set {name} = \S+$", f"set {name} = {step}", text)
        if count != 1:
            sys.exit(f"bench_steps: the {bench} deck has {count} lines 'set {name} = ...'")
    return text


def simulate(job):
    """Runs one step of one run, or takes the finished run from an earlier call, and reads its figures."""
    bench, run, step, out, core = job
    folder = out / bench / run.name / step
    finished = folder / "finished"
    if finished.is_file():
        seconds = float(finished.read_text())
    else:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck((run / "run.sp").read_text(), bench, step))
        (folder / "cells.spice").write_text((run / "cells.spice").read_text())
        Kit("ihp-sg13g2").write_spiceinit(folder)
        command = ["ngspice", "-b", "run.sp"]
        if core is not None:
            command = ["taskset", "-c", str(core)] + command
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            return bench, run.name, step, seconds, f"ngspice failed, see {folder / 'run.log'}", {}
        finished.write_text(f"{seconds:.1f}\n")
    seed = run.name.split("_sample_")[1] if "_sample_" in run.name else ""
    post = [sys.executable, f"benches/{bench}.py", "--dir", str(folder), "--seed", seed]
    post += tuning(folder / "run.sp") if bench == "stress" else ["--corner", run.name.split("_")[0]]
    result = subprocess.run(post, cwd=ROOT, capture_output=True, text=True)
    raw = settling(folder) if bench == "ring" else {}
    if result.returncode != 0:
        return bench, run.name, step, seconds, result.stderr.strip().replace("\n", " "), raw
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return bench, run.name, step, seconds, figures, raw


def tuning(deck):
    """The options that give the stress post script the tuning range that signoff wrote into the run's deck."""
    found = dict(re.findall(r"(?m)^\.param (vtune_lo|vtune_hi)=(\S+)$", deck.read_text()))
    if set(found) != {"vtune_lo", "vtune_hi"}:
        sys.exit(f"bench_steps: {deck} does not set vtune_lo and vtune_hi")
    return ["--vtune-lo", found["vtune_lo"], "--vtune-hi", found["vtune_hi"]]


def settling(folder):
    """The ring window's fit and settling read without the post script's tests, which withhold figures at ff."""
    columns = ring.table(folder / "ring_main.txt", ["en", *ring.phase_names()], ring.WINDOW_END)
    time, waves = columns["time"], [columns[name] for name in ring.phase_names()]
    frequency, _, phase = ring.sine_fit(time, waves, ring.WINDOW_END)
    centres, shapes = ring.envelopes(time, waves, 1 / frequency, ring.WINDOW_END)
    last = centres >= ring.WINDOW_END - ring.NANOSECOND
    change = max(abs(numpy.polyfit(centres[last], shape[last], 1)[0]) * ring.NANOSECOND / shape[last].mean()
                 for shape in shapes)
    return {"f_ghz": frequency / 1e9, "step_err_deg": ring.order(phase)[2],
            "phase_moved_deg": ring.phase_settling(time, waves, ring.WINDOW_END), "envelope_moved_pct": 100 * change}


def moved(name, value, reference, sample):
    unit, limit = (SAMPLE_TOLERANCE if sample else {}).get(name, TOLERANCE[name])
    if unit == "%":
        change = 100 * abs(value - reference) / abs(reference)
    else:
        change = abs(value - reference)
    return change, change <= limit, f"{limit:g} {unit}" if unit != "equal" else "equal"


def accuracy(results, raws):
    """Every figure at every step against its reference, with the tolerance and where it was passed."""
    print(f"{'run':<14} {'figure':<18} {'step':>6} {'value':>10} {'reference':>10} {'at':>6} {'change':>8} {'tolerance':>10}")
    for (bench, run), by_step in results.items():
        sort = kind(bench, run)
        sample = sort == "ring sample"
        for step, figures in by_step.items():
            if isinstance(figures, str):
                print(f"{run:<14} {bench + ' fails':<18} {step:>6}  {figures}")
        for step in STEPS[sort]:
            figures = by_step[step]
            if isinstance(figures, str) or step in (PHASE_REFERENCE.get(sort), TODAY[sort]):
                continue
            for name, values in figures.items():
                if name not in TOLERANCE:
                    continue
                at = PHASE_REFERENCE.get(sort, TODAY[sort]) if name in PHASE_FIGURES else TODAY[sort]
                reference = by_step[at]
                if isinstance(reference, str) or name not in reference:
                    reference, at = {name: [raws[(bench, run)][at][name]]}, at + " raw"
                for index, value in enumerate(values):
                    change, inside, limit = moved(name, value, reference[name][index], sample)
                    note = "" if inside else "  PAST"
                    if sample and name not in SAMPLE_ROWS:
                        note += "  (no sample row)"
                    if step != STEPS[sort][-1]:
                        note += "  (tried)"
                    print(f"{run:<14} {name:<18} {step:>6} {value:10.5g} {reference[name][index]:10.5g} {at:>6} "
                          f"{change:8.3g} {limit:>10}{note}")
    print()
    print(f"{'run':<14} {'step':>6} {'f GHz':>9} {'step err':>9} {'phase moved':>12} {'envelope moved':>15}")
    for (bench, run), by_step in raws.items():
        for step, raw in by_step.items():
            print(f"{run:<14} {step:>6} {raw['f_ghz']:9.4f} {raw['step_err_deg']:9.3f} {raw['phase_moved_deg']:12.3f} "
                  f"{raw['envelope_moved_pct']:14.2f}%")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["accuracy", "timing"])
    parser.add_argument("signoff", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--core", type=int)
    args = parser.parse_args()
    jobs = []
    for bench, run in runs(args.signoff):
        steps = STEPS[kind(bench, run.name)]
        if args.mode == "accuracy":
            jobs += [(bench, run, step, args.out, None) for step in steps]
        else:
            jobs.append((bench, run, steps[-1], args.out / "timing", args.core))
    # The smallest steps go first, so that the pool ends together.
    jobs.sort(key=lambda job: float(job[2][:-1]))
    with ProcessPoolExecutor(1 if args.mode == "timing" else args.jobs) as pool:
        done = list(pool.map(simulate, jobs))
    results, raws = {}, {}
    for bench, run, step, seconds, figures, raw in done:
        print(f"{bench:<7} {run:<14} {step:>6} {seconds:8.1f} s  {figures if isinstance(figures, str) else 'ok'}")
        results.setdefault((bench, run), {})[step] = figures
        if raw:
            raws.setdefault((bench, run), {})[step] = raw
    if args.mode == "accuracy":
        print()
        accuracy(results, raws)


if __name__ == "__main__":
    main()
