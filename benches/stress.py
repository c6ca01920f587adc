import argparse
import os
import re
import sys
from pathlib import Path

import numpy

from ring import NANOSECOND, BenchError, band_code, command, design_point, finite, table

RUN_END = 4e-9
SETTLED_V = 0.005            # change of any device voltage between the last two half nanoseconds
TUNING = 1e-3                # a run's vtune lies this close to the end of the tuning range that it stands for
SETTING = ["en", "band0", "band1", "band2", "vtune"]

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVE_CELLS = {"rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim", "inductor2", "inductor3", "dantenna", "dpantenna",
                 "ntap1", "ptap1"}
TOP_CELL = "lcvco16"
TOP_INSTANCE = "x1"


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


def write_save_script(netlist, plots, output):
    """ngspice commands that write every device net of each stress run, with the band bits and vtune."""
    nets = device_nets(devices(subcircuits(netlist)))
    names = " ".join(f"v({net})" for net in nets + [net for net in SETTING if net not in nets])
    lines = [f"* device nets of {TOP_INSTANCE}", ".control", "set numdgt=6"]
    for index, plot in enumerate(plots, 1):
        lines += [f"setplot {plot}", f"wrdata stress{index}_nets.txt {names}"]
    Path(output).write_text("\n".join(lines + [".endc", ""]))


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

def analyse(folder, seed, netlist, tuning):
    if seed:
        raise BenchError(f"the stress bench runs at the corners only, but signoff ran sample {seed}")
    if None in tuning:
        raise BenchError("the corner's vtune_lo and vtune_hi are unknown: set SIGNOFF_VTUNE_LO and SIGNOFF_VTUNE_HI "
                         "or give --vtune-lo and --vtune-hi")
    folder = Path(folder)
    found = devices(subcircuits(netlist))
    design_path, design = design_point()
    wanted = design.get("stress", {}).get("band")
    if wanted is None:
        raise BenchError(f"the design point {design_path} has no [stress] band")
    gate = channel = 0.0
    for index, end in enumerate(tuning, 1):
        name = f"stress{index}_nets.txt"
        nets = table(folder / name, [*device_nets(found), *SETTING], RUN_END)
        last = nets["time"] >= RUN_END - NANOSECOND
        band = band_code(nets, last, nets["en"].max())
        vtune = float(nets["vtune"][last].mean())
        if band != wanted or abs(vtune - end) > TUNING:
            raise BenchError(f"{name} ran band code {band} at {vtune:.3g} V, not the design point's [stress] band "
                             f"{wanted} at {end:g} V")
        moved = stress_settling(found, nets, RUN_END)
        if moved > SETTLED_V:
            raise BenchError(f"a device voltage still moves {1e3 * moved:.1f} mV between the last two half "
                             f"nanoseconds of {name}, so that stress point has not settled")
        gate, channel = (max(pair) for pair in zip((gate, channel), stress(found, nets)))
    return finite([("vgs_max_v", gate), ("vds_max_v", channel)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stress.py")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder")
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED"), help="the mismatch sample, empty at a corner")
    parser.add_argument("--nets", metavar="NETLIST", help="write the commands that save every device net, and stop")
    parser.add_argument("--plot", action="append", default=[], help="the plot of a stress run, once for each run (with --nets)")
    parser.add_argument("--output", help="the command file to write (with --nets)")
    parser.add_argument("--netlist", help="the cells' netlist (default: cells.spice in the run's folder)")
    parser.add_argument("--vtune-lo", type=float, default=os.environ.get("SIGNOFF_VTUNE_LO"), help="the corner's vtune_lo")
    parser.add_argument("--vtune-hi", type=float, default=os.environ.get("SIGNOFF_VTUNE_HI"), help="the corner's vtune_hi")
    arguments = parser.parse_args(argv)

    def work():
        if arguments.nets:
            if len(arguments.plot) != 2 or not arguments.output:
                raise BenchError("--nets needs two --plot and --output")
            write_save_script(arguments.nets, arguments.plot, arguments.output)
            return []
        if not arguments.dir:
            raise BenchError("the run's folder is unknown: set SIGNOFF_DIR or give --dir")
        folder = Path(arguments.dir)
        tuning = tuple(None if value is None else float(value) for value in (arguments.vtune_lo, arguments.vtune_hi))
        return analyse(folder, arguments.seed, arguments.netlist or folder / "cells.spice", tuning)

    return command("stress", work)


if __name__ == "__main__":
    sys.exit(main())
