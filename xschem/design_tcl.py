"""Writes the design point as a Tcl array for xschem's tcleval attributes, after the schema's check."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from valphi.design import load  # noqa: E402
from valphi.errors import ConfigError  # noqa: E402

source, target = sys.argv[1:3]
try:
    design = load(source)
except ConfigError as error:
    sys.exit(f"valphi: {error}")

entries = []
for group, values in design.items():
    if isinstance(values, dict):
        entries += [f"{group},{key} {value!r}" for key, value in values.items() if isinstance(value, (int, float))]

# BANK BITS
# Bit k holds 2**k units a side and a switch of 2**k unit widths.
bank = design["bank"]
for bit in range(bank["bits"]):
    count = 2 ** bit
    entries += [f"bank,units{bit} {count}", f"bank,switch_w{bit} {bank['switch_w'] * count!r}",
                f"bank,switch_ng{bit} {bank['switch_ng'] * count}"]

# KICK BUFFERS
# Inverter k of each kick buffer (1 to 3 after the first) is chain<k> logic inverters wide, in fingers of the logic's
# widths.
kick, logic = design["kick"], design["logic"]
for index in range(1, 4):
    count = kick[f"chain{index}"]
    entries += [f"kick,n_w{index} {logic['n_w'] * count:.6g}", f"kick,p_w{index} {logic['p_w'] * count:.6g}",
                f"kick,ng{index} {count}"]

with open(target, "w") as file:
    file.write(f"# generated from {source} by xschem/design_tcl.py\n")
    file.write("array set ::dp {\n" + "\n".join(f"  {entry}" for entry in entries) + "\n}\n")
