"""The second mode of the ring at ff and what sets it, for doc/lcvco16.md (The second mode at ff).

    .venv/bin/python doc/studies/slow_mode.py ring RUN_FOLDER OUT_FOLDER STOP_NS [options]
    .venv/bin/python doc/studies/slow_mode.py read OUT_FOLDER [--from NS --to NS]
    .venv/bin/python doc/studies/slow_mode.py bank RUN_FOLDER OUT_FOLDER

`ring` reruns one corner run of the ring bench (`signoff sim signoff/lcvco16.toml ring --schematic --corner C
--samples 0`, its run.sp and cells.spice, copied out of build/signoff first, because each signoff sim empties it)
to STOP_NS and keeps every stage's tank nodes and bank plates. The options change a copy of the stage:

    --scale-off F, --scale-on F   the rhigh lengths of the bits that are off (on) at the run's code, times F
    --hold-off, --hold-on         those plates held at their DC level: each resistor moves behind 1 pF and an ideal
                                  holder (1 uH in series with 10 kOhm to the same bandb line) pins the plate's DC
                                  level, so that the carrier sees the plate loss as drawn
    --loss-off F                  the off plates' loss at the carrier times F, by an ideal resistor behind 1 pF
                                  beside each rhigh, with the DC path as drawn
    --varactor C                  both varactors replaced by linear capacitors of C farads to vtune
    --lag F                       the rppd lag resistors' length times F
    --ibias F                     the bias current times F
    --stage-line LINE             a line added to the stage's subcircuit (an ideal capacitor, say)
    --band N, --vtune V           another code or tuning voltage
    --step P                      the maximum step in ps (1 as the bench's corners)

`read` prints, from fits of ten periods every half nanosecond, the step error, the stage pattern of one cycle around
the ring and the plates' mean levels; then, from fits of two modes over 2 ns, the second mode's frequency, amplitude
and step every two nanoseconds, and its growth rate over the span given (a line through the log of its amplitude).

`bank` drives the bank and the varactors of one stage of the run (the run's corner and code, vtune 0.6 V) with ideal
sines about vdd at 19.86 GHz: 0.515 V a side, 2% more from 12 ns, and every bandb line 10 mV higher from 24 ns. It
prints the large-signal capacitance and conductance of each side and the plates' mean levels over ten periods.
"""
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
from scipy.optimize import minimize_scalar

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import ring  # noqa: E402
from valphi.kit import Kit  # noqa: E402
from valphi.tank import rhigh  # noqa: E402

NANOSECOND = 1e-9
STAGES = 8
BITS = 3
HOLD_L = "1u"
HOLD_R = "10k"
HOLD_C = "1p"


def plate_names():
    return [f"x1.x{i}.{side}{k}" for i in range(STAGES) for k in range(BITS) for side in ("ap", "an")]


def code_of(deck, corner, band):
    if band is not None:
        return band
    return int(re.search(rf"code_{corner}=(\d+)", deck).group(1))


def resistor_corner(deck):
    """The res corner that the run's first line names; typ where it names none."""
    found = re.search(r"^\* run at .*res (\w+)", deck, re.M)
    return found.group(1) if found else "typ"


def corner_of(deck):
    return re.search(r"^\* run at (\w+),", deck, re.M).group(1)


def edited_cells(cells, code, scale_off, scale_on, hold_off, hold_on, loss_off=1.0, varactor=None, res="typ", lag=1.0):
    """The stage's plate resistors changed for the bits that are off or on at this code."""
    lines = []
    for line in cells.splitlines():
        if lag != 1.0 and re.match(r"XR[PN] ", line):
            length = float(re.search(r" l=(\S+)", line).group(1))
            line = re.sub(r" l=\S+", f" l={length * lag:.6g}", line)
        if varactor is not None and re.match(r"XMV[PN] ", line):
            node = line.split()[2]
            lines.append(f"C{line.split()[0][1:]} {node} vtune {varactor:.6g}")
            continue
        match = re.match(r"(XRA[PN])(\d) (\S+) (\S+) (\S+) rhigh (.*) l=(\S+) (.*)$", line)
        if not match:
            lines.append(line)
            continue
        name, bit, plate, line_node, body, width, length, rest = match.groups()
        on = (code >> int(bit)) & 1
        scale, hold = (scale_on, hold_on) if on else (scale_off, hold_off)
        length = f"{float(length) * scale:.6g}"
        if loss_off != 1.0 and not on:
            drawn = rhigh(float(width.split("=")[1]), float(length), res)
            lines.append(f"R{name[1:]}{bit}_loss {plate} {plate}_loss {drawn / (loss_off - 1):.6g}")
            lines.append(f"C{name[1:]}{bit}_loss {plate}_loss {line_node} {HOLD_C}")
        if hold:
            lines.append(f"{name}{bit} {plate}_r {line_node} {body} rhigh {width} l={length} {rest}")
            lines.append(f"C{name[1:]}{bit}_block {plate} {plate}_r {HOLD_C}")
            lines.append(f"L{name[1:]}{bit}_hold {plate} {plate}_h {HOLD_L}")
            lines.append(f"R{name[1:]}{bit}_hold {plate}_h {line_node} {HOLD_R}")
        else:
            lines.append(f"{name}{bit} {plate} {line_node} {body} rhigh {width} l={length} {rest}")
    return "\n".join(lines) + "\n"


def write_ring(args):
    run, out = args.run, args.out
    deck = (run / "run.sp").read_text()
    corner = corner_of(deck)
    code = code_of(deck, corner, args.band)
    head, rest = deck.split("\n.control\n", 1)
    tail = rest.split("\n.endc\n", 1)[1]
    if args.ibias != 1.0:
        head = re.sub(r"^(Ibias vdd ibias) (\S+)$", lambda m: f"{m.group(1)} {float(m.group(2)) * args.ibias:.6g}", head,
                      flags=re.M)
    if args.band_step:
        code_to, at = args.band_step.split("@")
        for bit in range(BITS):
            before, after = (code >> bit) & 1, (int(code_to) >> bit) & 1
            head = re.sub(rf"^Vband{bit} band{bit} 0 .*$",
                          f"Vband{bit} band{bit} 0 pwl(0 {{vdd*{before}}} {at}n {{vdd*{before}}} {float(at) + 0.01}n {{vdd*{after}}})",
                          head, flags=re.M)
    if args.band is not None:
        head = re.sub(r"^\.param code=.*$", f".param code={args.band}", head, flags=re.M)
    saved = ["en", *ring.phase_names(), *plate_names(), "x1.bandb0", "x1.bandb1", "x1.bandb2"]
    names = " ".join(f"v({name})" for name in saved)
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    if args.vtune is not None:
        control += [f"alterparam vtune_set={args.vtune}", "reset"]
    control += [f"save {names}", f"tran {args.step}p {args.stop_ns:g}n 0 {args.step}p", f"wrdata long.txt {names}"]
    out.mkdir(parents=True, exist_ok=True)
    cells = (run / "cells.spice").read_text()
    for line in args.stage_line or []:
        cells = cells.replace("\n.ends lcvco16_stage", f"\n{line}\n.ends lcvco16_stage", 1)
    cells = edited_cells(cells, code, args.scale_off, args.scale_on, args.hold_off,
                         args.hold_on, args.loss_off, args.varactor, resistor_corner(deck), args.lag)
    (out / "cells.spice").write_text(cells)
    (out / "long.sp").write_text(head + "\n.control\n" + "\n".join(control) + "\n.endc\n" + tail)
    (out / "setting.txt").write_text(f"corner = {corner}\ncode = {code}\nstop_ns = {args.stop_ns}\n"
                                     f"scale_off = {args.scale_off}\nscale_on = {args.scale_on}\n"
                                     f"hold_off = {int(args.hold_off)}\nhold_on = {int(args.hold_on)}\n"
                                     f"loss_off = {args.loss_off}\nvaractor = {args.varactor}\n"
                                     f"lag = {args.lag}\nibias = {args.ibias}\n"
                                     f"stage_lines = {' | '.join(args.stage_line or []) or None}\n"
                                     f"band_step = {args.band_step}\n"
                                     f"vtune = {args.vtune}\nstep_ps = {args.step}\n")
    Kit("ihp-sg13g2").write_spiceinit(out)
    result = subprocess.run(["ngspice", "-b", "long.sp"], cwd=out, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (out / "long.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (out / "long.txt").exists():
        sys.exit(f"ngspice failed on {out / 'long.sp'}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def setting(out):
    values = {}
    for line in (out / "setting.txt").read_text().splitlines():
        key, value = line.split(" = ")
        values[key] = value
    return values


def pattern(values):
    """The component of one cycle around the ring of eight stage values (each value less their mean)."""
    values = numpy.asarray(values, float)
    values = values - values.mean()
    return complex(numpy.sum(values * numpy.exp(-2j * math.pi * numpy.arange(STAGES) / STAGES)) * 2 / STAGES)


def window(columns, end):
    """The ten-period fit ending at end: frequency, step error, stage phase deviations, stage amplitudes and the
    mean of every plate over the same periods."""
    time = columns["time"]
    waves = [columns[name] for name in ring.phase_names()]
    frequency, amplitude, phase = ring.sine_fit(time, waves, end)
    forward, margin, error = ring.order(phase)
    lags = (phase[0] - phase) % 360.0
    deviation = (lags - numpy.arange(16) * ring.STEP_DEG + 180.0) % 360.0 - 180.0
    stage_phase = numpy.array([(deviation[i] + deviation[i + STAGES]) / 2 for i in range(STAGES)])
    stage_amplitude = numpy.array([(amplitude[i] + amplitude[i + STAGES]) / 2 for i in range(STAGES)])
    pick = (time >= end - ring.PERIODS / frequency) & (time <= end)
    plates = {}
    for k in range(BITS):
        plates[k] = numpy.array([ring.time_mean(time[pick], (columns[f"x1.x{i}.ap{k}"][pick] + columns[f"x1.x{i}.an{k}"][pick]) / 2)
                                 for i in range(STAGES)])
    return frequency, forward, margin, error, stage_phase, stage_amplitude, plates


TWO_TONE_NS = 2.0            # length of each two-mode fit
SEARCH_GHZ = (0.6, 1.8, 0.05)  # offsets of the second mode from the first that the fit tries


def two_modes(time, block, end, first):
    """Least squares of two ring modes and their products over TWO_TONE_NS before end: the angular frequency of the
    mode above the first, and the amplitude and phase (degrees) of each output in the first mode and in that one.

    The basis holds the second mode and its product with the first mode's second harmonic (2 f1 - f2) alike, so
    the search may land on either; the mode above f1 is the one read."""
    pick = (time >= end - TWO_TONE_NS * NANOSECOND) & (time <= end)
    t, data = time[pick] - end, block[pick]

    def fit(second):
        columns = [numpy.ones_like(t)]
        for omega in (first, 2 * first, second, 2 * first - second, 3 * first):
            columns += [numpy.cos(omega * t), numpy.sin(omega * t)]
        basis = numpy.column_stack(columns)
        values = numpy.linalg.lstsq(basis, data, rcond=None)[0]
        return values, float(((basis @ values - data) ** 2).sum())

    trials = [first + sign * 2 * math.pi * offset * 1e9 for sign in (1, -1) for offset in numpy.arange(*SEARCH_GHZ)]
    guess = min(trials, key=lambda omega: fit(omega)[1])
    width = 2 * math.pi * SEARCH_GHZ[2] * 1e9
    second = minimize_scalar(lambda omega: fit(omega)[1], bounds=(guess - width, guess + width), method="bounded").x
    values, _ = fit(second)

    def mode(row):
        return numpy.hypot(values[row], values[row + 1]), numpy.degrees(numpy.arctan2(-values[row + 1], values[row]))

    if second > first:
        return second, mode(1), mode(5)
    return 2 * first - second, mode(1), mode(7)


def second_mode(columns, stop_ns, start_ns, end_ns):
    """Prints the second mode every two nanoseconds and returns its growth rate over the span, per ns."""
    time = columns["time"]
    block = numpy.column_stack([columns[name] for name in ring.phase_names()])
    print(f"{'end ns':>6} {'f1 GHz':>8} {'f2 GHz':>8} {'A1 V':>7} {'A2 mV':>7} {'step2 deg':>9}")
    rows = []
    for end in numpy.arange(4.0, stop_ns + 1e-9, 2.0):
        frequency = ring.sine_fit(time, [block[:, i] for i in range(16)], end * NANOSECOND)[0]
        second, (first_amplitude, _), (amplitude, phase) = two_modes(time, block, end * NANOSECOND, 2 * math.pi * frequency)
        lags = (phase[0] - phase) % 360.0
        step = math.degrees(cmath.phase(numpy.mean(numpy.exp(1j * numpy.radians(numpy.diff(lags))))))
        rows.append((end, amplitude.mean()))
        print(f"{end:6.1f} {frequency / 1e9:8.4f} {second / 2 / math.pi / 1e9:8.4f} {first_amplitude.mean():7.4f}"
              f" {amplitude.mean() * 1e3:7.2f} {step % 360:9.1f}")
    span = [row for row in rows if start_ns <= row[0] <= end_ns]
    if len(span) < 2:
        sys.exit(f"fewer than two fits between {start_ns} ns and {end_ns} ns")
    growth = numpy.polyfit([row[0] for row in span], numpy.log([row[1] for row in span]), 1)[0]
    print(f"growth of the second mode from {start_ns:g} ns to {end_ns:g} ns: {growth:.4f} /ns")
    return growth


PLATE_SETTLED_V = 1e-3       # a plate counts as settled within this of its level over the run's last ten periods


def plate_settling(columns, values):
    """The time after a band step until every plate's mean over ten periods stays within PLATE_SETTLED_V of its end."""
    time = columns["time"]
    at = float(values["band_step"].split("@")[1]) * NANOSECOND
    stop = float(values["stop_ns"]) * NANOSECOND
    period = 1 / ring.sine_fit(time, [columns[name] for name in ring.phase_names()], stop)[0]
    span = ring.PERIODS * period
    grid = numpy.arange(at, stop - span, period)
    latest, worst_name = at, None
    for name in plate_names():
        wave = columns[name]
        # running integral, so that each period's mean is a difference of two samples
        area = numpy.concatenate([[0.0], numpy.cumsum((wave[1:] + wave[:-1]) / 2 * numpy.diff(time))])
        means = (numpy.interp(grid + span, time, area) - numpy.interp(grid, time, area)) / span
        final = means[-1]
        outside = numpy.nonzero(numpy.abs(means - final) > PLATE_SETTLED_V)[0]
        if len(outside) and grid[outside[-1]] + span > latest:
            latest, worst_name = grid[outside[-1]] + span, name
    print(f"plates settled within {PLATE_SETTLED_V * 1e3:g} mV of their end levels {(latest - at) * 1e9:.2f} ns after the"
          f" band step (last: {worst_name})")
    return (latest - at) * 1e9


def read(args):
    values = setting(args.out)
    stop = float(values["stop_ns"]) * NANOSECOND
    names = ["en", *ring.phase_names(), *plate_names()]
    columns = ring.table(args.out / "long.txt", names, stop)
    code = int(values["code"])
    print(" ".join(f"{key} {value}" for key, value in values.items()))
    print(f"{'end ns':>6} {'f GHz':>8} {'step err':>8} {'min step':>8} {'phase m1':>8} {'angle':>7} {'ampl m1':>8}"
          f" {'A mean':>7}" + "".join(f" {'plate' + str(k) + ' mean':>11} {'m1 mV':>6}" for k in range(BITS)))
    rows = []
    for end in numpy.arange(2.0, float(values["stop_ns"]) + 1e-9, 0.5):
        frequency, forward, margin, error, phase, amplitude, plates = window(columns, end * NANOSECOND)
        phase_m1, amplitude_m1 = pattern(phase), pattern(amplitude)
        rows.append((end, phase_m1, amplitude_m1, {k: pattern(plates[k]) for k in plates}))
        text = (f"{end:6.1f} {frequency / 1e9:8.4f} {error:8.3f} {margin:8.3f} {abs(phase_m1):8.3f}"
                f" {math.degrees(cmath.phase(phase_m1)):7.1f} {abs(amplitude_m1) * 1e3:7.2f}m {amplitude.mean():7.4f}")
        text += "".join(f" {plates[k].mean():11.5f} {abs(pattern(plates[k])) * 1e3:6.2f}" for k in range(BITS))
        print(text + ("" if forward else "  not forward"))
    if values.get("band_step", "None") != "None":
        plate_settling(columns, values)
    span = [row for row in rows if args.start <= row[0] <= args.end]
    if len(span) < 3:
        sys.exit(f"fewer than three windows between {args.start} ns and {args.end} ns")
    times = numpy.array([row[0] for row in span])
    sizes = numpy.array([abs(row[1]) for row in span])
    angles = numpy.unwrap(numpy.array([cmath.phase(row[1]) for row in span]))
    growth = numpy.polyfit(times, numpy.log(sizes), 1)[0]
    turning = numpy.polyfit(times, angles, 1)[0]
    print(f"growth of the phase pattern from {args.start:g} ns to {args.end:g} ns: {growth:.4f} /ns"
          f" (time constant {1 / growth:.3g} ns)")
    print(f"turning of the pattern: {turning:.4f} rad/ns, a period of {2 * math.pi / abs(turning):.3g} ns")
    second_mode(columns, float(values["stop_ns"]), args.start, args.end)


BANK_FREQUENCY = 19.86e9
PLATE_V = 1.1107             # vplate in the ring's operating point (doc/lcvco16.md, Figures)
BANK_WINDOWS_NS = [4.0, 8.0, 11.9, 12.3, 13.0, 16.0, 23.9, 26.0, 30.0, 35.9]


def bank(args):
    """The bank and varactors of one stage between ideal sines: capacitance, conductance and plate levels."""
    deck = (args.run / "run.sp").read_text()
    corner = corner_of(deck)
    code = code_of(deck, corner, None)
    cells = (args.run / "cells.spice").read_text()
    libraries = "\n".join(line for line in deck.splitlines() if line.startswith((".lib", ".temp")))
    parts = "\n".join(line for line in cells.splitlines() if re.match(r"X(CB|MB|RA|MV)", line))
    level = PLATE_V
    sources = []
    for bit in range(BITS):
        on = (code >> bit) & 1
        sources.append(f"Vb{bit} band{bit} 0 {{vdd*{on}}}")
        rest = 0.0 if on else level
        sources.append(f"Vbb{bit} bandb{bit} 0 pwl(0 {rest} 24n {rest} 24.01n {rest + 0.01})")
    text = "\n".join([
        f"* bank and varactors of one stage at {corner}, code {code}, between ideal sines",
        libraries, ".param vdd=1.2", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vtune vtune 0 0.6", *sources,
        "Bamp amp 0 V=0.515*(1-exp(-time/0.3n)) + 0.0103*(time>12n ? 1-exp(-(time-12n)/20p) : 0)",
        f"Bp outp 0 V=vdd+v(amp)*sin(2*pi*{BANK_FREQUENCY}*time)",
        f"Bn outn 0 V=vdd-v(amp)*sin(2*pi*{BANK_FREQUENCY}*time)",
        parts, ".control", "set num_threads=1", "set wr_singlescale",
        "tran 0.5p 36n 0 0.5p",
        "wrdata bank.txt v(amp) i(bp) " + " ".join(f"v({side}{k})" for k in range(BITS) for side in ("ap", "an")),
        ".endc", ".end"]) + "\n"
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "bank.sp").write_text(text)
    Kit("ihp-sg13g2").write_spiceinit(args.out)
    result = subprocess.run(["ngspice", "-b", "bank.sp"], cwd=args.out, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    if result.returncode != 0 or not (args.out / "bank.txt").exists():
        sys.exit(f"ngspice failed on {args.out / 'bank.sp'}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = numpy.loadtxt(args.out / "bank.txt")
    time, amplitude, current, plates = data[:, 0], data[:, 1], data[:, 2], data[:, 3:]
    omega = 2 * math.pi * BANK_FREQUENCY
    print(f"{'end ns':>6} {'A V':>7} {'C fF':>8} {'G uS':>7}" + "".join(f" {name + str(k):>8}" for k in range(BITS)
                                                                   for name in ("ap", "an")))
    for end in BANK_WINDOWS_NS:
        pick = (time > end * NANOSECOND - 10 / BANK_FREQUENCY) & (time <= end * NANOSECOND)
        t = time[pick]
        basis = numpy.column_stack([numpy.ones_like(t), numpy.cos(omega * t), numpy.sin(omega * t)])
        values = numpy.linalg.lstsq(basis, -current[pick], rcond=None)[0]
        size = amplitude[pick].mean()
        means = [ring.time_mean(t, plates[pick, column]) for column in range(2 * BITS)]
        print(f"{end:6.1f} {size:7.4f} {values[1] / (size * omega) * 1e15:8.3f} {values[2] / size * 1e6:7.2f}"
              + "".join(f" {value:8.5f}" for value in means))


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("ring")
    run.add_argument("run", type=Path)
    run.add_argument("out", type=Path)
    run.add_argument("stop_ns", type=float)
    run.add_argument("--scale-off", type=float, default=1.0)
    run.add_argument("--scale-on", type=float, default=1.0)
    run.add_argument("--hold-off", action="store_true")
    run.add_argument("--hold-on", action="store_true")
    run.add_argument("--loss-off", type=float, default=1.0)
    run.add_argument("--varactor", type=float)
    run.add_argument("--lag", type=float, default=1.0)
    run.add_argument("--ibias", type=float, default=1.0)
    run.add_argument("--stage-line", action="append", help="a line added to the stage's subcircuit")
    run.add_argument("--band", type=int)
    run.add_argument("--band-step", help="CODE@NS: the band code steps to CODE at NS nanoseconds")
    run.add_argument("--vtune", type=float)
    run.add_argument("--step", type=float, default=1.0)
    for command in (run,):
        command.add_argument("--from", dest="start", type=float, default=4.0)
        command.add_argument("--to", dest="end", type=float, default=20.0)
    driven = commands.add_parser("bank")
    driven.add_argument("run", type=Path)
    driven.add_argument("out", type=Path)
    reading = commands.add_parser("read")
    reading.add_argument("out", type=Path)
    reading.add_argument("--from", dest="start", type=float, default=4.0)
    reading.add_argument("--to", dest="end", type=float, default=20.0)
    args = parser.parse_args()
    if args.command == "bank":
        bank(args)
        return
    if args.command == "ring":
        write_ring(args)
    read(args)


if __name__ == "__main__":
    main()
