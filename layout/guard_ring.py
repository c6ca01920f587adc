#!/usr/bin/env python3
import argparse
import os
import sys
import traceback

import klayout.db as db

# LAYERS (GDS layer, datatype)
IND = (27, 0)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

METALS = [8, 10, 30, 50, 67, 126, 134]  # Metal1 .. TopMetal2, bottom up
VIAS = [19, 29, 49, 66, 125, 133]  # Via1 .. TopVia2, VIAS[i] joins METALS[i] and METALS[i + 1]
LABEL_DATATYPES = (0, 2, 25)  # drawing, pin, text

GROUND_NET = "vss"
LIMIT_UM = 10.0

PREFIX = "guard-ring: "


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(PREFIX + message)
        sys.exit(2)


# LAYOUT ACCESS

def layer_indexes(layout, layer, datatype):
    return [index for index in layout.layer_indexes()
            if layout.get_info(index).layer == layer
            and layout.get_info(index).datatype == datatype]


def flat_region(layout, cell, spec):
    region = db.Region()
    for index in layer_indexes(layout, *spec):
        region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def top_labels(layout, cell, metal, text):
    """Positions (dbu) of labels `text` placed directly in `cell` on one metal."""
    points = []
    for datatype in LABEL_DATATYPES:
        for index in layer_indexes(layout, metal, datatype):
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                if shape.text.string == text:
                    points.append(shape.text.trans.disp)
    return points


def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "unknown error"
        raise CheckError(f"cannot read {path}: {reason}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


# GEOMETRY

def centre_um(polygon, dbu):
    box = polygon.bbox()
    return (box.left + box.right) / 2 * dbu + 0.0, (box.bottom + box.top) / 2 * dbu + 0.0


def inner_point_um(polygon, dbu):
    # Vertex mean of one trapezoid lies inside it, also for thin or bent rings.
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)


def excess_dbu(hole, keep_out, limit):
    """Smallest growth of the keep-out that covers the hole, or None when `limit` does."""
    def covered(grow):
        return (hole - keep_out.sized(grow)).is_empty()

    if covered(limit):
        return None

    low, high = limit, 2 * limit
    for _ in range(64):
        if covered(high):
            break
        low, high = high, 2 * high
    else:
        raise CheckError("ring hole could not be bounded")

    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


class Ring:
    def __init__(self, polygon, hole_index):
        self.polygon = polygon
        self.hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        hole = db.Polygon(list(polygon.each_point_hole(hole_index)))
        self.hole = db.Region(hole)
        self.hole_area = hole.area()


# CONNECTIVITY

class Connectivity:
    """Flat net extraction from p+ substrate up to TopMetal2."""

    def __init__(self, layout, cell, pplus):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)

        self.pplus = pplus.dup()
        self.l2n.register(self.pplus, "pplus")
        cont = flat_region(layout, cell, CONT)
        self.l2n.register(cont, "cont")
        self.metals = {}
        for metal in METALS:
            region = flat_region(layout, cell, (metal, 0))
            self.l2n.register(region, f"metal_{metal}")
            self.metals[metal] = region
        vias = []
        for via in VIAS:
            region = flat_region(layout, cell, (via, 0))
            self.l2n.register(region, f"via_{via}")
            vias.append(region)

        self.l2n.connect(self.pplus)
        self.l2n.connect(cont)
        self.l2n.connect(self.pplus, cont)
        self.l2n.connect(cont, self.metals[METALS[0]])
        for metal in METALS:
            self.l2n.connect(self.metals[metal])
        for index, via in enumerate(vias):
            self.l2n.connect(via)
            self.l2n.connect(self.metals[METALS[index]], via)
            self.l2n.connect(via, self.metals[METALS[index + 1]])
        self.l2n.extract_netlist()

        # nets that carry a top-level ground label
        self.ground = set()
        for metal in METALS:
            for point in top_labels(layout, cell, metal, GROUND_NET):
                net = self.l2n.probe_net(self.metals[metal], point)
                if net is not None:
                    self.ground.add(net.cluster_id)

    def grounded(self, ring):
        net = self.l2n.probe_net(self.pplus, inner_point_um(ring.polygon, self.dbu))
        return net is not None and net.cluster_id in self.ground


# CHECK

def check(layout, cell):
    """Returns (findings, number of IND regions)."""
    dbu = layout.dbu
    limit = round(LIMIT_UM / dbu)

    keep_outs = [db.Polygon(list(polygon.each_point_hull()))
                 for polygon in flat_region(layout, cell, IND).each()]
    keep_outs.sort(key=lambda polygon: centre_um(polygon, dbu))
    if not keep_outs:
        return [f"no IND region in cell {cell.name}"], 0

    pplus = (flat_region(layout, cell, ACTIV) & flat_region(layout, cell, PSD)) \
        - flat_region(layout, cell, NWELL)
    rings = [Ring(polygon, hole_index)
             for polygon in pplus.merged().each()
             for hole_index in range(polygon.holes())]
    rings.sort(key=lambda ring: ring.hole_area)

    connectivity = None
    findings = []
    for polygon in keep_outs:
        keep_out = db.Region(polygon)
        x, y = centre_um(polygon, dbu)
        where = f"IND region at ({x:.3f}, {y:.3f}): "

        around = [ring for ring in rings if (keep_out - ring.hole).is_empty()]
        if not around:
            if any((keep_out - ring.hull).is_empty() for ring in rings):
                findings.append(where + "p+ ring enters the keep-out")
            else:
                findings.append(where + "no closed p+ ring around it")
            continue

        if connectivity is None:
            connectivity = Connectivity(layout, cell, pplus)

        # judge every ring around it and keep the one with the fewest faults, innermost first
        best = None
        for ring in around:
            faults = []
            excess = excess_dbu(ring.hole, keep_out, limit)
            if excess is not None:
                faults.append(f"p+ ring lies {excess * dbu:.3f} um beyond the keep-out "
                              f"(limit {LIMIT_UM:g} um)")
            if not connectivity.grounded(ring):
                faults.append("p+ ring is not connected to vss")
            if best is None or len(faults) < len(best):
                best = faults
            if not faults:
                break
        findings.extend(where + fault for fault in best)

    return findings, len(keep_outs)


def main(argv=None):
    parser = Parser(prog="guard_ring.py",
                    description="Check the p+ substrate guard ring around every IND region.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_layout(arguments.gds, arguments.cell)
        findings, count = check(layout, cell)
    except CheckError as error:
        print(PREFIX + str(error))
        return 2
    except Exception as error:
        traceback.print_exc()
        reason = (str(error).strip().splitlines() or [""])[0]
        print(PREFIX + f"internal error: {type(error).__name__}: {reason}")
        return 2

    for finding in findings:
        print(PREFIX + finding)
    if findings:
        print(PREFIX + "FAIL")
        return 1
    print(PREFIX + f"PASS ({count} IND regions ringed)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
