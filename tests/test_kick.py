import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from valphi.kit import Kit

ROOT = Path(__file__).parent.parent
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", 27, 0.011, 50),
           "ss": ("mos_ss", "res_wcs", "cap_wcs", 85, 0.0145, 37.5),
           "ff": ("mos_ff", "res_bcs", "cap_bcs", 0, 0.0075, 62.5)}
# What valphi size printed for the MIM it chose, and the window in which the two-site kick still leads the
# forward mode by 2.4 times or more (half to one and a half times a quarter of the forward travel).
PREDICTED = {"tt": 11.0e-12, "ss": 16.0e-12, "ff": 7.8e-12}
WINDOW = (6.5e-12, 19.5e-12)


def kick_deck(folder, corner):
    """Writes kick.sp and the kit's .spiceinit into folder."""
    mos, res, cap, temp, rsh, rho = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    Kit("ihp-sg13g2").write_spiceinit(folder)
    phases = " ".join(f"ph{index}" for index in range(16))
    (folder / "kick.sp").write_text(f"""kick delay of lcvco16 at {corner}
.lib {models}/cornerMOSlv.lib {mos}
.lib {models}/cornerRES.lib {res}
.lib {models}/cornerCAP.lib {cap}
.temp {temp}
.param rsh_tm2={rsh} rho_sub={rho}
.include {ROOT}/models/inductor3.spice
.include {ROOT}/build/netlist/lcvco16.spice
Vdd vdd 0 1.2
Ibias vdd ibias 100u
Ven en 0 pwl(0 0 100p 0 110p 1.2)
Vtune vtune 0 0.6
Vband0 band0 0 1.2
Vband1 band1 0 0
Vband2 band2 0 0
X1 vdd 0 ibias en vtune band0 band1 band2 {phases} lcvco16
.control
tran 0.2p 400p
meas tran first when v(x1.kick0)=0.6 rise=1
meas tran second when v(x1.kick4)=0.6 rise=1
.endc
.end
""")


LEVELS = {"low": 0.12, "high": 1.08}      # 10% and 90% of the 1.2 V edge
OMEGA = 2 * math.pi * 19.2e9


def kick_run(folder, corner):
    """The deck at one corner, with the 50% points of both kicks and the 10% and 90% points of each."""
    kick_deck(folder, corner)
    return kick_run_deck(folder)


def kick_run_deck(folder):
    """kick_run on the kick.sp that folder already holds."""
    deck = (folder / "kick.sp").read_text()
    measures = "\n".join(f"meas tran {node}_{name} when v(x1.{node})={level} rise=1"
                         for node in ("kick0", "kick4") for name, level in LEVELS.items())
    (folder / "kick.sp").write_text(deck.replace(".endc", measures + "\n.endc"))
    result = subprocess.run(["ngspice", "-b", "kick.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}
    needed = ["first", "second"] + [f"{node}_{name}" for node in ("kick0", "kick4") for name in LEVELS]
    assert all(name in found for name in needed), result.stdout[-2000:]
    return found


def kick_delay(folder, corner):
    found = kick_run(folder, corner)
    return found["second"] - found["first"]


def edges(found):
    """Each kick's edge as one pole: its 10% to 90% rise over ln 9."""
    return {node: (found[f"{node}_high"] - found[f"{node}_low"]) / math.log(9) for node in ("kick0", "kick4")}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = {}
    for corner in CORNERS:
        folder = tmp_path_factory.mktemp(corner)
        found[corner] = kick_run(folder, corner)
    return found


@pytest.mark.parametrize("corner", list(CORNERS))
def test_kick_delay_of_the_drawn_ring(runs, corner):
    delay = runs[corner]["second"] - runs[corner]["first"]
    assert WINDOW[0] <= delay <= WINDOW[1], f"{corner}: {delay * 1e12:.1f} ps"
    assert delay == pytest.approx(PREDICTED[corner], rel=0.35), f"{corner}: {delay * 1e12:.1f} ps"


def test_drawn_delays_sit_geometrically_centred(runs):
    """The shortest and longest corner's delays leave the window's edges equal ratios within 10%: their geometric
    mean lies within 5% of the window's (11.26 ps). The MIM that valphi size wrote before this rule (1.79 um, two
    inverters a buffer) gave 9.0 and 18.5 ps, whose mean of 12.9 ps lay 15% above it."""
    delays = [found["second"] - found["first"] for found in runs.values()]
    centre = math.sqrt(WINDOW[0] * WINDOW[1])
    assert math.sqrt(min(delays) * max(delays)) == pytest.approx(centre, rel=0.05), [f"{value * 1e12:.1f}" for value in delays]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_kick_edges_are_faster_than_one_over_omega(runs, corner):
    """RV4-2: each kick reaches its tank as a step, its edge as one pole faster than 1/omega at 19.2 GHz (8.29 ps).
    The buffers of two inverters before gave 10.5 ps to 15.6 ps at tt and ss."""
    for node, value in edges(runs[corner]).items():
        assert value < 1 / OMEGA, f"{corner}, {node}: {value * 1e12:.1f} ps"


def test_edge_model_against_ngspice(runs):
    """valphi size's buffer model against the drawn ring at tt, with the kick cap and no wiring as the schematic has:
    ngspice's edge lies 0% to 30% slower than the model's, and both delays agree within 10%."""
    from valphi import design as design_point
    from valphi import size
    from valphi.stage import corners
    from valphi.tables import Tables
    from valphi.tank import mim

    design = design_point.load(ROOT / "design/lcvco16.toml")
    tables = Tables(ROOT / "design/tables.toml", ROOT / "build/tables")
    typical = corners(ROOT / "signoff/lcvco16.limits.toml")["tt"]
    kick, logic = design["kick"], design["logic"]
    stages = size.buffer_stages(logic, (kick["chain1"], kick["chain2"], kick["chain3"]))
    load = mim(kick["cap_w"], kick["cap_l"], 1, "typ")
    delays, rise = size.buffer_edges(tables, typical, logic, stages, [0.0, mim(kick["delay_w"], kick["delay_l"], 1, "typ")], load)
    measured = edges(runs["tt"])
    assert 1.0 <= measured["kick0"] / rise[0] <= 1.3, f"{measured['kick0'] * 1e12:.2f} ps against {rise[0] * 1e12:.2f} ps"
    assert 1.0 <= measured["kick4"] / rise[1] <= 1.3, f"{measured['kick4'] * 1e12:.2f} ps against {rise[1] * 1e12:.2f} ps"
    found = runs["tt"]["second"] - runs["tt"]["first"]
    assert found == pytest.approx(delays[1] - delays[0], rel=0.1)
