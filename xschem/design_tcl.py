"""Writes the design point as a Tcl array for xschem's tcleval attributes."""

import sys
import tomllib

source, target = sys.argv[1:3]
with open(source, "rb") as file:
    design = tomllib.load(file)

entries = []
for group, values in design.items():
    if isinstance(values, dict):
        entries += [f"{group},{key} {value!r}" for key, value in values.items() if isinstance(value, (int, float))]

with open(target, "w") as file:
    file.write(f"# generated from {source} by xschem/design_tcl.py\n")
    file.write("array set ::dp {\n" + "\n".join(f"  {entry}" for entry in entries) + "\n}\n")
