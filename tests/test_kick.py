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
PREDICTED = {"tt": 11.2e-12, "ss": 16.4e-12, "ff": 8.2e-12}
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
tran 0.2p 250p
meas tran first when v(x1.kick0)=0.6 rise=1
meas tran second when v(x1.kick4)=0.6 rise=1
.endc
.end
""")


def kick_delay(folder, corner):
    kick_deck(folder, corner)
    result = subprocess.run(["ngspice", "-b", "kick.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {name: float(value) for name, value in re.findall(r"^(first|second)\s*=\s*(\S+)", result.stdout, re.M)}
    assert set(found) == {"first", "second"}, result.stdout[-2000:]
    return found["second"] - found["first"]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_kick_delay_of_the_drawn_ring(tmp_path, corner):
    delay = kick_delay(tmp_path, corner)
    assert WINDOW[0] <= delay <= WINDOW[1], f"{corner}: {delay * 1e12:.1f} ps"
    assert delay == pytest.approx(PREDICTED[corner], rel=0.35), f"{corner}: {delay * 1e12:.1f} ps"


def test_drawn_delays_sit_geometrically_centred(tmp_path):
    """The shortest and longest corner's delays leave the window's edges equal ratios within 10%: their geometric
    mean lies within 5% of the window's (11.26 ps). The MIM that valphi size wrote before this rule (1.79 um) gave
    9.0 and 18.5 ps, whose mean of 12.9 ps lay 15% above it."""
    delays = []
    for corner in CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        delays.append(kick_delay(folder, corner))
    centre = math.sqrt(WINDOW[0] * WINDOW[1])
    assert math.sqrt(min(delays) * max(delays)) == pytest.approx(centre, rel=0.05), [f"{value * 1e12:.1f}" for value in delays]
