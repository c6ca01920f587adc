import os

import pya

# klayout -zz -rd out=FOLDER -r extract_cases.py (KLAYOUT_PATH at the kit's klayout folder)
out = globals().get("out", "build/cases/extract")
os.makedirs(out, exist_ok=True)

LEADS = {"a": ((126, 0), (-9.6, -8.0, -4.6, -0.5)), "c": ((134, 0), (-2.5, -8.0, 2.5, -0.5)), "b": ((126, 0), (4.6, -8.0, 9.6, -0.5))}


def case(name, inductor=True, labelled=("a", "b", "c")):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("tank")
    if inductor:
        coil = layout.create_cell("inductor3", "SG13_dev", {"w": "5u", "s": "2.1u", "d": "60u", "nr_r": 2})
        top.insert(pya.DCellInstArray(coil.cell_index(), pya.DTrans(0, 0)))
    for net, (layer, box) in LEADS.items():
        top.shapes(layout.layer(*layer)).insert(pya.DBox(*box))
        if net in labelled:
            top.shapes(layout.layer(layer[0], 2)).insert(pya.DBox(box[0], -7.0, box[2], -5.0))
            top.shapes(layout.layer(layer[0], 25)).insert(pya.DText(net, (box[0] + box[2]) / 2, -6.0))

    # SUBSTRATE TAP
    top.shapes(layout.layer(1, 0)).insert(pya.DBox(-90, -10, -88, -8))
    top.shapes(layout.layer(14, 0)).insert(pya.DBox(-90.2, -10.2, -87.8, -7.8))
    top.shapes(layout.layer(6, 0)).insert(pya.DBox(-89.08, -9.08, -88.92, -8.92))
    top.shapes(layout.layer(8, 0)).insert(pya.DBox(-90, -10, -88, -8))
    top.shapes(layout.layer(8, 2)).insert(pya.DBox(-90, -10, -88, -8))
    top.shapes(layout.layer(8, 25)).insert(pya.DText("vss", -89, -9))
    layout.write(os.path.join(out, f"{name}.gds"))


case("tank")
case("unlabelled", labelled=("a", "c"))
case("bare", inductor=False)
