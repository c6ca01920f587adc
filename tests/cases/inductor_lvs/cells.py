import os

import pya
from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD

# klayout -zz -rd out=build/study/inductor_lvs -r cells.py
out = os.path.abspath(globals().get("out", "build/study/inductor_lvs"))
os.makedirs(out, exist_ok=True)

TANK = {"w": "5u", "s": "2.1u", "d": "60u", "nr_r": 2}

PLAIN = pya.DTrans()
R90 = pya.DTrans(pya.DTrans.R90, pya.DVector(0, 80))
R180 = pya.DTrans(pya.DTrans.R180, pya.DVector(0, 0))

# file: (top cell, substrate tap, [(pcell, parameters, placement)])
CASES = {
    "ind2": ("ind2", True, [("inductor2", {"w": "5u", "s": "2.1u", "d": "60u", "nr_r": 1}, PLAIN)]),
    "ind3_tank": ("ind3_tank", True, [("inductor3", TANK, PLAIN)]),
    "ind3_tank_notap": ("ind3_tank", False, [("inductor3", TANK, PLAIN)]),
    "ind3_dmin": ("ind3_dmin", True, [("inductor3", {"w": "5u", "s": "2.1u", "d": "40u", "nr_r": 2}, PLAIN)]),
    "ind3_pair": ("ind3_pair", True, [("inductor3", TANK, PLAIN), ("inductor3", TANK, pya.DTrans(pya.DVector(200, 0)))]),
    "ind3_r90": ("ind3_r90", True, [("inductor3", TANK, R90)]),
    "ind3_r180": ("ind3_r180", True, [("inductor3", TANK, R180)]),
}

TM1_TEXT = (126, 25)
TM2_TEXT = (134, 25)

# SUBSTRATE TAP
TAP = [
    ((1, 0), pya.DBox(-0.5, -0.5, 0.5, 0.5)),      # Activ
    ((14, 0), pya.DBox(-0.7, -0.7, 0.7, 0.7)),     # pSD
    ((6, 0), pya.DBox(-0.08, -0.08, 0.08, 0.08)),  # Cont
    ((8, 0), pya.DBox(-0.3, -0.3, 0.3, 0.3)),      # Metal1
]
TAP_PLACE = pya.DVector(-90, -8)


def port_labels(layout, cell, pcell):
    # LVS labels sit just below the IND edge, on the metal that leaves the device
    labels = []
    for shape in cell.shapes(layout.find_layer(27, 25)).each():
        text = shape.dtext
        if pcell == "inductor2" or text.string == "LC":
            layer = TM2_TEXT
        else:
            layer = TM1_TEXT
        labels.append((text.string, text.x, layer))
    return labels


# MINIMUM DIAMETER
for w, s, turns in [(5, 2.1, 2), (2, 2.1, 2), (5, 2.1, 1)]:
    print("inductor_minD w=%g s=%g nr_r=%d: d >= %g um" % (w, s, turns, inductor_minD(w, s, turns, 0.01)))

# LAYOUTS
for name, (top_name, tap, devices) in CASES.items():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(top_name)
    for index, (pcell, params, place) in enumerate(devices):
        cell = layout.create_cell(pcell, "SG13_dev", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), place))
        suffix = str(index + 1) if len(devices) > 1 else ""
        for port, x, (layer, datatype) in port_labels(layout, cell, pcell):
            target = top.shapes(layout.layer(layer, datatype))
            spot = place * pya.DPoint(x, -0.5)
            target.insert(pya.DText(port + suffix, pya.DTrans(spot - pya.DPoint())))

    if tap:
        for (layer, datatype), box in TAP:
            top.shapes(layout.layer(layer, datatype)).insert(box.moved(TAP_PLACE))
        top.shapes(layout.layer(8, 25)).insert(pya.DText("sub", pya.DTrans(TAP_PLACE)))

    layout.write(os.path.join(out, name + ".gds"))
    print("wrote %s.gds, top cell %s, %s" % (name, top_name, top.dbbox()))
    for pcell, params, place in devices[:1]:
        cell = layout.cell(pcell)
        notes = [shape.dtext.string for shape in cell.shapes(layout.find_layer(63, 0)).each()]
        ports = ", ".join("%s x=%g" % (port, x) for port, x, layer in port_labels(layout, cell, pcell))
        print("  %s d=%s, annotation:%s" % (pcell, params["d"], " ".join(notes[-1].split())))
        print("  ports %s" % ports)
