"""Rise times of the two kick edges of the ring as drawn, for doc/lcvco16.md (The kick's delay centred).

    PDK=ihp-sg13g2 .venv/bin/python doc/studies/kick_edge.py build/studies/kick_edge

Runs the deck of tests/test_kick.py at each corner with the 10% and 90% points of kick0 and kick4 measured too, and
prints the rise times, their single-pole time constants (a tenth to nine tenths is ln 9 of them) and the delay.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tests"))
import test_kick  # noqa: E402


def main():
    out = Path(sys.argv[1])
    for corner in test_kick.CORNERS:
        folder = out / corner
        folder.mkdir(parents=True, exist_ok=True)
        found = test_kick.kick_run(folder, corner)
        edges = test_kick.edges(found)
        print(f"{corner}: " + ", ".join(f"{node} rises in {(found[f'{node}_high'] - found[f'{node}_low']) * 1e12:.1f} ps "
                                       f"(time constant {value * 1e12:.1f} ps)" for node, value in edges.items())
              + f", delay {(found['second'] - found['first']) * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
