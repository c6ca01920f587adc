"""Fails a netlist that xschem wrote without its cell, with a missing symbol or with a value it could not fill."""

import re
import sys
from pathlib import Path


def faults(text, first):
    """What is wrong with a netlist; first is the pattern of the line that must be there."""
    found = []
    if not re.search(first, text, re.M):
        found.append("no " + first.strip("^").replace("\\", ""))
    if "IS MISSING" in text:
        found.append("a symbol IS MISSING (is PDK=ihp-sg13g2 set?)")
    unfilled = re.search(r"^[^*].*?(\S+)=\?", text, re.M)
    if unfilled:
        found.append(f"{unfilled.group(1)} has no value (=?)")
    return found


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        print("usage: check_netlist.py NETLIST FIRST-LINE-PATTERN", file=sys.stderr)
        return 2
    path, first = Path(arguments[0]), arguments[1]
    if not path.is_file():
        print(f"{path}: xschem wrote no netlist", file=sys.stderr)
        return 1
    found = faults(path.read_text(errors="replace"), first)
    if found:
        print(f"{path}: {'; '.join(found)}", file=sys.stderr)
        path.unlink()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
