#!/usr/bin/env python3
import math
import random
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001
GRID = 5  # dbu, manufacturing grid
TOP = "guard_ring_case"

# LAYERS
IND = (27, 0)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)

# DIMENSIONS (dbu)
COIL = 144240  # IND octagon width, centre at (0, 72.120) um as drawn by inductor3
RING_WIDTH = 2000
RING_GAP = 2000
PSD_ENCLOSURE = 150
CONT_SIZE = 160
VIA1_SIZE = 190
PITCH = 250000  # inductor spacing in the two-inductor cases


def snap(value):
    return int(round(value / GRID)) * GRID


def octagon(x=0, width=COIL):
    """IND outline of inductor3: bottom edge on y = 0, centred on x."""
    side = 2 * snap(width / (2 * (1 + math.sqrt(2))))
    corner = (width - side) // 2
    half = width // 2
    points = [(side // 2, 0), (half, corner), (half, corner + side), (side // 2, width),
              (-side // 2, width), (-half, corner + side), (-half, corner), (-side // 2, 0)]
    return db.Polygon([db.Point(x + px, py) for px, py in points])


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(TOP)

    def shapes(self, spec, cell=None):
        return (cell or self.top).shapes(self.layout.layer(*spec))

    def inductor(self, x=0):
        self.shapes(IND).insert(octagon(x))

    def inductor_instance(self, x):
        cell = self.layout.cell("inductor")
        if cell is None:
            cell = self.layout.create_cell("inductor")
            self.shapes(IND, cell).insert(octagon())
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x, 0))))

    def ring(self, x=0, gap=RING_GAP, label="vss", activ_cut=None):
        """Octagonal Activ/pSD/Metal1 ring whose inner edge sits `gap` outside the IND."""
        keep_out = db.Region(octagon(x))
        ring = keep_out.sized(gap + RING_WIDTH) - keep_out.sized(gap)

        activ = ring - db.Region(activ_cut) if activ_cut is not None else ring
        self.shapes(ACTIV).insert(activ)
        self.shapes(PSD).insert(ring.sized(PSD_ENCLOSURE))
        self.shapes(METAL1).insert(ring)

        # contact row on the bottom side
        y = -gap - RING_WIDTH // 2
        for step in range(-20, 21):
            centre = db.Point(x + step * 1000, y)
            self.shapes(CONT).insert(db.Box(centre, centre).enlarged(CONT_SIZE // 2))

        if label is not None:
            self.shapes(METAL1_TEXT).insert(db.Text(label, db.Trans(db.Point(x, y))))
        return y

    def write(self, path):
        self.layout.write(str(path))
        return path


# CASES

def clean():
    case = Case()
    case.inductor()
    case.ring()
    return case


def at_limit():
    case = Case()
    case.inductor()
    case.ring(gap=10000)
    return case


def abutting():
    case = Case()
    case.inductor()
    case.ring(gap=0)
    return case


def activ_gap():
    case = Case()
    case.inductor()
    y = -RING_GAP - RING_WIDTH // 2
    case.ring(activ_cut=db.Box(500, y - RING_WIDTH, 500 + GRID, y + RING_WIDTH))
    return case


def beyond_limit():
    case = Case()
    case.inductor()
    case.ring(gap=10010)
    return case


def enters_keep_out():
    case = Case()
    case.inductor()
    case.ring()
    tab = db.Box(-2000, -RING_GAP, 2000, GRID)
    case.shapes(ACTIV).insert(tab)
    case.shapes(PSD).insert(tab.enlarged(PSD_ENCLOSURE))
    return case


def no_label():
    case = Case()
    case.inductor()
    case.ring(label=None)
    return case


def vdd_label():
    case = Case()
    case.inductor()
    case.ring(label="vdd")
    return case


def metal2_route(with_via=True):
    case = Case()
    case.inductor()
    y = case.ring(label=None)
    x = 25000
    if with_via:
        centre = db.Point(x, y)
        case.shapes(VIA1).insert(db.Box(centre, centre).enlarged(VIA1_SIZE // 2))
    case.shapes(METAL2).insert(db.Box(x - 500, y - 20000, x + 500, y + 500))
    case.shapes(METAL2_TEXT).insert(db.Text("vss", db.Trans(db.Point(x, y - 19500))))
    return case


def metal2_no_via():
    return metal2_route(with_via=False)


def under_nwell():
    case = Case()
    case.inductor()
    case.ring()
    case.shapes(NWELL).insert(octagon().bbox().enlarged(20000))
    return case


def ringed_left_first():
    case = Case()
    case.inductor_instance(0)
    case.ring(0)
    case.inductor_instance(PITCH)
    return case


def ringed_right_second():
    case = Case()
    case.inductor_instance(0)
    case.inductor_instance(PITCH)
    case.ring(PITCH)
    return case


def no_inductor():
    case = Case()
    case.ring()
    return case


CASES = {
    "clean": clean,
    "at_limit": at_limit,
    "abutting": abutting,
    "activ_gap": activ_gap,
    "beyond_limit": beyond_limit,
    "enters_keep_out": enters_keep_out,
    "no_label": no_label,
    "vdd_label": vdd_label,
    "metal2_route": metal2_route,
    "metal2_no_via": metal2_no_via,
    "under_nwell": under_nwell,
    "ringed_left_first": ringed_left_first,
    "ringed_right_second": ringed_right_second,
    "no_inductor": no_inductor,
}


def write_case(name, path):
    return CASES[name]().write(path)


def write_garbled(path, seed=1613, size=4096):
    Path(path).write_bytes(random.Random(seed).randbytes(size))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: guard_ring_cases.py OUTPUT_DIR")
    output = Path(sys.argv[1])
    output.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        write_case(name, output / f"{name}.gds")
    write_garbled(output / "garbled.gds")
