import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy
from numpy.lib.stride_tricks import sliding_window_view
from scipy.optimize import minimize_scalar

PHASES = 16
STEP_DEG = 360.0 / PHASES
PERIODS = 10                 # periods of every sine fit
RUNNING_V = 0.05             # fitted single-ended amplitude below which an output counts as stopped
SETTLED = 0.02               # largest change of an envelope over the last nanosecond of the window
PHASE_SETTLED_DEG = 0.5      # largest change of a phase step over the last nanosecond of the window
NANOSECOND = 1e-9
SLACK = 1e-12                # a file may end this much before its run's stop time
MATCHED = 1e-9               # relative current spread of the matched pair at a corner
WINDOW_END = 6e-9


class BenchError(Exception):
    pass


class NotOscillating(BenchError):
    pass


# FILES

def canonical(name):
    name = name.lower()
    voltage = re.fullmatch(r"v\((.*)\)", name)
    current = re.fullmatch(r"i\((.*)\)", name)
    return voltage[1] if voltage else f"{current[1]}#branch" if current else name


def table(path, needed, end):
    """A wrdata file's columns by name, after checking that it is whole and reaches the run's stop time."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing from {path.parent}")
    if path.stat().st_size == 0:
        raise BenchError(f"{path.name} is empty")
    with open(path, "rb") as file:
        names = [canonical(word) for word in file.readline().decode(errors="replace").split()]
        file.seek(-1, os.SEEK_END)
        whole = file.read(1) == b"\n"
    if not names or names[0] != "time":
        raise BenchError(f"{path.name} has no header line starting with time")
    if not whole:
        raise BenchError(f"{path.name} is truncated: its last line is cut")
    try:
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} holds a line that does not parse ({str(error).splitlines()[0]})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns under {len(names)} names")
    if not numpy.isfinite(data).all():
        raise BenchError(f"{path.name} holds values that are not finite")
    columns = dict(zip(names, data.T))
    missing = [name for name in needed if name not in columns]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing[:5])}" + " and more" * (len(missing) > 5))
    time = columns["time"]
    if numpy.any(numpy.diff(time) <= 0):
        raise BenchError(f"{path.name} has a time column that does not rise")
    if time[-1] < end - SLACK:
        raise BenchError(f"{path.name} ends at {time[-1] * 1e9:.4g} ns, before {end * 1e9:.4g} ns: the run stopped early")
    return columns


def phase_names():
    return [f"ph{k}" for k in range(PHASES)]


# SINE FIT

def period_estimate(time, wave, start, end):
    pick = (time >= start) & (time <= end)
    t, x = time[pick], wave[pick] - wave[pick].mean()
    rising = numpy.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    if len(rising) < 3:
        raise NotOscillating(f"ph0 crosses its mean {len(rising)} times between {start * 1e9:.3g} ns and {end * 1e9:.3g} ns,"
                         " so the ring does not oscillate there")
    crossings = t[rising] - x[rising] * (t[rising + 1] - t[rising]) / (x[rising + 1] - x[rising])
    return (crossings[-1] - crossings[0]) / (len(crossings) - 1)


def sine_fit(time, waves, end, periods=PERIODS):
    """Least-squares sines of one frequency over the last periods before end: frequency, and each wave's amplitude
    and phase in degrees (wave = offset + amplitude cos(wt + phase))."""
    period = period_estimate(time, waves[0], end - NANOSECOND, end)
    for _ in range(2):
        pick = (time >= end - periods * period) & (time <= end)
        t = time[pick] - end
        block = numpy.column_stack([wave[pick] for wave in waves])

        def basis(omega):
            return numpy.column_stack([numpy.ones_like(t), numpy.cos(omega * t), numpy.sin(omega * t)])

        def residual(omega):
            fitted = numpy.linalg.lstsq(basis(omega), block, rcond=None)[0]
            return float(((basis(omega) @ fitted - block) ** 2).sum())

        guess = 2 * math.pi / period
        omega = minimize_scalar(residual, bounds=(0.98 * guess, 1.02 * guess), method="bounded",
                                options={"xatol": guess * 1e-10}).x
        period = 2 * math.pi / omega
    fitted = numpy.linalg.lstsq(basis(omega), block, rcond=None)[0]
    amplitude = numpy.hypot(fitted[1], fitted[2])
    phase = numpy.degrees(numpy.arctan2(-fitted[2], fitted[1]))
    return omega / (2 * math.pi), amplitude, phase


def order(phase, pins=None):
    """Lags behind the first pin, in the given pin order: forward (0 or 1), the smallest step and the largest
    deviation of a step from 22.5 degrees. The steps include the wrap from the last pin to the first plus 360."""
    pins = list(range(PHASES)) if pins is None else pins
    lags = (phase[pins[0]] - phase[pins]) % 360.0
    steps = numpy.diff(numpy.append(lags, lags[0] + 360.0))
    forward = int(bool(numpy.all(steps[:-1] > 0)))
    return forward, float(steps.min()), float(numpy.abs(steps - STEP_DEG).max())


def forward_at(columns, end):
    """1 where the ring runs in its forward mode over the last periods before end, 0 where it runs otherwise or not
    at all."""
    waves = [columns[name] for name in phase_names()]
    try:
        _, amplitude, phase = sine_fit(columns["time"], waves, end)
    except NotOscillating:
        return 0
    return int(order(phase)[0] and amplitude.min() >= RUNNING_V)


# ENVELOPE

def envelopes(time, waves, period, end):
    """Half the peak-to-peak of each wave over one period centred on each time of a uniform grid."""
    samples = 40
    grid = numpy.arange(time[0], end + 1e-18, period / samples)
    centres = grid[samples // 2: len(grid) - samples // 2]
    return centres, [numpy.ptp(sliding_window_view(numpy.interp(grid, time, wave), samples + 1), axis=1) / 2
                     for wave in waves]


def phase_settling(time, waves, end):
    """Largest change of any of the sixteen steps between the fits that end a nanosecond before end and at end."""
    steps = []
    for stop in (end - NANOSECOND, end):
        _, _, phase = sine_fit(time, waves, stop)
        lags = (phase[0] - phase) % 360.0
        steps.append(numpy.diff(numpy.append(lags, 360.0)))
    return float(numpy.abs(steps[1] - steps[0]).max())


def start_time(time, waves, period, en_time, end):
    """t90 from the en edge, after checking that every envelope has settled over the last nanosecond."""
    centres, shapes = envelopes(time, waves, period, end)
    last = centres >= end - NANOSECOND
    worst = 0.0
    for index, envelope in enumerate(shapes):
        final = envelope[last].mean()
        if final <= 0:
            raise BenchError(f"ph{index} has no amplitude over the last nanosecond of the window")
        change = abs(numpy.polyfit(centres[last], envelope[last], 1)[0]) * NANOSECOND / final
        if change > SETTLED:
            raise BenchError(f"ph{index}'s amplitude moves {100 * change:.2f}% over the last nanosecond of the window, "
                             f"more than {100 * SETTLED:g}%, so the ring has not settled and t90_ns is not given")
        below = numpy.nonzero((centres >= en_time) & (envelope < 0.9 * final))[0]
        reached = centres[below[-1] + 1] if below.size else en_time
        worst = max(worst, reached - en_time)
    return worst


def rising_edge(time, wave):
    high = wave.max()
    above = numpy.nonzero(wave >= high / 2)[0]
    if high <= 0 or not above.size or above[0] == 0:
        raise BenchError("en has no rising edge")
    index = above[0]
    return time[index - 1] + (high / 2 - wave[index - 1]) * (time[index] - time[index - 1]) / (wave[index] - wave[index - 1])


# RUN

def band_code(columns, pick, vdd):
    code = 0
    for bit in range(3):
        level = columns[f"band{bit}"][pick].mean()
        code |= int(level > vdd / 2) << bit
    return code


def design_point():
    path = Path(os.environ.get("DESIGN", "design/lcvco16.toml"))
    try:
        return path, tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"the design point {path} cannot be read: {error}") from None


def prediction(corner, band, vtune, design):
    try:
        from valphi.predict import predict
    except ImportError as error:
        raise BenchError(f"valphi.predict cannot be imported ({error}), so pred_err_* has no value") from None
    try:
        predicted = predict(corner, band, vtune, design=str(design))
    except Exception as error:
        raise BenchError(f"valphi.predict failed at {corner}, band {band}, {vtune:g} V: {error}") from None
    missing = [key for key in ("f_ghz", "idd_ma", "swing_min_vpk") if key not in predicted]
    if missing:
        raise BenchError(f"valphi.predict gave no {', '.join(missing)}")
    return predicted


def is_corner(folder, seed):
    """Whether the run was at a corner (no mismatch), from the matched pair, checked against signoff's seed."""
    first, second = op_currents(folder / "ring_op.txt")
    corner = abs(first - second) <= MATCHED * abs(first)
    if seed is not None and corner == bool(seed):
        raise BenchError(f"the matched pair says {'a corner' if corner else 'a mismatch sample'}, but signoff ran "
                         + (f"sample {seed}" if seed else "a corner"))
    return corner


def operating_point(path, names, what):
    """Values by name from the one line that wrdata writes after an operating point; what names them in a failure."""
    if not path.is_file():
        raise BenchError(f"{path.name} is missing from {path.parent}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path.name} is truncated")
    header = [canonical(word) for word in lines[0].split()]
    values = lines[1].split()
    if len(values) != len(header):
        raise BenchError(f"{path.name} is truncated")
    found = dict(zip(header, values))
    try:
        return [float(found[name]) for name in names]
    except (KeyError, ValueError):
        raise BenchError(f"{path.name} does not hold {what}") from None


def op_currents(path):
    currents = operating_point(path, ["vmatcha#branch", "vmatchb#branch"], "the currents of the matched pair")
    if not all(map(math.isfinite, currents)) or currents[0] == 0:
        raise BenchError(f"{path.name} holds matched-pair currents that are zero or not finite")
    return currents


def window_code(columns, pick, corner_name):
    """The band code that a run held over the picked times, checked against the design point's code for the corner."""
    design_path, design = design_point()
    band = band_code(columns, pick, columns["en"].max())
    expected = design.get("band", {}).get(corner_name)
    if expected is None:
        raise BenchError(f"the design point {design_path} has no band code for corner {corner_name}")
    if band != expected:
        raise BenchError(f"the run held band code {band}, but the design point's code at {corner_name} is {expected}")
    return band, design_path


def analyse(folder, corner_name, seed):
    folder = Path(folder)
    is_corner(folder, seed)
    names = phase_names()
    main = table(folder / "ring_main.txt", ["en", "vtune", "band0", "band1", "band2", *names, "vdd#branch"], WINDOW_END)
    time = main["time"]
    waves = [main[name] for name in names]

    # PHASES
    frequency, amplitude, phase = sine_fit(time, waves, WINDOW_END)
    period = 1 / frequency
    forward, margin, step_error = order(phase)
    forward = int(forward and amplitude.min() >= RUNNING_V)
    phases_settled = True
    if forward:
        moved = phase_settling(time, waves, WINDOW_END)
        if moved > PHASE_SETTLED_DEG:
            # The steps are not yet the ring's own, so neither figure of them is printed and both rows fail on the
            # missing figure. The order of the phases, the envelope and every other figure stand.
            phases_settled = False
            print(f"ring: a phase step moves {moved:.2f} deg over the last nanosecond of the window, more than "
                  f"{PHASE_SETTLED_DEG:g} deg, so the phases have not settled and step_err_deg and order_margin_deg "
                  "are not given", file=sys.stderr)

    # ENVELOPE, SWING AND CURRENT
    window = (time >= WINDOW_END - PERIODS * period) & (time <= WINDOW_END)
    swing = min(tank_swings(main, frequency, window))
    idd = -time_mean(time[window], main["vdd#branch"][window]) * 1e3
    t90 = start_time(time, waves, period, rising_edge(time, main["en"]), WINDOW_END)

    # PREDICTION
    band, design_path = window_code(main, window, corner_name)
    vtune = float(main["vtune"][window].mean())
    predicted = prediction(corner_name, band, vtune, design_path)
    simulated = {"f_ghz": frequency / 1e9, "idd_ma": idd, "swing_min_vpk": swing}
    errors = {key: 100 * abs(predicted[key] - value) / value for key, value in simulated.items()}

    figures = [("forward", forward)]
    if phases_settled:
        figures += [("order_margin_deg", margin), ("step_err_deg", step_error)]
    figures += [("t90_ns", t90 * 1e9), ("swing_min_vpk", swing), ("idd_ma", idd), ("f_ghz", frequency / 1e9),
                ("pred_err_f_pct", errors["f_ghz"]), ("pred_err_idd_pct", errors["idd_ma"]),
                ("pred_err_swing_pct", errors["swing_min_vpk"])]
    return finite(figures)


def finite(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return figures


def time_mean(time, wave):
    """Mean over time, which the runs' own time points, denser where ngspice cut its step, would bias."""
    return float(numpy.trapezoid(wave, time) / (time[-1] - time[0]))


def tank_swings(columns, frequency, pick):
    """Peak differential swing of each tank, ph(k) against ph(k + 8), from a sine of the ring's frequency."""
    names = phase_names()
    return [sine_fit_at(columns["time"], columns[names[k]] - columns[names[k + PHASES // 2]], frequency, pick)
            for k in range(PHASES // 2)]


def sine_fit_at(time, wave, frequency, pick):
    """Amplitude of a sine of a known frequency over the picked times."""
    t = time[pick]
    omega = 2 * math.pi * frequency
    basis = numpy.column_stack([numpy.ones_like(t), numpy.cos(omega * t), numpy.sin(omega * t)])
    fitted = numpy.linalg.lstsq(basis, wave[pick], rcond=None)[0]
    return float(numpy.hypot(fitted[1], fitted[2]))


def options(name):
    """The options of a post script: the run's folder, corner and seed, from signoff's environment by default."""
    parser = argparse.ArgumentParser(prog=f"{name}.py")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="tt, ss or ff")
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED"), help="the mismatch sample, empty at a corner")
    return parser


def command(name, work):
    """Prints the figures that work returns, or its failure on one line with exit code 1."""
    try:
        figures = work()
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    return 0


def corner_run(name, analyse, argv):
    arguments = options(name).parse_args(argv)

    def work():
        if not arguments.dir or not arguments.corner:
            raise BenchError("the run's folder and corner are unknown: set SIGNOFF_DIR and SIGNOFF_CORNER or give --dir and --corner")
        return analyse(arguments.dir, arguments.corner, arguments.seed)

    return command(name, work)


def main(argv=None):
    return corner_run("ring", analyse, argv)


if __name__ == "__main__":
    sys.exit(main())
