"""Our extraction of a cell that holds inductors: Magic on the layout without them, then one inductor model each."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

INDUCTOR = re.compile(r"^inductor[23]\b")
ANNOTATION = re.compile(r"width=([\d.]+)\s+space=([\d.]+)\s+diameter=([\d.]+)\s+turns=(\d+)")
PORT_TEXT = (27, 25)
PORT_METAL = {"LA": (126, 0), "LB": (126, 0), "LC": (134, 0)}
PORT_ORDER = ["LA", "LC", "LB"]
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT_DATATYPE = 25


class ExtractionError(Exception):
    pass


def read(path, cell_name):
    if not Path(path).is_file():
        raise ExtractionError(f"no such layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"cannot read {path}: {str(error).strip().splitlines()[0]}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractionError(f"no cell {cell_name} in {path}")
    return layout, cell


# INDUCTORS

def inductors(layout, top):
    """Every inductor placed in the top cell, with its size from the PCell's annotation and its port points in um."""
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        if not INDUCTOR.match(cell.name):
            continue
        texts = [shape.text for index in layout.layer_indexes() for shape in cell.shapes(index).each(db.Shapes.STexts)]
        sizes = [ANNOTATION.search(text.string) for text in texts]
        sizes = [match for match in sizes if match]
        if len(sizes) != 1:
            raise ExtractionError(f"{cell.name} carries no single size annotation (width, space, diameter, turns)")
        w, s, d, turns = sizes[0].groups()
        ports = {}
        text_layer = layout.find_layer(*PORT_TEXT)
        if text_layer is not None:
            for shape in cell.shapes(text_layer).each(db.Shapes.STexts):
                point = instance.dcplx_trans * db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
                ports[shape.text.string] = point
        if set(ports) != set(PORT_ORDER if cell.name.startswith("inductor3") else ["LA", "LB"]):
            raise ExtractionError(f"{cell.name} at {instance.dcplx_trans.disp} has ports {', '.join(sorted(ports)) or 'none'}")
        pins = {}
        for port, point in ports.items():
            layer = layout.find_layer(PORT_METAL[port][0], 2)
            boxes = [instance.dcplx_trans * shape.dbbox() for shape in cell.shapes(layer).each()] if layer is not None else []
            boxes = [box for box in boxes if box.contains(point)]
            if not boxes:
                raise ExtractionError(f"{cell.name} has no pin under its port {port}")
            pins[port] = boxes[0]
        found.append({"instance": instance, "model": "inductor3" if cell.name.startswith("inductor3") else "inductor2",
                      "w": float(w), "s": float(s), "d": float(d), "nr_r": int(turns), "ports": ports, "pins": pins})
    return found


def port_nets(layout, top, stubs):
    """The top cell's net name at each stub, from the labels of the metal stack; None where the net has no label."""
    shapes = db.RecursiveShapeIterator(layout, top, [])
    l2n = db.LayoutToNetlist(shapes)
    regions = {}
    for number in METALS:
        regions[number] = l2n.make_layer(layout.layer(*number), f"metal{number[0]}")
        labels = l2n.make_text_layer(layout.layer(number[0], TEXT_DATATYPE), f"text{number[0]}")
        l2n.connect(regions[number])
        l2n.connect(regions[number], labels)
    for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
        cut = l2n.make_layer(layout.layer(*via), f"via{via[0]}")
        l2n.connect(cut)
        l2n.connect(regions[lower], cut)
        l2n.connect(cut, regions[upper])
    l2n.extract_netlist()
    names = {}
    for key, (number, point) in stubs.items():
        net = l2n.probe_net(regions[number], point)
        names[key] = net.name if net is not None and net.name else None
    return names


# STEPS

def strip(layout, top, found, output):
    """Writes the flat layout without its inductors, with a metal stub on every port; returns the port nets."""
    stubs = {}
    for number, one in enumerate(found, 1):
        one["name"] = f"L{number}"
        for port, box in one["pins"].items():
            top.shapes(layout.layer(*PORT_METAL[port])).insert(box)
            stubs[one["name"], port] = (PORT_METAL[port], box.center())
        one["instance"].delete()
    top.flatten(True)
    names = port_nets(layout, top, stubs)
    for (name, port), net in names.items():
        if net is None:
            # A port on an unlabelled net gets a label of its own, so Magic names the net the same way.
            number, point = stubs[name, port]
            net = names[name, port] = f"{name}_{port}"
            top.shapes(layout.layer(number[0], TEXT_DATATYPE)).insert(db.DText(net, point.x, point.y))
    for one in found:
        one["nets"] = [names[one["name"], port] for port in (PORT_ORDER if one["model"] == "inductor3" else ["LA", "LB"])]
    for cell in [cell for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        cell.delete()
    layout.write(str(output))


def magic(gds, cell, folder):
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    script = folder / "extract.tcl"
    script.write_text(f"""crashbackups stop
if {{[catch {{
drc off
gds read {gds.resolve()}
if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell} read" }}
load {cell}
select top cell
expand
extract do local
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o magic.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "EXTRACTION FINISHED" }}
quit -noprompt
""")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name], cwd=folder,
                            capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if "EXTRACTION FINISHED" not in result.stdout or not (folder / "magic.spice").is_file():
        raise ExtractionError(f"Magic did not finish; see {folder / 'magic.log'}")
    return (folder / "magic.spice").read_text()


def substrate(folder, cell):
    """The net that Magic gives the substrate, which an inductor's B terminal joins."""
    ext = folder / f"{cell}.ext"
    found = re.findall(r'^substrate "([^"]+)"', ext.read_text(errors="replace"), re.M) if ext.is_file() else []
    if len(found) != 1:
        raise ExtractionError(f"Magic named no single substrate net in {ext}")
    return found[0]


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def value(text):
    found = re.fullmatch(r"([-+\d.eE]+)([munpf]?)", text)
    if not found:
        raise ExtractionError(f"unreadable value {text} in Magic's netlist")
    return float(found.group(1)) * SCALE[found.group(2)]


def fingers_merged(lines):
    """Magic gives a device a finger. Fingers that share gate, bulk, model, length and both channel ends become one
    multi-finger device with its widths and junctions summed, which is the device that the kit's model describes."""
    groups, others = {}, []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5]):
            drain, gate, source, bulk = words[1:5]
            values = dict(word.split("=", 1) for word in words[6:])
            key = (frozenset((drain, source)), gate, bulk, words[5], values.get("l"))
            groups.setdefault(key, []).append((drain, source, values))
        else:
            others.append(line)
    merged = []
    for index, ((_, gate, bulk, model, length), fingers) in enumerate(groups.items()):
        drain, source, _ = fingers[0]
        total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger_drain, _, values in fingers:
            flip = finger_drain != drain
            total["w"] += value(values["w"])
            for name in ("ad", "as", "pd", "ps"):
                total[SWAPPED[name] if flip else name] += value(values.get(name, "0"))
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length} ng={len(fingers)} "
                      + " ".join(f"{name}={total[name]:.6g}" for name in ("ad", "as", "pd", "ps")))
    return others, merged


def floating_removed(lines, ports):
    """Removes every net that only capacitors touch, by star-mesh reduction.

    Magic extracts an isolated conductor as a net of its own, which leaves ngspice a node with no DC path. Such
    a conductor joins its neighbours through its capacitors in series, C_i C_j / sum C, at every frequency.
    """
    capacitors, others = [], []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            capacitors.append([words[1], words[2], value(words[3])])
        else:
            others.append(line)
    touched = {net for line in others for net in line.split()[1:]}
    floating = {net for a, b, _ in capacitors for net in (a, b)} - touched - set(ports) - {"0"}
    for net in sorted(floating):
        joined = [(b if a == net else a, size) for a, b, size in capacitors if net in (a, b) and a != b]
        capacitors = [entry for entry in capacitors if net not in entry[:2]]
        total = sum(size for _, size in joined)
        for first in range(len(joined)):
            for second in range(first + 1, len(joined)):
                (one, c_one), (two, c_two) = joined[first], joined[second]
                if total > 0 and one != two:
                    capacitors.append([one, two, c_one * c_two / total])
    kept = [f"C{index} {a} {b} {size * 1e15:.6g}f" for index, (a, b, size) in enumerate(capacitors) if size > 0]
    return others + kept, sorted(floating)


def merge(netlist, cell, found, ports, body):
    """Magic's subcircuit with its fingers merged and one inductor line each, its ports in the schematic's order."""
    lines = netlist.replace("\n+", " ").splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I)), None)
    end = next((index for index, line in enumerate(lines) if start is not None and index > start and re.match(r"\.ends", line, re.I)), None)
    if start is None or end is None:
        raise ExtractionError(f"Magic's netlist holds no subcircuit {cell}")
    have = lines[start].split()[2:]
    if sorted(have) != sorted(ports):
        raise ExtractionError(f"Magic's ports {' '.join(have)} are not the schematic's {' '.join(ports)}")
    body_lines, devices = fingers_merged(lines[start + 1:end])
    body_lines += devices
    body_lines, _ = floating_removed(body_lines, ports)
    for one in found:
        nets = one["nets"] + [body]
        body_lines.append(f"X{one['name']} {' '.join(nets)} {one['model']} w={one['w']:g}u s={one['s']:g}u d={one['d']:g}u nr_r={one['nr_r']}")
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *body_lines, ".ends", ""])


def schematic_ports(path, cell):
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise ExtractionError(f"no subcircuit {cell} in {path}")
    return found.group(1).split()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="extract.py")
    parser.add_argument("gds")
    parser.add_argument("schematic", help="the cell's schematic netlist, for its port order")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--work", default="build/extract")
    arguments = parser.parse_args(argv)

    output = Path(arguments.output)
    output.unlink(missing_ok=True)
    folder = Path(arguments.work) / arguments.cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        ports = schematic_ports(arguments.schematic, arguments.cell)
        layout, top = read(arguments.gds, arguments.cell)
        found = inductors(layout, top)
        if not found:
            raise ExtractionError(f"{arguments.cell} holds no inductor; signoff extracts such a cell itself")
        strip(layout, top, found, folder / f"{arguments.cell}.gds")
        netlist = magic(folder / f"{arguments.cell}.gds", arguments.cell, folder)
        netlist = merge(netlist, arguments.cell, found, ports, substrate(folder, arguments.cell))
    except ExtractionError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(f".{output.name}.partial")
    partial.write_text(f"* {arguments.cell}: Magic without its inductors, one inductor model each; generated by make extract\n" + netlist)
    os.replace(partial, output)
    print(f"extract: wrote {output} with {len(found)} inductor{'s' * (len(found) > 1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
