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
REST_V = 1e-3                # a run from rest starts its outputs this close to the main run's operating point

# TIMING OF THE DECK
WINDOW_END = 6e-9
STRESS_END = 8e-9
START_END = 1.5e-9
RECOVERY_END = 6.1e-9
STRESS_RUN_END = 4e-9
STARTS = 8
STRESS_SETTLED_V = 0.005     # change of any device voltage between the last two half nanoseconds

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVE_CELLS = {"rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim", "inductor2", "inductor3", "dantenna", "dpantenna",
                 "ntap1", "ptap1"}
TOP_CELL = "lcvco16"
TOP_INSTANCE = "x1"


class BenchError(Exception):
    pass


class NotOscillating(BenchError):
    pass


# NETLIST

def subcircuits(path, seen=None):
    """Ports and element lines of every subcircuit in a netlist and the files it includes. As in ngspice, the
    first definition of a name is the one that counts."""
    path = Path(path)
    seen = {} if seen is None else seen
    if not path.is_file():
        raise BenchError(f"netlist {path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    current = None
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            target = Path(line.split(maxsplit=1)[1].strip().strip("'\""))
            subcircuits(target if target.is_absolute() else path.parent / target, seen)
            continue
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = None if name in seen else name
            if current:
                seen[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            seen[current][1].append(words)
    return seen


def devices(cells, top=TOP_CELL, instance=TOP_INSTANCE):
    """Every MOS device under the top cell's instance as (name, drain, gate, source, bulk), with the nets named as
    ngspice names their vectors. The top cell's ports carry the names of the testbench's nets."""
    if top not in cells:
        raise BenchError(f"the netlist holds no subcircuit {top}")
    found = []

    def walk(cell, path, nets):
        ports, elements = cells[cell]
        for words in elements:
            name = f"{path}.{words[0]}"
            nodes = [word for word in words[1:] if "=" not in word]
            if words[0][0] == "m":
                if len(nodes) < 5:
                    raise BenchError(f"{name} has no model after its four terminals")
                model, nodes = nodes[4], nodes[:4]
            elif words[0][0] == "x":
                model, nodes = nodes[-1], nodes[:-1]
            else:
                continue

            def net(node):
                return nets.get(node, "0" if node in ("0", "gnd") else f"{path}.{node}")

            if model in MOS_MODELS or words[0][0] == "m":
                if len(nodes) != 4:
                    raise BenchError(f"{name} has {len(nodes)} terminals, not four")
                found.append((name, *map(net, nodes)))
            elif model in cells:
                inner = cells[model][0]
                if len(inner) != len(nodes):
                    raise BenchError(f"{name} connects {len(nodes)} nets to the {len(inner)} ports of {model}")
                walk(model, name, dict(zip(inner, map(net, nodes))))
            elif model not in PASSIVE_CELLS:
                raise BenchError(f"{name} is a {model}, whose devices the netlist does not hold")

    walk(top, instance, {port: port for port in cells[top][0]})
    if not found:
        raise BenchError(f"{top} holds no MOS device")
    return found


def device_nets(found):
    return sorted({net for device in found for net in device[1:] if net != "0"})


def write_save_script(netlist, plot, stress_plots, output):
    """ngspice commands that write every device net of the main run, and of each stress run where there are any."""
    names = " ".join(f"v({net})" for net in device_nets(devices(subcircuits(netlist))))
    lines = [f"* device nets of {TOP_INSTANCE}", ".control", "set numdgt=6", f"setplot {plot}", f"wrdata ring_nets.txt {names}"]
    stress_plots = [name for name in stress_plots if name != "none"]
    for index, name in enumerate(stress_plots, 1):
        lines += [f"setplot {name}", f"wrdata ring_stress{index}_nets.txt {names}"]
    Path(output).write_text("\n".join(lines + [".endc", ""]))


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


def falling_edge(time, wave, after):
    high = wave.max()
    below = numpy.nonzero((time > after) & (wave < high / 2))[0]
    if not below.size:
        raise BenchError("en has no falling edge")
    return time[below[0]]


# DEVICE STRESS

def peak(wave):
    """Largest magnitude, with the sampled extreme refined by a parabola through its neighbours."""
    index = int(numpy.argmax(numpy.abs(wave)))
    sign = 1.0 if wave[index] >= 0 else -1.0
    top = sign * wave[index]
    if 0 < index < len(wave) - 1:
        before, after = sign * wave[index - 1], sign * wave[index + 1]
        curvature = before - 2 * top + after
        if curvature < 0:
            shift = 0.5 * (before - after) / curvature
            if abs(shift) <= 1:
                top -= 0.25 * (before - after) * shift
    return top


def stress(found, nets, pick=slice(None)):
    """Largest gate voltage against either end of the channel, and largest drain-source voltage, over every device.
    The netlists order drain and source as they please, so the gate is taken against both."""
    zero = numpy.zeros_like(nets["time"][pick])

    def node(net):
        return zero if net == "0" else nets[net][pick]

    gate = channel = 0.0
    for _, drain, gate_net, source, _ in found:
        vd, vg, vs = node(drain), node(gate_net), node(source)
        gate = max(gate, peak(vg - vs), peak(vg - vd))
        channel = max(channel, peak(vd - vs))
    return gate, channel


def stress_settling(found, nets, end):
    """Largest change of any device's peak voltages between the last two half nanoseconds before end."""
    time = nets["time"]
    early = stress_by_device(found, nets, (time >= end - NANOSECOND) & (time < end - NANOSECOND / 2))
    late = stress_by_device(found, nets, time >= end - NANOSECOND / 2)
    return float(numpy.abs(late - early).max())


def stress_by_device(found, nets, pick):
    zero = numpy.zeros(int(pick.sum()))
    rows = []
    for _, drain, gate_net, source, _ in found:
        vd, vg, vs = (zero if net == "0" else nets[net][pick] for net in (drain, gate_net, source))
        rows.append((numpy.abs(vg - vs).max(), numpy.abs(vg - vd).max(), numpy.abs(vd - vs).max()))
    return numpy.array(rows)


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


def op_currents(path):
    if not path.is_file():
        raise BenchError(f"{path.name} is missing from {path.parent}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path.name} is truncated")
    names = [canonical(word) for word in lines[0].split()]
    values = lines[1].split()
    if len(values) != len(names):
        raise BenchError(f"{path.name} is truncated")
    found = dict(zip(names, values))
    try:
        currents = [float(found["vmatcha#branch"]), float(found["vmatchb#branch"])]
    except (KeyError, ValueError):
        raise BenchError(f"{path.name} holds no currents of the matched pair") from None
    if not all(map(math.isfinite, currents)) or currents[0] == 0:
        raise BenchError(f"{path.name} holds matched-pair currents that are zero or not finite")
    return currents


def analyse(folder, corner_name, seed, netlist, tuning=(None, None)):
    folder = Path(folder)
    corner = is_corner(folder, seed)
    figures = []

    # MAIN WINDOW
    names = phase_names()
    main = table(folder / "ring_main.txt", ["en", "vtune", "band0", "band1", "band2", *names, "vdd#branch"],
                 STRESS_END if corner else WINDOW_END)
    time = main["time"]
    waves = [main[name] for name in names]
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
    window = (time >= WINDOW_END - PERIODS * period) & (time <= WINDOW_END)
    swings = tank_swings(main, frequency, window)
    idd = -main["vdd#branch"][window].mean() * 1e3
    vdd = main["en"].max()
    en_time = rising_edge(time, main["en"])
    t90 = start_time(time, waves, period, en_time, WINDOW_END)
    figures.append(("forward", forward))

    # SETTING OF THE WINDOW
    design_path, design = design_point()
    band = band_code(main, window, vdd)
    vtune = float(main["vtune"][window].mean())
    expected = design.get("band", {}).get(corner_name)
    if expected is None:
        raise BenchError(f"the design point {design_path} has no band code for corner {corner_name}")
    if band != expected:
        raise BenchError(f"the window ran band code {band}, but the design point's code at {corner_name} is {expected}")

    # NOISE STARTS AND RECOVERY
    if corner:
        rest = numpy.array([main[name][0] for name in names])
        for start in range(1, STARTS + 1):
            columns = table(folder / f"ring_start{start}.txt", ["en", *names], START_END)
            from_rest(columns, rest, f"ring_start{start}.txt")
            figures.append(("forward", forward_at(columns, START_END)))
        figures.append(("forward", recovery(folder / "ring_recovery.txt", rest)))

    # DEVICE STRESS
    found = devices(subcircuits(netlist))
    nets = table(folder / "ring_nets.txt", device_nets(found), STRESS_END if corner else WINDOW_END)
    vgs, vds = stress(found, nets)
    if corner:
        if None in tuning:
            raise BenchError("the corner's vtune_lo and vtune_hi are unknown: set SIGNOFF_VTUNE_LO and SIGNOFF_VTUNE_HI "
                             "or give --vtune-lo and --vtune-hi")
        wanted = design.get("stress", {})
        for index, end in enumerate(tuning, 1):
            name = f"ring_stress{index}_nets.txt"
            settled = table(folder / name, [*device_nets(found), "band0", "band1", "band2", "vtune"], STRESS_RUN_END)
            pick = settled["time"] >= STRESS_RUN_END - NANOSECOND
            stress_band = band_code(settled, pick, vdd)
            stress_vtune = float(settled["vtune"][pick].mean())
            if stress_band != wanted.get("band") or abs(stress_vtune - end) > 1e-3:
                raise BenchError(f"{name} ran band code {stress_band} at {stress_vtune:.3g} V, not the design point's "
                                 f"[stress] band {wanted.get('band')} at {end:g} V")
            moved = stress_settling(found, settled, STRESS_RUN_END)
            if moved > STRESS_SETTLED_V:
                raise BenchError(f"a device voltage still moves {1e3 * moved:.1f} mV between the last two half "
                                 f"nanoseconds of {name}, so that stress point has not settled")
            vgs, vds = (max(pair) for pair in zip((vgs, vds), stress(found, settled)))

    # PREDICTION
    predicted = prediction(corner_name, band, vtune, design_path)
    swing = min(swings)
    simulated = {"f_ghz": frequency / 1e9, "idd_ma": idd, "swing_min_vpk": swing}
    errors = {key: 100 * abs(predicted[key] - value) / value for key, value in simulated.items()}

    if phases_settled:
        figures += [("order_margin_deg", margin), ("step_err_deg", step_error)]
    figures += [("t90_ns", t90 * 1e9), ("swing_min_vpk", swing), ("idd_ma", idd), ("f_ghz", frequency / 1e9), ("vgs_max_v", vgs),
                ("vds_max_v", vds), ("pred_err_f_pct", errors["f_ghz"]), ("pred_err_idd_pct", errors["idd_ma"]),
                ("pred_err_swing_pct", errors["swing_min_vpk"])]
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return figures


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


def from_rest(columns, rest, name):
    start = numpy.array([columns[phase][0] for phase in phase_names()])
    worst = int(numpy.argmax(numpy.abs(start - rest)))
    if abs(start[worst] - rest[worst]) > REST_V:
        raise BenchError(f"{name} does not start from rest: ph{worst} starts at {start[worst]:.4f} V, where the main "
                         f"run's operating point has {rest[worst]:.4f} V")


def recovery(path, rest):
    """1 where the recovery run ends forward. It must have been backward before en fell, or it proves nothing."""
    columns = table(path, ["en", *phase_names()], RECOVERY_END)
    from_rest(columns, rest, path.name)
    time, en = columns["time"], columns["en"]
    switched_off = falling_edge(time, en, rising_edge(time, en))
    waves = [columns[name] for name in phase_names()]
    _, amplitude, phase = sine_fit(time, waves, switched_off)
    backward = order(phase, [0, *range(PHASES - 1, 0, -1)])[0] and amplitude.min() >= RUNNING_V
    if not backward:
        raise BenchError("the recovery run was not in the backward mode before en fell, so it shows no recovery")
    return forward_at(columns, RECOVERY_END)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ring.py")
    parser.add_argument("--nets", metavar="NETLIST", help="write the commands that save every device net, and stop")
    parser.add_argument("--plot", help="the plot that holds the main window (with --nets)")
    parser.add_argument("--stress-plot", action="append", default=[],
                        help="the plot of a stress run, or none; once for each run (with --nets)")
    parser.add_argument("--output", help="the command file to write (with --nets)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="tt, ss or ff")
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED"), help="the mismatch sample, empty at a corner")
    parser.add_argument("--netlist", help="the cells' netlist (default: cells.spice in the run's folder)")
    parser.add_argument("--vtune-lo", type=float, default=os.environ.get("SIGNOFF_VTUNE_LO"), help="the corner's vtune_lo")
    parser.add_argument("--vtune-hi", type=float, default=os.environ.get("SIGNOFF_VTUNE_HI"), help="the corner's vtune_hi")
    arguments = parser.parse_args(argv)
    try:
        if arguments.nets:
            if not arguments.plot or not arguments.output:
                raise BenchError("--nets needs --plot and --output")
            write_save_script(arguments.nets, arguments.plot, arguments.stress_plot, arguments.output)
            return 0
        if not arguments.dir or not arguments.corner:
            raise BenchError("the run's folder and corner are unknown: set SIGNOFF_DIR and SIGNOFF_CORNER or give --dir and --corner")
        folder = Path(arguments.dir)
        tuning = tuple(None if value is None else float(value) for value in (arguments.vtune_lo, arguments.vtune_hi))
        figures = analyse(folder, arguments.corner, arguments.seed, arguments.netlist or folder / "cells.spice", tuning)
    except BenchError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
