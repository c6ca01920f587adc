import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from valphi.design import load  # noqa: E402
from valphi.errors import ConfigError  # noqa: E402

GRID = 0.005
DESIGN = os.environ.get("DESIGN", "design/lcvco16.toml")
OUTPUT = os.environ.get("OUTPUT", "build/gds/lcvco16_stage.gds")
DRAWN_BITS = 3  # the bank of xschem/lcvco16_stage.sch

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "IND": (27, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
VIA_BELOW = {"Metal2": ("Via1", "Metal1"), "Metal3": ("Via2", "Metal2"), "Metal4": ("Via3", "Metal3"), "Metal5": ("Via4", "Metal4")}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# FLOORPLAN (um)
DEVICE_GAP = 2.0      # between devices in a row, so that two gate pads can face each other
ROW_MARGIN = 0.5      # between a row's bars and the tracks or taps next to it
TRACK_SPACE = 0.5     # between the edges of Metal3 tracks
CONTROL_TRACK = 0.3
TAP_HEIGHT = 0.8
STRAP = 1.64          # TopMetal1 width of the tank straps, the least that TM1.a allows
CAP_CENTRE = 2.0      # from x = 0 to the inner edge of a side's MIM column
CELL_GAP = 0.6        # between the comb bars of two bank units
MIDDLE_GAP = 2.1      # the same between the two middle units of a bit, where its band and bandb lines pass
CHANNEL = 1.0         # from a tap strip to the bank parts above and below it
PAIR_GAP = 1.0        # between the coupling and the cross device of one side
CROSS_GAP = 4.0       # between the two cross devices, where the tank nodes cross over
LAG_GAP = 1.5         # between a coupling device and its lag resistor


def um(value):
    return value * 1e6


def snap(value):
    return round(value / GRID) * GRID


def size(value):
    return f"{um(value):.3f}u"


class Stage:
    def __init__(self, design):
        self.design = design
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lcvco16_stage")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            fail("the SG13_dev PCell library did not load (is KLAYOUT_PATH set?)")
        self.transistors = {}
        self.taps = []         # (y1, y2, inner x) of every substrate tap strip, joined to the spines at the end
        self.edge_tracks = []  # (side, y, x, net[, Metal2]) of lines out to the cell's edge, net None for no pin
        self.copied = []       # PCells whose shapes a split device took

    # SHAPES

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layers[layer]).insert(pya.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        if abs(x1 - x2) < 1e-9:
            return self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        return self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)

    def label(self, layer, x1, y1, x2, y2, name):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(pya.DBox(x1, y1, x2, y2))
        text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(text)

    def pcell(self, name, parameters):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            fail(f"PCell {name} was not created")
        return cell

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, snap(x), snap(y))))

    def extent(self, cell, layer):
        """A PCell's bounding box on one layer, in its own coordinates."""
        box = cell.dbbox_per_layer(self.layers[layer])
        return (box.left, box.bottom, box.right, box.top)

    # VIAS

    def via(self, upper, x, y, columns=1, rows=1):
        """A cut array between upper and the metal below it, with its landing pads."""
        cut, lower = VIA_BELOW[upper]
        size, space = 0.19, 0.22
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for column in range(columns):
            for row in range(rows):
                left = x - width / 2 + column * (size + space)
                bottom = y - height / 2 + row * (size + space)
                self.box(cut, left, bottom, left + size, bottom + size)
        for metal in (lower, upper):
            margin = 0.05 if metal == "Metal1" else 0.1  # 0.39 um pads meet the 0.144 um2 minimum area of Metal2 to Metal5
            self.box(metal, x - width / 2 - margin, y - height / 2 - margin, x + width / 2 + margin, y + height / 2 + margin)

    def stack(self, x, y, lower, upper, columns=1):
        for metal in METALS[METALS.index(lower) + 1:METALS.index(upper) + 1]:
            self.via(metal, x, y, columns)

    def top_via(self, x, y, lowest="Metal1"):
        """Two TopVia1 cuts in a column from a TopMetal1 strap down to a Metal5 pad, and the stack on to lowest."""
        for bottom in (y - 0.63, y + 0.21):
            self.box("TopVia1", x - 0.21, bottom, x + 0.21, bottom + 0.42)
        self.box("Metal5", x - 0.31, y - 0.73, x + 0.31, y + 0.73)
        self.stack(x, y, lowest, "Metal5")

    def riser(self, x, start, end):
        """A Metal2 riser from a Metal1 bar or pad at start up or down to a Metal3 track at end."""
        self.via("Metal2", x, start)
        self.wire("Metal2", x, start, x, end, 0.3)
        self.via("Metal3", x, end)

    def track(self, y, x1, x2, width=CONTROL_TRACK):
        self.wire("Metal3", x1, y, x2, y, width)

    # DEVICES

    def transistor(self, kind, w, l, ng, split=None):
        """The PCell of a transistor with its strips, gates and active area read from it, once a size.

        A split device of fingers 0.8 um or wider keeps the PCell's active area and gates but contacts one set of
        strips (the odd ones for split = 1, the even ones for split = 0) on the upper part of the fingers only and the
        other set on the lower part, so that no two strips of different nets run side by side. This takes most of the Metal1 capacitance
        across a switch that is off, for some more on resistance through the silicided diffusion.
        """
        key = (kind, size(w), size(l), ng, split)
        if key not in self.transistors:
            cell = self.pcell(kind, {"w": size(w), "l": size(l), "ng": ng})
            shapes = {}
            for layer in ("Metal1", "GatPoly"):
                boxes = {(box.left, box.bottom, box.right, box.top)
                         for box in (shape.dbbox() for shape in cell.shapes(self.layers[layer]).each())}
                shapes[layer] = sorted(boxes)
            active = self.extent(cell, "Activ")
            if split is not None and active[3] >= 0.8:
                cell = self.split(cell, shapes["Metal1"], active[3], split)
            self.transistors[key] = {"cell": cell, "strips": shapes["Metal1"], "gates": shapes["GatPoly"],
                                     "span": active[2], "top": active[3]}
        return self.transistors[key]

    def split(self, pcell, strips, top, parity):
        cell = self.layout.create_cell(f"{pcell.name}_split{parity}")
        dropped = {self.layers["Metal1"], self.layers["Cont"], self.layout.layer(*PIN["Metal1"])}
        for index in self.layout.layer_indexes():
            if index not in dropped:
                cell.shapes(index).insert(pcell.shapes(index))
        length = top / 2 - 0.1
        for number, (left, _, right, _) in enumerate(strips):
            upper = number % 2 == parity
            cell.shapes(self.layers["Metal1"]).insert(pya.DBox(left, top - length if upper else 0, right,
                                                               top if upper else length))
            for step in range(int((length - 0.3) // 0.34) + 1):
                v = top - 0.23 - step * 0.34 if upper else 0.07 + step * 0.34
                cell.shapes(self.layers["Cont"]).insert(pya.DBox(left, v, right, v + 0.16))
        self.copied.append(pcell.cell_index())
        return cell

    def tidy(self):
        """Deletes the PCells that only lent their shapes to a split device."""
        for index in set(self.copied):
            if self.layout.cell(index).parent_cells() == 0:
                self.layout.delete_cell(index)


class Device:
    """A PCell transistor placed with x the left edge of its active area and y its bottom, mirrored about its middle
    where flipped."""

    def __init__(self, stage, kind, x, y, w, l, ng, flip=False, split=None):
        self.stage, self.x, self.y, self.flip = stage, x, y, flip
        part = stage.transistor(kind, w, l, ng, split)
        self.part = part
        self.span, self.top = part["span"], part["top"]
        if flip:
            stage.place(part["cell"], x + self.span, y, rotation=2, mirror=True)
        else:
            stage.place(part["cell"], x, y)
        self.left, self.right = x, x + self.span

    def gx(self, u):
        return self.x + (self.span - u if self.flip else u)

    def local(self, layer, u1, v1, u2, v2):
        return self.stage.box(layer, self.gx(u1), self.y + v1, self.gx(u2), self.y + v2)

    def bar(self, strips, v1, v2, layer="Metal1"):
        """A bar over a set of strips, at least 0.5 um long to keep its area."""
        left, right = strips[0][0], strips[-1][2]
        if right - left < 0.5:
            middle = (left + right) / 2
            left, right = middle - 0.25, middle + 0.25
        return self.local(layer, left, v1, right, v2)


class Mos(Device):
    """A transistor with its gates strapped on one side and its two sets of strips combed up and down.

    Unflipped, the gate pad lies left of the device; flipped, the device is mirrored and the pad lies on its right.
    up = 1 combs the odd strips up (the drains of the PCell) and up = 0 the even ones. A ladder device has a second
    strap below and both straps reach past the far end too, where they are joined as on the pad side, so that a turn
    by 180 degrees maps the gate into itself and only exchanges the combs. A split device contacts the strips of its
    upper comb on the upper part of the fingers only (Stage.transistor).
    """

    def __init__(self, stage, kind, x, y, w, l, ng, flip=False, up=1, ladder=False, split=False):
        super().__init__(stage, kind, x, y, w, l, ng, flip, up if split else None)
        part, top = self.part, self.top

        # GATE STRAP
        gates = part["gates"]
        for left, _, right, _ in gates:
            self.local("GatPoly", left, top, right, top + 0.55)
        self.local("GatPoly", -0.65, top + 0.25, gates[-1][2], top + 0.55)
        self.local("Cont", -0.53, top + 0.32, -0.37, top + 0.48)
        self.gate = self.local("Metal1", -0.70, top + 0.25, -0.25, top + 0.55)
        self.sides = []
        if ladder:
            span = self.span
            for left, _, right, _ in gates:
                self.local("GatPoly", left, -0.55, right, 0.0)
            self.local("GatPoly", -0.65, -0.55, span + 0.65, -0.25)
            self.local("GatPoly", gates[-1][2], top + 0.25, span + 0.65, top + 0.55)
            for u in (-0.53, span + 0.37):
                for v in (-0.48, top + 0.32):
                    self.local("Cont", u, v, u + 0.16, v + 0.16)
            for u in (-0.70, span + 0.25):
                self.local("Metal1", u, -0.55, u + 0.45, -0.25)
                self.local("Metal1", u, top + 0.25, u + 0.45, top + 0.55)
            for u in (-0.70, span + 0.45):
                self.local("Metal1", u, -0.55, u + 0.25, top + 0.55)
            self.sides = sorted((self.gx(-0.575), self.gx(span + 0.575)))

        # COMBS
        strips = part["strips"]
        ups, downs = strips[up::2], strips[1 - up::2]
        for left, bottom, right, upper in ups:
            self.local("Metal1", left, upper, right, top + 1.05)
        for left, bottom, right, upper in downs:
            self.local("Metal1", left, -1.05, right, bottom)
        self.up = self.bar(ups, top + 0.75, top + 1.05)
        self.down = self.bar(downs, -1.05, -0.75)
        self.up_y, self.down_y = y + top + 0.9, y - 0.9

    def gate_x(self):
        return (self.gate[0] + self.gate[2]) / 2

    def gate_y(self):
        return (self.gate[1] + self.gate[3]) / 2


class PairDevice(Device):
    """A pair device with its gate contacted all along a poly strap below it, so that no finger sees the resistance
    of a long strap.

    The odd strips (drains) reach up to a Metal1 bar at drain above the bottom of the device. The even strips
    (sources), which take both ends where the count is even, end below the device in via pads under a Metal2 bar.
    """

    def __init__(self, stage, x, y, w, l, ng, flip=False, drain=None):
        super().__init__(stage, "nmos", x, y, w, l, ng, flip)
        part, top = self.part, self.top
        drain = top + 0.25 if drain is None else drain
        strips, gates = part["strips"], part["gates"]

        # DRAINS
        for left, _, right, upper in strips[1::2]:
            self.local("Metal1", left, upper, right, drain + 0.3)
        self.drain = self.bar(strips[1::2], drain, drain + 0.3)
        self.drain_y = y + drain + 0.15

        # SOURCES
        middles = [(left + right) / 2 for left, _, right, _ in strips[0::2]]
        for left, bottom, right, _ in strips[0::2]:
            self.local("Metal1", left, -0.4, right, bottom)
        for u in middles:
            self.local("Metal1", u - 0.105, -0.395, u + 0.105, -0.105)
            self.local("Via1", u - 0.095, -0.345, u + 0.095, -0.155)
        self.source = self.local("Metal2", middles[0] - 0.15, -0.4, middles[-1] + 0.15, -0.1)
        self.source_y = y - 0.25

        # GATE STRAP
        for left, _, right, _ in gates:
            self.local("GatPoly", left, -0.7, right, 0.0)
        self.local("GatPoly", gates[0][0] - 0.1, -1.1, gates[-1][2] + 0.1, -0.7)
        for left, _, right, _ in gates:
            u = (left + right) / 2
            self.local("Cont", u - 0.08, -0.98, u + 0.08, -0.82)
        self.gate = self.local("Metal1", gates[0][0] - 0.1, -1.1, gates[-1][2] + 0.1, -0.7)
        self.gate_y = y - 0.9

    def middle(self):
        return (self.left + self.right) / 2


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def reach(stage, layer, box, x, margin=0.25):
    """Carries a horizontal bar on along its own height to cover x with margin on either side."""
    left, bottom, right, top = box
    if x - margin < left:
        stage.box(layer, x - margin, bottom, left, top)
    if x + margin > right:
        stage.box(layer, right, bottom, x + margin, top)


def fail(message):
    print(f"lcvco16_stage: {message}", file=sys.stderr)
    sys.exit(1)


class Cursor:
    """The top of the free space below the coil, moving down as tracks and rows are placed."""

    def __init__(self, y):
        self.y = y

    def track(self, width=CONTROL_TRACK):
        middle = self.y - width / 2
        self.y -= width + TRACK_SPACE
        return middle

    def skip(self, height):
        self.y -= height


# TANK INDUCTOR AND LEADS

def inductor(stage):
    """The coil at the origin; returns its keep-out and the pin boxes of LA, LC and LB."""
    coil = stage.design["inductor"]
    cell = stage.pcell("inductor3", {"w": size(coil["w"]), "s": size(coil["s"]), "d": size(coil["d"]),
                                     "nr_r": coil["nr_r"]})
    stage.place(cell, 0, 0)
    texts = {shape.text.string: (shape.text.x * stage.layout.dbu, shape.text.y * stage.layout.dbu)
             for shape in cell.shapes(stage.layout.layer(27, 25)).each(pya.Shapes.STexts)}
    pins = {}
    for port, metal in (("LA", "TopMetal1"), ("LB", "TopMetal1"), ("LC", "TopMetal2")):
        if port not in texts:
            fail(f"the inductor3 PCell has no port {port}")
        for shape in cell.shapes(stage.layout.layer(*PIN[metal])).each():
            box = shape.dbbox()
            if box.contains(pya.DPoint(*texts[port])):
                pins[port] = (box.left, box.bottom, box.right, box.top)
        if port not in pins:
            fail(f"the inductor3 PCell has no pin under its port {port}")
    keepout = pya.Region(stage.top.begin_shapes_rec(stage.layers["IND"])).merged()
    return keepout, pins


def vdd_lead(stage, pins):
    left, _, right, top = pins["LC"]
    stage.box("TopMetal2", left, top, right, -3.5)
    stage.label("TopMetal2", left, -3.5, right, -1.5, "vdd")


def tank_leads(stage, pins, top, column):
    """Each tank lead comes down at the inner edge of its pin and turns in to the strap over the side's MIM column."""
    for sign, port, net in ((-1, "LA", "outp"), (1, "LB", "outn")):
        left, bottom, right, _ = pins[port]
        inner = right if sign < 0 else left
        stage.box("TopMetal1", inner, bottom, inner + sign * STRAP, top - STRAP)
        ends = (inner, inner + sign * STRAP, sign * column - STRAP / 2, sign * column + STRAP / 2)
        stage.box("TopMetal1", min(ends), top - STRAP, max(ends), top)
        stage.label("TopMetal1", inner + sign * STRAP, -3.5, inner, -1.5, net)


# BANK COLUMN
# The bank lies in one column under the coil, outp's caps left of x = 0 and outn's right of it. Each unit of a bit
# has its caps side by side with its own switch below them, so that each plate reaches its switch through one stack.

class Column:
    """The sizes that the rows of the bank column share."""

    def __init__(self, stage):
        design = stage.design
        bank = design["bank"]
        self.cap = (um(bank["cap_w"]), um(bank["cap_l"]))
        self.kick = (um(design["kick"]["cap_w"]), um(design["kick"]["cap_l"]))
        self.units, part = unit_switch(stage)
        self.height = part["top"]
        self.inner = CAP_CENTRE
        self.strap = self.inner + self.cap[0] / 2          # x of a tank strap's middle

        # The plate resistors start beyond the MIMs and clear of the switch's gate pads, which reach 0.7 um past its
        # active area, and each plate reaches out over its resistor's head.
        pads = 0.7 - self.units[0][4]
        self.resistor = max(self.inner + self.cap[0] + 0.7, pads + 0.83)  # x of a resistor's inner end
        self.plate = self.resistor - 0.1                   # x of a plate's outer edge


def unit_switch(stage):
    """The devices of one bank unit's switch as (fingers, width, flip, up, x), which a turn by 180 degrees about the
    unit's middle maps into themselves with the two plates exchanged.

    An odd finger count is one device. An even count is two halves, the right one the left one turned, so both plates
    again get the same strips.
    """
    bank = stage.design["bank"]
    fingers, width = bank["switch_ng"], bank["switch_w"]
    if fingers % 2:
        part = stage.transistor("nmos", width, bank["switch_l"], fingers)
        return [(fingers, width, False, 1, -part["span"] / 2)], part
    part = stage.transistor("nmos", width / 2, bank["switch_l"], fingers // 2)
    return [(fingers // 2, width / 2, False, 1, -DEVICE_GAP / 2 - part["span"]),
            (fingers // 2, width / 2, True, 0, DEVICE_GAP / 2)], part


def plate_link(stage, x, bar, upper, rows):
    """A link from a comb bar to a stack up to the plate above x, with up to three cuts a row at every level.

    With two rows, the Via1 cuts sit on a pad that reaches from the bar towards the gate strap; with one, on the bar.
    They lie within the bar and as near to x as it allows, and a Metal2 bar carries them on to the stack where x lies
    off the comb.
    """
    left, bottom, right, top = bar
    middle = (top - 0.35 if upper else bottom + 0.35) if rows == 2 else (bottom + top) / 2
    columns = 3 if right - left >= 1.11 else 2 if right - left >= 0.7 else 1
    half = (columns * 0.41 - 0.22) / 2 + 0.05
    cut = snap(min(max(x, left + half), right - half))
    stage.via("Metal2", cut, middle, columns, rows)
    if abs(cut - x) > 1e-6:
        stage.wire("Metal2", cut, middle, x, middle, rows * 0.41 - 0.02)
    for metal in METALS[2:]:
        stage.via(metal, x, middle, 3, rows)


def top_plate(stage, cell, x, y):
    """A MIM cap with its origin at x, y. The TopMetal1 of its top plate is made up to the width that TM1.a asks for,
    because a narrow plate would leave arms beside the strap that crosses it."""
    stage.place(cell, x, y)
    left, bottom, right, top = stage.extent(cell, "TopMetal1")
    across, along = max(right - left, STRAP), max(top - bottom, STRAP)
    u, v = x + (left + right) / 2, y + (bottom + top) / 2
    stage.box("TopMetal1", u - across / 2, v - along / 2, u + across / 2, v + along / 2)


def bank_unit(stage, column, y):
    """One switch of a bit with the bottom of its active area at y, and its stacks: ap from the upper comb on the
    left, an from the lower comb on the right. Returns the x of its gate side bars."""
    bank = stage.design["bank"]
    devices = [Mos(stage, "nmos", x, y, width, bank["switch_l"], fingers, flip=flip, up=up, ladder=True, split=True)
               for fingers, width, flip, up, x in column.units]
    upper, lower = devices[0].up, devices[0].down
    if len(devices) == 2:
        upper = stage.box("Metal1", upper[0], upper[1], devices[1].up[2], upper[3])
        lower = stage.box("Metal1", lower[0], lower[1], devices[1].down[2], lower[3])
    # The second row of cuts reaches towards the middle of the unit, where the lines of a one-unit bit pass.
    stack, rows = column.inner + 0.1, 2 if devices[0].top >= 1.1 else 1
    plate_link(stage, -stack, upper, True, rows)
    plate_link(stage, stack, lower, False, rows)
    return [devices[0].sides[0], devices[-1].sides[1]]


def bank_bit(stage, cursor, column, bit):
    """The units of one bit around one middle line, which carries the bit's band and bandb lines across the column.

    The units stand at one pitch, with a wider gap between the middle two of an even count for the two lines. Every
    unit and the lines are symmetric under a turn about the middle of the bit, so ap and an see the same.
    """
    count = 2 ** bit
    top = column.height
    unit = top + 2.1
    width, length = column.cap
    cell = stage.pcell("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
    _, bottom, _, plate_top = stage.extent(cell, "TopMetal1")
    pitch = max(unit + CELL_GAP, length + 0.6, max(plate_top - bottom, STRAP) + STRAP)  # MIM.b and TM1.b
    offsets = [pitch * (index - (count - 1) / 2) for index in range(count)]
    if count % 2 == 0:
        extra = max(0.0, unit + MIDDLE_GAP - pitch) / 2
        offsets = [offset + (extra if offset > 0 else -extra) for offset in offsets]
    lowest = max(abs(offset) for offset in offsets)
    plate = max(lowest + max(length / 2 + 0.6, top / 2 + 1.2), 1.25)
    half = max(lowest + unit / 2, plate)
    middle = cursor.y - half
    cursor.skip(2 * half)

    # CAPS AND PLATES
    for offset in offsets:
        for x in (-column.inner - width, column.inner):
            top_plate(stage, cell, x, middle + offset - length / 2)
    for sign in (-1, 1):
        stage.box("Metal5", sign * (column.inner - 0.6), middle - plate, sign * column.plate, middle + plate)

    # SWITCHES
    sides = None
    for offset in sorted(offsets, reverse=True):
        bars = bank_unit(stage, column, middle + offset - top / 2)
        if sides is not None:
            for x in bars:
                stage.box("Metal1", x - 0.125, middle + offset + top / 2 + 0.55, x + 0.125, previous - 0.55)
        sides, previous = bars, middle + offset - top / 2

    # BAND AND BANDB LINES
    # Band on Metal3 and bandb on Metal2 change places at x = 0, so that the turn about the middle of the bit maps
    # each line into itself, like the switches.
    for sign in (-1, 1):
        # The side bar alone encloses the Via1 cut, whose own pad would leave a notch by the gate pads of a short
        # finger.
        x, y = sides[0 if sign < 0 else -1], middle - sign * 0.4
        stage.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        stage.via("Metal3", x, y)
        stage.edge_tracks += [(sign, middle - sign * 0.4, 0, f"band{bit}" if sign < 0 else None),
                              (sign, middle + sign * 0.4, 0, f"bandb{bit}" if sign < 0 else None, "Metal2")]
    stage.wire("Metal3", 0, middle - 0.4, 0, middle + 0.4, CONTROL_TRACK)
    stage.wire("Metal2", 0, middle - 0.4, 0, middle + 0.4, CONTROL_TRACK)

    # PLATE RESISTORS
    # Each resistor hangs off the outer edge of its plate below the lines, and its far end reaches bandb.
    level = middle - 1.0
    for sign in (-1, 1):
        inner, outer = plate_resistor(stage, column.resistor, level, sign)
        stage.stack(inner, level, "Metal1", "Metal5")
        stage.via("Metal2", outer, level)
        stage.wire("Metal2", outer, level, outer, middle + sign * 0.4, CONTROL_TRACK)
    return middle


def plate_resistor(stage, inner, middle, sign):
    """A horizontal rhigh whose inner end lies at sign * inner, centred on middle; returns its inner and outer via x."""
    bank = stage.design["bank"]
    width, length = um(bank["resistor_w"]), um(bank["resistor_l"])
    cell = stage.pcell("rhigh", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0})

    # Turned by 90 degrees about its origin, the body runs from x - length to x, with a contact head at each end.
    x = -inner if sign < 0 else inner + length
    y = middle - width / 2
    stage.place(cell, x, y, rotation=1)
    right_via, left_via = x + 0.4, x - length - 0.4
    stage.box("Metal1", x + 0.15, y + 0.02, x + 0.65, y + width - 0.02)
    stage.box("Metal1", x - length - 0.65, y + 0.02, x - length - 0.15, y + width - 0.02)
    if sign < 0:
        return right_via, left_via
    return left_via, right_via


def kick_caps(stage, cursor, column):
    """The kick caps under the straps, each plate taken down at its outer edge to a track to its side's pin."""
    width, length = column.kick
    cell = stage.pcell("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
    half = length / 2 + 0.6
    middle = cursor.y - half
    cursor.skip(2 * half)
    for sign, net in ((-1, "kp"), (1, "kn")):
        x = sign * column.strap
        top_plate(stage, cell, x - width / 2, middle - length / 2)
        stage.box("Metal5", x - width / 2 - 0.6, middle - half, x + width / 2 + 0.6, middle + half)
        tap = x + sign * (width / 2 + 0.3)
        stage.stack(tap, middle, "Metal3", "Metal5")
        stage.edge_tracks.append((sign, middle, tap, net))


def channel(stage, cursor, half):
    """A substrate tap strip between two parts of the column, with the same space to either."""
    cursor.skip(CHANNEL)
    top = cursor.y
    substrate_tap(stage, -half, top - TAP_HEIGHT, half, top)
    stage.taps.append((top - TAP_HEIGHT, top, half))
    cursor.skip(TAP_HEIGHT + CHANNEL)


def source_cap(stage, cursor, line):
    """The coupling pair's common-source cmim below the last tap strip, centred on x = 0.

    Its top plate reaches the source line by a Metal4 drop at x = 0, which crosses the switch and tail rows where
    only Metal1 to Metal3 run, and a TopVia1 landing above the cap. Its bottom plate comes up in Metal5 beside the
    landing to the tap strip, where a stack takes it down to Metal1 and vss.
    """
    width, length = um(stage.design["source"]["cap_w"]), um(stage.design["source"]["cap_l"])
    cell = stage.pcell("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
    bottom_tap, top_tap, _ = stage.taps[-1]
    left, bottom, right, top = stage.extent(cell, "Metal5")
    landing = snap(cursor.y - 1.0)
    x0 = snap(-(left + right) / 2)
    y0 = snap(landing - 0.73 - 0.6 - top)
    top_plate(stage, cell, x0, y0)
    plate = stage.extent(cell, "TopMetal1")

    stage.via("Metal4", 0.0, line)
    stage.wire("Metal4", 0.0, line, 0.0, landing, 0.3)
    stage.top_via(0.0, landing, "Metal4")
    stage.box("TopMetal1", -STRAP / 2, y0 + plate[3] - STRAP, STRAP / 2, landing + 1.1)  # TV1.d, 0.42 past the cut

    tap = snap((bottom_tap + top_tap) / 2)
    side = snap(x0 + right - 1.0)
    stage.box("Metal5", side - 0.5, y0 + top - 0.5, side + 0.5, tap + 0.4)
    stage.stack(side, tap, "Metal1", "Metal5")
    cursor.y = y0 + bottom - 1.0


# ROWS

def substrate_tap(stage, left, bottom, right, top):
    stage.box("Activ", left, bottom, right, top)
    stage.box("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    stage.box("Metal1", left, bottom, right, top)
    count = int((right - left - 0.3) // 0.36)
    for index in range(count):
        x = left + 0.2 + index * 0.36
        y = (bottom + top) / 2 - 0.08
        stage.box("Cont", x, y, x + 0.16, y + 0.16)


def tap_row(stage, cursor, half):
    """A substrate tap strip across the row above it, joined to the vss spines at the end."""
    top = cursor.y
    bottom = top - TAP_HEIGHT
    substrate_tap(stage, -half, bottom, half, top)
    stage.taps.append((bottom, top, half))
    cursor.skip(TAP_HEIGHT + ROW_MARGIN)


def row_base(cursor, above):
    """The bottom of the active areas of a row whose tallest part reaches above over it."""
    return cursor.y - ROW_MARGIN - above


def mos_top(stage, section, kind="nmos"):
    part = stage.design[section]
    return stage.transistor(kind, part["w"], part["l"], part["ng"])["top"]


def varactors(stage, cursor, column):
    """The two varactors in one n-well under the straps, each gate on a strap contacted all along its top and every
    strip combed down to vtune. Returns the half width of the well."""
    part = stage.design["varactor"]
    device = stage.transistor("pmos", part["w"], part["l"], part["ng"])
    span, top = device["span"], device["top"]
    y = cursor.y - top - 0.7
    cursor.y = y - 2.45
    outer = DEVICE_GAP / 2 + span

    # WELL AND TIE
    stage.box("NWell", -outer - 1.0, y - 2.45, outer + 1.0, y + top + 0.6)
    stage.box("Activ", -outer - 0.55, y - 1.95, outer + 0.55, y - 1.15)
    stage.box("Metal1", -outer - 0.55, y - 2.05, outer + 0.55, y - 0.75)
    for index in range(int((2 * outer + 1.1 - 0.3) // 0.36)):
        x = -outer - 0.55 + 0.2 + index * 0.36
        stage.box("Cont", x, y - 1.63, x + 0.16, y - 1.47)

    for sign in (-1, 1):
        varactor = Device(stage, "pmos", -outer if sign < 0 else DEVICE_GAP / 2, y, part["w"], part["l"],
                          part["ng"], flip=sign < 0)
        for left, bottom, right, _ in device["strips"]:
            varactor.local("Metal1", left, -0.75, right, bottom)
        gates = device["gates"]
        for left, _, right, _ in gates:
            varactor.local("GatPoly", left, top, right, top + 0.7)
            u = (left + right) / 2
            varactor.local("Cont", u - 0.08, top + 0.42, u + 0.08, top + 0.58)
        varactor.local("GatPoly", gates[0][0] - 0.1, top + 0.3, gates[-1][2] + 0.1, top + 0.7)
        gate = varactor.local("Metal1", gates[0][0] - 0.1, top + 0.3, gates[-1][2] + 0.1, top + 0.7)
        reach(stage, "Metal1", gate, sign * column.strap, 0.35)
        stage.top_via(sign * column.strap, y + top + 0.5)

    # VTUNE
    stage.stack(-outer - 0.3, y - 1.55, "Metal1", "Metal3")
    stage.stack(outer + 0.3, y - 1.55, "Metal1", "Metal3")
    stage.edge_tracks += [(-1, y - 1.55, -outer - 0.3, "vtune"), (1, y - 1.55, outer + 0.3, None)]
    return outer + 1.0


def lag_cell(stage):
    lag = stage.design["lag"]
    return stage.pcell("rppd", {"w": size(lag["w"]), "l": size(lag["l"]), "b": 0})


def lag_resistor(stage, sign, x, gate):
    """A vertical rppd whose inner edge lies at sign * x, with its lower head level with the gate bar at gate.

    Returns the via points of its top and bottom terminals.
    """
    lag = stage.design["lag"]
    width, length = um(lag["w"]), um(lag["l"])
    left = x if sign > 0 else -x - width
    bottom = gate + 0.28
    stage.place(lag_cell(stage), left, bottom)
    centre_x = left + width / 2
    return (centre_x, bottom + length + 0.28), (centre_x, bottom - 0.28)


def pair_row(stage, cursor, column):
    """Both pairs in one row, the cross pair in the middle and the coupling pair outside it, outp's devices left of
    x = 0. The drains of a side share one bar, which the side's strap comes down to.

    Returns the devices by side and name, the outer x of the coupling devices and that of the lag resistors.
    """
    design = stage.design
    sizes = {name: stage.transistor("nmos", design[name]["w"] * design[name]["m"], design[name]["l"],
                                    design[name]["ng"] * design[name]["m"]) for name in ("cross", "coupling")}
    top = max(part["top"] for part in sizes.values())
    y = cursor.y - max(top + 0.55, lag_cell(stage).dbbox().top - 0.62)
    cursor.y = y - 1.1
    drain = top + 0.25
    cross_x = CROSS_GAP / 2
    coupling_x = cross_x + sizes["cross"]["span"] + PAIR_GAP

    devices = {}
    for sign in (-1, 1):
        for name, inner in (("cross", cross_x), ("coupling", coupling_x)):
            part = design[name]
            span = sizes[name]["span"]
            x = -inner - span if sign < 0 else inner
            devices[sign, name] = PairDevice(stage, x, y, part["w"] * part["m"], part["l"], part["ng"] * part["m"],
                                             flip=sign < 0, drain=drain)
        bars = [devices[sign, name].drain for name in ("cross", "coupling")]
        bar = stage.box("Metal1", min(bar[0] for bar in bars), bars[0][1], max(bar[2] for bar in bars), bars[0][3])
        reach(stage, "Metal1", bar, sign * column.strap, 0.35)
        stage.top_via(sign * column.strap, devices[sign, "cross"].drain_y)

    # TANK CROSSING
    # Each tank node leaves its drain bar at the inner end and runs under the middle to the far cross gate. The two
    # paths are alike but for the height of their Metal3 legs, so both have the same length on each layer.
    near, far = 0.5, CROSS_GAP / 2 - 0.7
    low = y + top / 2 - 0.35
    for sign, level in ((-1, low), (1, low + 0.7)):
        own, other = devices[sign, "cross"], devices[-sign, "cross"]
        reach(stage, "Metal1", own.drain, sign * near, 0.2)
        reach(stage, "Metal1", other.gate, -sign * far, 0.2)
        stage.via("Metal2", sign * near, own.drain_y)
        stage.wire("Metal2", sign * near, own.drain_y, sign * near, level, 0.39)
        stage.via("Metal3", sign * near, level)
        stage.wire("Metal3", sign * near, level, -sign * far, level, 0.3)
        stage.via("Metal3", -sign * far, level)
        stage.wire("Metal2", -sign * far, level, -sign * far, other.gate_y, 0.39)
        stage.via("Metal2", -sign * far, other.gate_y)

    # LAG RESISTORS
    outer = coupling_x + sizes["coupling"]["span"] + LAG_GAP
    width = outer + um(design["lag"]["w"])
    for sign, net in ((-1, "inp"), (1, "inn")):
        upper, lower = lag_resistor(stage, sign, outer, devices[sign, "coupling"].gate_y)
        gate = devices[sign, "coupling"].gate
        reach(stage, "Metal1", gate, lower[0], 0.25)
        stage.stack(upper[0], upper[1], "Metal1", "Metal3")
        stage.edge_tracks.append((sign, upper[1], upper[0], net))
    return devices, outer - LAG_GAP, width


def build(design):
    stage = Stage(design)

    # TANK INDUCTOR
    keepout, pins = inductor(stage)

    # GUARD RING
    ring, corner = guard_ring(stage, keepout, 2.0, 1.0)
    ring_middle = ring.bottom + 0.5
    stage.label("Metal1", 0.4 * corner, ring.bottom, 0.4 * corner + 1.0, ring.bottom + 1.0, "vss")

    # LEADS
    column = Column(stage)
    top = ring.bottom - 1.0
    vdd_lead(stage, pins)
    tank_leads(stage, pins, top, column.strap)
    cursor = Cursor(top - STRAP - 1.0)

    # KICK CAPS AND BANK
    half = column.plate + 0.5
    kick_caps(stage, cursor, column)
    channel(stage, cursor, half)
    for bit in range(design["bank"]["bits"]):
        bank_bit(stage, cursor, column, bit)
        channel(stage, cursor, half)

    # VARACTORS
    widest = varactors(stage, cursor, column)
    cursor.skip(1.0)

    # PAIRS
    devices, inner, width = pair_row(stage, cursor, column)
    widest = max(widest, width)
    for sign in (-1, 1):
        strap = sign * column.strap
        stage.box("TopMetal1", strap - STRAP / 2, top, strap + STRAP / 2, devices[sign, "cross"].drain_y - 1.05)
    cursor.skip(ROW_MARGIN)
    tap_row(stage, cursor, inner + 0.5)

    # SOURCES
    # Each pair's sources come down from both of its devices to one Metal3 line, which runs on to its enable switch.
    lines = {"cross": cursor.track(), "coupling": cursor.track()}
    for sign in (-1, 1):
        for name, line in lines.items():
            device = devices[sign, name]
            x = device.middle()
            stage.wire("Metal2", x, device.source_y, x, line, 0.3)
            stage.via("Metal3", x, line)

    # ENABLE SWITCHES
    enable = cursor.track()
    top = max(mos_top(stage, "switch_cross"), mos_top(stage, "switch_coupling"))
    y = row_base(cursor, top + 1.05)
    cursor.y = y - 1.05 - ROW_MARGIN
    switches = {}
    for sign, section, name in ((-1, "switch_cross", "cross"), (1, "switch_coupling", "coupling")):
        part = design[section]
        span = stage.transistor("nmos", part["w"], part["l"], part["ng"])["span"]
        device = Mos(stage, "nmos", -DEVICE_GAP / 2 - span if sign < 0 else DEVICE_GAP / 2, y, part["w"], part["l"],
                     part["ng"], flip=sign < 0)
        switches[sign] = device

        # The riser meets the line under one of the pair's own drops where the switch's drain bar comes within a
        # micrometre of it, so that no two vias on the line stand closer than their rule.
        drops = [devices[side, name].middle() for side in (-1, 1)]
        drain = min((x for x in drops if device.up[0] - 1.0 <= x <= device.up[2] + 1.0),
                    key=lambda x: abs(x - centre(device.up)[0]), default=centre(device.up)[0])
        reach(stage, "Metal1", device.up, drain, 0.2)
        stage.riser(drain, device.up_y, lines[name])
        stage.riser(device.gate_x(), device.gate_y(), enable)
        stage.track(lines[name], min(drops + [drain]), max(drops + [drain]))
    stage.track(enable, switches[-1].gate_x(), switches[1].gate_x())
    stage.edge_tracks.append((-1, enable, switches[-1].gate_x(), "en"))

    # TAILS
    bias = cursor.track()
    top = max(mos_top(stage, "tail_cross"), mos_top(stage, "tail_coupling"))
    y = row_base(cursor, top + 1.05)
    tails = {}
    for sign, section in ((-1, "tail_cross"), (1, "tail_coupling")):
        part = design[section]
        span = stage.transistor("nmos", part["w"], part["l"], part["ng"])["span"]
        device = Mos(stage, "nmos", -DEVICE_GAP / 2 - span if sign < 0 else DEVICE_GAP / 2, y, part["w"], part["l"],
                     part["ng"], flip=sign < 0)
        tails[sign] = device
        stage.riser(device.gate_x(), device.gate_y(), bias)
        switch = switches[sign]
        start, end = snap(centre(switch.down)[0]), snap(centre(device.up)[0])
        stage.via("Metal2", start, switch.down_y)
        stage.wire("Metal2", start, switch.down_y, end, switch.down_y, 0.3)
        stage.via("Metal2", end, device.up_y)
        stage.wire("Metal2", end, switch.down_y, end, device.up_y, 0.3)
    stage.track(bias, tails[-1].gate_x(), tails[1].gate_x())
    stage.edge_tracks.append((-1, bias, tails[-1].gate_x(), "nbias"))

    # The tails' source bars sit on the tap strip below them.
    cursor.y = y - 1.05
    half = max(abs(tails[-1].left), tails[1].right) + 0.5
    tap_row(stage, cursor, half)

    # COMMON-SOURCE CAPACITOR
    source_cap(stage, cursor, lines["coupling"])

    # VSS SPINES
    # Every tap strip reaches out to a Metal2 spine on each side, which rises to the guard ring's bottom edge.
    circuit = pya.Region()
    for layer in ("Activ", "GatPoly", "Metal2"):
        circuit += pya.Region(stage.top.begin_shapes_rec(stage.layers[layer]))
    below = pya.DBox(-1e4, -1e4, 1e4, ring.bottom - 0.5).to_itype(stage.layout.dbu)
    used = (circuit & pya.Region(below)).bbox().to_dtype(stage.layout.dbu)
    spine = snap(max(-used.left, used.right, widest) + 1.0)
    lowest = min(bottom for bottom, _, _ in stage.taps)
    land = min(spine, corner - 1.0)
    for sign in (-1, 1):
        stage.wire("Metal2", sign * spine, ring_middle, sign * spine, (lowest + stage.taps[-1][1]) / 2, 0.5)
        stage.wire("Metal2", sign * land, ring_middle, sign * spine, ring_middle, 0.5)
        stage.via("Metal2", sign * land, ring_middle)
        for bottom, top, half in stage.taps:
            stage.box("Metal1", sign * half, bottom, sign * (spine + 0.25), top)
            stage.via("Metal2", sign * spine, (bottom + top) / 2)

    # CONTROL PINS
    # A line on Metal2 changes to Metal3 before it crosses the spine.
    edge = snap(spine + 1.5)
    for sign, y, x, net, *layer in stage.edge_tracks:
        if layer:
            stage.wire(layer[0], x, y, sign * (spine - 1.0), y, CONTROL_TRACK)
            stage.via("Metal3", sign * (spine - 1.0), y)
            x = sign * (spine - 1.0)
        stage.track(y, x, sign * edge)
        if net is None:
            continue
        outer = sign * (edge + CONTROL_TRACK / 2)
        stage.label("Metal3", outer - sign * 0.5, y - CONTROL_TRACK / 2, outer, y + CONTROL_TRACK / 2, net)
    stage.tidy()
    return stage


def octagon(left, bottom, right, top, cut):
    points = [(left + cut, bottom), (right - cut, bottom), (right, bottom + cut), (right, top - cut),
              (right - cut, top), (left + cut, top), (left, top - cut), (left, bottom + cut)]
    return pya.Region(pya.DPolygon([pya.DPoint(snap(x), snap(y)) for x, y in points]).to_itype(0.001))


def guard_ring(stage, keepout, gap, width):
    """A closed p+ substrate ring that follows the octagonal keep-out at gap, with contacts and a Metal1 strap.

    The ring is drawn from its own corner points rather than by sizing the keep-out, because sizing a
    45 degree edge puts its ends off the 5 nm grid. Returns the ring's box and the keep-out's corner x.
    """
    dbu = stage.layout.dbu
    box = keepout.bbox().to_dtype(dbu)
    corner = max(point.x for polygon in keepout.each() for point in polygon.each_point_hull()
                 if point.y == keepout.bbox().bottom)
    cut = box.right - corner * dbu

    def grown(distance):
        return octagon(box.left - distance, box.bottom - distance, box.right + distance, box.top + distance,
                       snap(cut + distance * (2 - 2 ** 0.5)))

    ring = grown(gap + width) - grown(gap)
    for layer, shape in (("Activ", ring), ("pSD", grown(gap + width + 0.1) - grown(gap - 0.1))):
        stage.top.shapes(stage.layers[layer]).insert(shape)

    # The Metal1 strap is cut at the top, so it is no shorted turn around the coil. The p+ ring
    # stays closed, and its own resistance keeps the eddy current small.
    cut = pya.Region(pya.DBox(-0.5, box.top, 0.5, box.top + gap + width + 1.0).to_itype(dbu))
    strap = ring - cut
    stage.top.shapes(stage.layers["Metal1"]).insert(strap)

    # Contacts fill the strap on a 0.36 um pitch, at least 0.1 um inside its edges.
    contact = stage.layout.create_cell("ring_contact")
    contact.shapes(stage.layers["Cont"]).insert(pya.Box(100, 100, 260, 260))
    stage.top.fill_region(strap, contact.cell_index(), pya.Box(0, 0, 360, 360), pya.Point(0, 0))
    for instance in list(stage.top.each_inst()):
        if instance.cell_index == contact.cell_index():
            instance.flatten()
    stage.layout.delete_cell(contact.cell_index())
    return ring.bbox().to_dtype(dbu), corner * dbu


if __name__ == "__main__":
    try:
        design = load(DESIGN)
    except ConfigError as error:
        fail(str(error))
    if design["bank"]["bits"] != DRAWN_BITS:
        fail(f"{DESIGN} asks for a {design['bank']['bits']}-bit bank, but the schematic is drawn with "
             f"{DRAWN_BITS} bits (band0 to band{DRAWN_BITS - 1})")
    stage = build(design)
    for cell in stage.layout.top_cells():
        if cell.cell_index() != stage.top.cell_index():
            fail(f"cell {cell.name} is drawn but not placed")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    stage.layout.write(OUTPUT)
