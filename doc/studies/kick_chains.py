"""The kick buffers' edges against the widths of their second to fourth inverters, for doc/lcvco16.md (The kick's
edge).

    PDK=ihp-sg13g2 .venv/bin/python doc/studies/kick_chains.py build/studies/kick_chains

Runs the deck of tests/test_kick.py at tt and ss on a copy of the ring's netlist (build/netlist/lcvco16.spice) whose
kick inverters 2 to 4 are set to each chain of multiples of the logic inverter (in fingers of its widths), and prints
each output's edge as one pole beside valphi size's buffer model of the same chain with the kick cap alone as load.
The delay MIM is the design point's.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT))
import test_kick  # noqa: E402
from valphi import design as design_point  # noqa: E402
from valphi import size  # noqa: E402
from valphi.stage import corners  # noqa: E402
from valphi.tables import Tables  # noqa: E402
from valphi.tank import mim  # noqa: E402

CHAINS = [(2, 4, 8), (1, 2, 3), (2, 3, 4), (2, 4, 4), (2, 4, 3), (3, 6, 4), (3, 6, 6), (4, 8, 6), (6, 12, 10)]
# The ring's inverters 2, 3 and 4 of the buffer to kick0 and of the one to kick4.
DEVICES = {0: ("K2", "K4"), 1: ("K5", "K7"), 2: ("K6", "K8")}


def variant(netlist, logic, chain):
    for index, multiple in enumerate(chain):
        for device in DEVICES[index]:
            for kind, width in (("P", logic["p_w"]), ("N", logic["n_w"])):
                netlist, count = re.subn(rf"^(XM{kind}{device} .* w=)\S+( l=\S+ ng=)\S+",
                                         lambda found: f"{found.group(1)}{width * multiple:.6g}{found.group(2)}{multiple}",
                                         netlist, flags=re.M)
                if count != 1:
                    sys.exit(f"kick_chains: the netlist holds {count} devices XM{kind}{device}")
    return netlist


def main():
    out = Path(sys.argv[1]).resolve()
    netlist = (ROOT / "build/netlist/lcvco16.spice").read_text()
    design = design_point.load(ROOT / "design/lcvco16.toml")
    tables = Tables(ROOT / "design/tables.toml", ROOT / "build/tables")
    every = corners(ROOT / "signoff/lcvco16.limits.toml")
    kick, logic = design["kick"], design["logic"]
    load = mim(kick["cap_w"], kick["cap_l"], 1, "typ")
    print("chain: ngspice kick0/kick4 at tt, at ss; model at tt, at ss (ps, one pole)")
    for chain in CHAINS:
        measured, model = [], []
        for corner in ("tt", "ss"):
            folder = out / "_".join(map(str, chain)) / corner
            folder.mkdir(parents=True, exist_ok=True)
            test_kick.kick_deck(folder, corner)
            (folder / "ring.spice").write_text(variant(netlist, logic, chain))
            deck = (folder / "kick.sp").read_text().replace(str(ROOT / "build/netlist/lcvco16.spice"), str(folder / "ring.spice"))
            (folder / "kick.sp").write_text(deck)
            edges = test_kick.edges(test_kick.kick_run_deck(folder))
            measured.append(f"{edges['kick0'] * 1e12:.1f}/{edges['kick4'] * 1e12:.1f}")
            _, rise = size.buffer_edges(tables, every[corner], logic, size.buffer_stages(logic, chain),
                                        [0.0, mim(kick["delay_w"], kick["delay_l"], 1, every[corner].cap)], load)
            model.append(f"{rise[0] * 1e12:.1f}")
        print(f"{chain}: {', '.join(measured)}; {', '.join(model)}")


if __name__ == "__main__":
    main()
