"""Rise times of the two kick edges of the ring as drawn, for doc/lcvco16.md (Figures).

    PDK=ihp-sg13g2 .venv/bin/python doc/studies/kick_edge.py build/studies/kick_edge

Runs the deck of tests/test_kick.py at each corner with the 10% and 90% points of kick0 and kick4 measured too, and
prints the rise times, their single-pole time constants (a tenth to nine tenths is 2.2 of them) and the delay.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tests"))
import test_kick  # noqa: E402

LEVELS = {"low": 0.12, "high": 1.08}      # 10% and 90% of the 1.2 V edge


def main():
    out = Path(sys.argv[1])
    for corner in test_kick.CORNERS:
        folder = out / corner
        folder.mkdir(parents=True, exist_ok=True)
        test_kick.kick_deck(folder, corner)
        deck = (folder / "kick.sp").read_text()
        measures = "\n".join(f"meas tran {node}_{name} when v(x1.{node})={level} rise=1"
                             for node in ("kick0", "kick4") for name, level in LEVELS.items())
        deck = deck.replace(".endc", measures + "\n.endc")
        (folder / "edge.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
        found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}
        needed = ["first", "second"] + [f"{node}_{name}" for node in ("kick0", "kick4") for name in LEVELS]
        if result.returncode != 0 or any(name not in found for name in needed):
            sys.exit(f"{corner}: the edge deck gave {sorted(found)}:\n{result.stdout[-1500:]}")
        rise = {node: found[f"{node}_high"] - found[f"{node}_low"] for node in ("kick0", "kick4")}
        print(f"{corner}: " + ", ".join(f"{node} rises in {value * 1e12:.1f} ps (time constant {value / 2.2 * 1e12:.1f} ps)"
                                       for node, value in rise.items())
              + f", delay {(found['second'] - found['first']) * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
