import os
import sys
import tomllib

import pya

GRID = 0.005
DESIGN = os.environ.get("DESIGN", "design/lcvco16.toml")
OUTPUT = os.environ.get("OUTPUT", "build/gds/lcvco16_stage.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "IND": (27, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
VIA_BELOW = {"Metal2": ("Via1", "Metal1"), "Metal3": ("Via2", "Metal2"), "Metal4": ("Via3", "Metal3"), "Metal5": ("Via4", "Metal4")}

with open(DESIGN, "rb") as file:
    design = tomllib.load(file)


def um(value):
    return value * 1e6


def snap(value):
    return round(value / GRID) * GRID


class Stage:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lcvco16_stage")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            sys.exit("lcvco16_stage: the SG13_dev PCell library did not load (is KLAYOUT_PATH set?)")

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

    def pcell(self, name, x, y, parameters):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            sys.exit(f"lcvco16_stage: PCell {name} was not created")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        return cell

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

    def stack(self, bottom, top, x, y, columns=2, rows=2):
        self.pcell("via_stack", x, y, {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                                        "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1})

    # DEVICES

    def mos(self, kind, x, y, w, l, ng):
        """A multi-finger device with its gates strapped on the left, drains combed up and sources combed down.

        Returns the Metal1 gate pad, drain bar and source bar as boxes, and the right edge of the device.
        The PCell puts its contact strips 0.38 um plus a gate length apart, starting 0.07 um in.
        """
        self.pcell(kind, x, y, {"w": f"{um(w):.3f}u", "l": f"{um(l):.3f}u", "ng": ng})
        finger, length = um(w / ng), um(l)
        pitch = length + 0.38
        strips = [x + 0.07 + index * pitch for index in range(ng + 1)]
        gates = [x + 0.34 + index * pitch for index in range(ng)]

        # GATE STRAP
        top = y + finger
        for left in gates:
            self.box("GatPoly", left, top, left + length, top + 0.55)
        self.box("GatPoly", x - 0.65, top + 0.25, gates[-1] + length, top + 0.55)
        self.box("Cont", x - 0.53, top + 0.32, x - 0.37, top + 0.48)
        gate = self.box("Metal1", x - 0.70, top + 0.25, x - 0.25, top + 0.55)

        # DRAIN AND SOURCE COMBS
        drains, sources = strips[1::2], strips[0::2]
        for left in drains:
            self.box("Metal1", left, top, left + 0.16, top + 1.05)
        for left in sources:
            self.box("Metal1", left, y - 1.05, left + 0.16, y)
        drain = self.box("Metal1", min(drains[0], drains[-1] - 0.17), top + 0.75, max(drains[-1] + 0.16, drains[0] + 0.33), top + 1.05)
        source = self.box("Metal1", sources[0], y - 1.05, sources[-1] + 0.16, y - 0.75)
        return {"gate": gate, "drain": drain, "source": source, "right": x + span(ng, l)}


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def abba(stage, y, group, nets, buses):
    """Two halves of each device of a pair in one common-centroid row (A B B A), between two dummies.

    nets gives the drain and gate net of A and of B, buses the height of each net's Metal3 bus.
    Every source and both dummies sit on one source bar, which is returned with the bus ends of every net.
    """
    w, l, ng = design[group]["w"], design[group]["l"], design[group]["ng"]
    width = span(ng, l)
    pitch = width + 1.6
    order = "DABBAD"
    first = -((len(order) - 1) * pitch + width) / 2
    risers = {net: [] for net in buses}
    sources = []
    for index, side in enumerate(order):
        device = stage.mos("nmos", first + index * pitch, y, w, l, ng)
        sources.append(device["source"])
        if side == "D":
            dummy(stage, device)
            continue
        drain, gate = nets[side]
        for net, box in ((drain, device["drain"]), (gate, device["gate"])):
            risers[net].append(riser(stage, box, buses[net]))
    source = stage.box("Metal1", sources[0][0], sources[0][1], sources[-1][2], sources[0][3])
    return source, risers


def dummy(stage, device):
    """Gate and drain of a dummy tied to its source bar on Metal1."""
    gate, drain, source = device["gate"], device["drain"], device["source"]
    stage.box("Metal1", gate[0], source[1], gate[0] + 0.25, gate[3])
    stage.box("Metal1", gate[0], source[1], source[0], source[3])
    right = device["right"] + 0.3
    stage.box("Metal1", drain[0], drain[1], right + 0.3, drain[3])
    stage.box("Metal1", right, source[1], right + 0.3, drain[3])
    stage.box("Metal1", source[2], source[1], right + 0.3, source[3])


def bus(stage, height, xs):
    stage.wire("Metal3", min(xs), height, max(xs), height, 0.5)


def riser(stage, box, height):
    """A Metal2 riser from a Metal1 pad or bar up or down to a Metal3 bus at height; returns its x."""
    x, y = centre(box)
    stage.via("Metal2", x, y)
    stage.wire("Metal2", x, y, x, height, 0.3)
    stage.via("Metal3", x, height)
    return x


def strap(stage, x, top, bottom):
    """A Metal2 strap between two Metal1 bars at x."""
    stage.via("Metal2", x, top)
    stage.via("Metal2", x, bottom)
    stage.wire("Metal2", x, top, x, bottom, 0.3)


def span(ng, l):
    """Width of a device's active area with ng fingers of length l."""
    return um(ng * (l + 0.38e-6)) + 0.30


def build():
    stage = Stage()
    inductor = design["inductor"]

    # TANK INDUCTOR
    stage.pcell("inductor3", 0, 0, {"w": f"{um(inductor['w']):.3f}u", "s": f"{um(inductor['s']):.3f}u",
                                     "d": f"{um(inductor['d']):.3f}u", "nr_r": inductor["nr_r"]})
    keepout = pya.Region(stage.top.begin_shapes_rec(stage.layers["IND"])).merged()
    lead = 7.1
    stage.box("TopMetal1", -lead - 2.5, -12.0, -lead + 2.5, -0.5)
    stage.box("TopMetal1", lead - 2.5, -12.0, lead + 2.5, -0.5)
    stage.box("TopMetal2", -2.5, -6.0, 2.5, -0.5)
    stage.label("TopMetal2", -2.5, -6.0, 2.5, -4.0, "vdd")
    stage.label("TopMetal1", -lead - 2.5, -6.0, -lead + 2.5, -4.0, "outp")
    stage.label("TopMetal1", lead - 2.5, -6.0, lead + 2.5, -4.0, "outn")

    # GUARD RING
    ring = guard_ring(stage, keepout, 2.0, 1.0)
    ring_bottom = ring.bottom + 0.5
    stage.label("Metal1", 15.0, ring.bottom, 16.0, ring.bottom + 1.0, "vss")

    # TANK NODE TRUNKS
    trunk_bottom = -35.0
    for x in (-lead, lead):
        stage.stack("Metal4", "TopMetal1", x, -11.0, 2, 2)
        stage.wire("Metal4", x, -11.0, x, trunk_bottom, 1.0)

    # CROSS PAIR
    cross_buses = {"outp": -16.5, "outn": -15.5}
    xs_bar, risers = abba(stage, -20.0, "cross", {"A": ("outp", "outn"), "B": ("outn", "outp")}, cross_buses)
    bus(stage, cross_buses["outp"], risers["outp"] + [-lead])
    bus(stage, cross_buses["outn"], risers["outn"] + [lead])
    stage.via("Metal4", -lead, cross_buses["outp"])
    stage.via("Metal4", lead, cross_buses["outn"])

    # COUPLING PAIR
    coupling_buses = {"outp": -26.5, "outn": -25.5, "gp": -24.5, "gn": -23.5}
    cs_bar, risers = abba(stage, -30.0, "coupling", {"A": ("outp", "gp"), "B": ("outn", "gn")}, coupling_buses)
    bus(stage, coupling_buses["outp"], risers["outp"] + [-lead])
    bus(stage, coupling_buses["outn"], risers["outn"] + [lead])
    stage.via("Metal4", -lead, coupling_buses["outp"])
    stage.via("Metal4", lead, coupling_buses["outn"])
    bus(stage, coupling_buses["gp"], risers["gp"] + [-14.0])
    bus(stage, coupling_buses["gn"], risers["gn"] + [14.0])

    # LAG RESISTORS
    edge = 72.0
    for sign, gate_bus, net in ((-1, coupling_buses["gp"], "inp"), (1, coupling_buses["gn"], "inn")):
        lag = design["lag"]
        x = -15.0 if sign < 0 else 13.0
        stage.pcell("rppd", x, -25.0, {"w": f"{um(lag['w']):.3f}u", "l": f"{um(lag['l']):.3f}u"})
        terminal = x + 1.0
        stage.via("Metal2", sign * 14.0, -24.22)
        stage.via("Metal3", sign * 14.0, -24.22)
        stage.wire("Metal3", sign * 14.0, -24.22, sign * 14.0, gate_bus, 0.5)
        stage.via("Metal2", terminal, -25.28)
        stage.wire("Metal2", terminal, -25.28, terminal, -32.5, 0.3)
        stage.via("Metal3", terminal, -32.5)
        far = sign * edge
        stage.wire("Metal3", terminal, -32.5, far, -32.5, 0.5)
        stage.label("Metal3", far - 0.25, -32.75, far + 0.25, -32.25, net)

    # TAILS AND ENABLE SWITCHES
    tail, switch = design["tail"], design["switch"]
    tails = {}
    tail_width = span(tail["ng"], tail["l"])
    for name, x, bar, link in (("x", -1.0 - tail_width, xs_bar, -6.0), ("c", 1.0, cs_bar, 4.2)):
        device = stage.mos("nmos", x, -42.0, tail["w"], tail["l"], tail["ng"])
        tails[name] = device
        strap(stage, link, centre(bar)[1], centre(device["drain"])[1])
    nbias = [riser(stage, device["gate"], -36.5) for device in tails.values()]
    bus(stage, -36.5, nbias + [-edge])
    stage.label("Metal3", -edge - 0.25, -36.75, -edge + 0.25, -36.25, "nbias")

    enable, switches = [], []
    switch_width = span(switch["ng"], switch["l"])
    for name, x, link in (("x", -1.0 - switch_width, -7.0), ("c", 1.0, 6.5)):
        device = stage.mos("nmos", x, -50.0, switch["w"], switch["l"], switch["ng"])
        switches.append(device)
        strap(stage, link, centre(tails[name]["source"])[1], centre(device["drain"])[1])
        enable.append(riser(stage, device["gate"], -45.5))
    bus(stage, -45.5, enable + [-edge])
    stage.label("Metal3", -edge - 0.25, -45.75, -edge + 0.25, -45.25, "en")
    substrate_tap(stage, switches[0]["source"][0] - 0.5, -53.0, switches[1]["source"][2] + 0.5, -52.0)
    stage.box("Metal1", switches[0]["source"][0], -52.0, switches[1]["source"][2], switches[0]["source"][3])
    stage.box("Metal1", -13.1, -53.0, switches[0]["source"][0], -52.0)
    ground(stage, -12.8, -52.5, ring_bottom)

    # VARACTORS
    varactor = design["varactor"]
    tune = []
    for sign in (-1, 1):
        width = span(varactor["ng"], varactor["l"])
        x = -26.0 if sign < 0 else 26.0 - width
        device = stage.mos("pmos", x, -40.0, varactor["w"], varactor["l"], varactor["ng"])
        right = x + width
        stage.box("Metal1", device["drain"][0], device["drain"][1], right + 0.62, device["drain"][3])
        stage.box("Metal1", device["source"][0], device["source"][1], right + 0.62, device["source"][3])
        stage.box("Metal1", right + 0.32, device["source"][1], right + 0.62, device["drain"][3])
        stage.box("Activ", right + 1.0, -40.0, right + 2.0, -39.0)
        for cx in (right + 1.2, right + 1.64):
            for cy in (-39.8, -39.36):
                stage.box("Cont", cx, cy, cx + 0.16, cy + 0.16)
        stage.box("Metal1", right + 0.32, -40.0, right + 2.0, -39.0)
        stage.box("NWell", x - 0.5, -41.0, right + 2.5, -38.5)
        stage.via("Metal2", right + 0.47, centre(device["source"])[1])
        stage.wire("Metal2", right + 0.47, centre(device["source"])[1], right + 0.47, -44.0, 0.3)
        stage.via("Metal3", right + 0.47, -44.0)
        tune.append(right + 0.47)
        x = riser(stage, device["gate"], trunk_bottom + 0.5)
        stage.wire("Metal3", x, trunk_bottom + 0.5, sign * lead, trunk_bottom + 0.5, 0.5)
        stage.via("Metal4", sign * lead, trunk_bottom + 0.5)
    bus(stage, -44.0, tune + [-edge])
    stage.label("Metal3", -edge - 0.25, -44.25, -edge + 0.25, -43.75, "vtune")

    # CAPACITOR BANK
    bank = design["bank"]
    size = um(bank["cap_w"])
    band_buses = [-27.5, -28.5, -29.5]
    switch_x = [-21.5, -32.0, -61.0]
    bands = [[] for _ in range(bank["bits"])]
    for sign in (-1, 1):
        caps = [-22.0 - 8.0 * index for index in range(2 ** bank["bits"] - 1)]
        if sign > 0:
            caps = [-(x + size) for x in caps]
        for x in caps:
            stage.pcell("cmim", x, -12.5, {"w": f"{size:.3f}u", "l": f"{um(bank['cap_l']):.3f}u"})
        outer = min(caps) if sign < 0 else max(caps) + size
        stage.box("TopMetal1", sign * (lead + 2.5), -11.0, outer, -9.0)
        first, rail = 0, []
        for bit in range(bank["bits"]):
            group = caps[first:first + 2 ** bit]
            first += 2 ** bit
            ng = bank["switch_ng"] * 2 ** bit
            width = span(ng, bank["switch_l"])
            x = switch_x[bit] if sign < 0 else -switch_x[bit] - width
            device = stage.mos("nmos", x, -22.0, bank["switch_w"] * 2 ** bit, bank["switch_l"], ng)
            drop = centre(device["drain"])[0]
            for cap in group:
                middle = cap + size / 2
                stage.box("Metal5", middle - 0.5, -15.5, middle + 0.5, -12.5)
                for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
                    stage.via(metal, middle, -15.2)
                stage.wire("Metal1", middle, -15.2, middle, -17.15, 0.3)
            reach = [cap + size / 2 for cap in group] + [drop]
            stage.wire("Metal1", min(reach), -17.15, max(reach), -17.15, 0.3)
            stage.wire("Metal1", drop, -17.15, drop, device["drain"][3] - 0.15, 0.3)
            substrate_tap(stage, device["source"][0] - 0.3, -25.0, device["source"][2] + 0.3, -24.0)
            stage.box("Metal1", device["source"][0] - 0.3, -25.0, device["source"][2] + 0.3, device["source"][3])
            rail.extend([device["source"][0] - 0.3, device["source"][2] + 0.3])
            bands[bit].append(riser(stage, device["gate"], band_buses[bit]))
        stage.box("Metal1", min(rail + [sign * 23.2]), -25.0, max(rail + [sign * 23.2]), -24.0)
        ground(stage, sign * 23.5, -24.5, ring_bottom)
    for bit, xs in enumerate(bands):
        bus(stage, band_buses[bit], xs + [-edge])
        stage.label("Metal3", -edge - 0.25, band_buses[bit] - 0.25, -edge + 0.25, band_buses[bit] + 0.25, f"band{bit}")
    return stage


def octagon(left, bottom, right, top, cut):
    points = [(left + cut, bottom), (right - cut, bottom), (right, bottom + cut), (right, top - cut),
              (right - cut, top), (left + cut, top), (left, top - cut), (left, bottom + cut)]
    return pya.Region(pya.DPolygon([pya.DPoint(snap(x), snap(y)) for x, y in points]).to_itype(0.001))


def guard_ring(stage, keepout, gap, width):
    """A closed p+ substrate ring that follows the octagonal keep-out at gap, with contacts and a Metal1 strap.

    The ring is drawn from its own corner points rather than by sizing the keep-out, because sizing a
    45 degree edge puts its ends off the 5 nm grid.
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
    return ring.bbox().to_dtype(dbu)


def ground(stage, x, bottom, top):
    """A Metal2 strap from a vss rail on Metal1 up to the guard ring."""
    stage.via("Metal2", x, bottom)
    stage.via("Metal2", x, top)
    stage.wire("Metal2", x, bottom, x, top, 0.4)


def substrate_tap(stage, left, bottom, right, top):
    stage.box("Activ", left, bottom, right, top)
    stage.box("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    stage.box("Metal1", left, bottom, right, top)
    count = int((right - left - 0.3) // 0.36)
    for index in range(count):
        x = left + 0.2 + index * 0.36
        y = (bottom + top) / 2 - 0.08
        stage.box("Cont", x, y, x + 0.16, y + 0.16)


if __name__ == "__main__":
    stage = build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    stage.layout.write(OUTPUT)
