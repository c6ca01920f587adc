import itertools
import math
import sys
import time

from valphi import start
from valphi.errors import RangeError
from valphi.ring import Device, Envelope, Pair, Stage, lock_time

STAGES = 8
OMEGA = 2 * math.pi * 19.2e9
C_NODE = 208e-15
L_SIDE = 1 / (OMEGA ** 2 * C_NODE)
C_GS_PER_AMP = 15e-15 / 1e-3  # coupling gate capacitance at 20 uA/um

# CORNERS
# Tank Q from R_diff = 750 ohm at ss on the 0.66 nH coil and a third less loss at ff; gm/ID of the pairs
# at 20 uA/um and L = 0.13 um from valphi's tables; rppd at res_wcs and res_bcs.
CORNERS = {
    "ss": dict(q=9.4, gm_id=9.28, resistor=286 / 260, kelvin=358.15),
    "tt": dict(q=11.5, gm_id=9.85, resistor=1.0, kelvin=300.15),
    "ff": dict(q=14.1, gm_id=10.2, resistor=234 / 260, kelvin=273.15),
}

LAGS = [5.0, 10.0, 15.0, 20.0, 22.5, 25.0, 30.0]
RATIOS = [0.0, 0.25, 0.5, 0.75, 1.0]
COUPLING_TAILS = [0.5e-3, 0.75e-3, 1.0e-3, 1.25e-3, 1.5e-3, 2.0e-3]


def corner_ring(corner, lag, ratio, tail):
    facts = CORNERS[corner]
    c_gs = C_GS_PER_AMP * tail
    resistor = math.tan(math.radians(lag)) / (OMEGA * c_gs) * facts["resistor"]
    g_mc = facts["gm_id"] * tail / 2
    g_mx = facts["gm_id"] * ratio * tail / 2
    stage = Stage(L_SIDE, C_NODE - c_gs - C_GS_PER_AMP * ratio * tail, OMEGA * C_NODE / facts["q"],
                  Device(g_mx, cgs=C_GS_PER_AMP * ratio * tail), Device(g_mc, cgs=c_gs), r_gate=resistor)
    cross = Pair.tanh(g_mx, ratio * tail) if ratio else Pair(1e-12, 0.0, lambda v: 0.0 * v, "no cross pair")
    return stage, cross, Pair.tanh(g_mc, tail)


def evaluate(lag, ratio, tail):
    row = {"lag": lag, "ratio": ratio, "tail": tail}
    for corner, facts in CORNERS.items():
        stage, cross, coupling = corner_ring(corner, lag, ratio, tail)
        starts = start.mode_starts(stage, STAGES, cross, coupling)
        forward = starts[202.5]
        if forward.sigma <= 0 or not forward.exists:
            return None
        share = start.share_from_rest(stage, STAGES, cross, coupling, facts["kelvin"], starts)
        lock, _ = lock_time(Envelope(stage, STAGES, cross, coupling), 202.5, forward.point)
        row[corner] = {"share": share["total"], "lock": lock, "swing": forward.point.swing,
                       "persist": [step for step, mode in starts.items() if mode.persists and step != 202.5]}
        if corner == "ss":
            row["rise"] = start.rise_time(stage, STAGES, cross, coupling, start.thermal_amplitude(stage, facts["kelvin"]))
    return row


def main():
    began = time.time()
    rows = []
    for lag, ratio, tail in itertools.product(LAGS, RATIOS, COUPLING_TAILS):
        try:
            row = evaluate(lag, ratio, tail)
        except RangeError:
            row = None
        if row:
            rows.append(row)
    feasible = [row for row in rows if row["rise"] <= 3e-9 and row["ss"]["swing"] >= 0.72
                and 8 * row["tail"] * (1 + row["ratio"]) <= 30e-3]
    print(f"{len(rows)} of {len(LAGS) * len(RATIOS) * len(COUPLING_TAILS)} points start at every corner, "
          f"{len(feasible)} also start within 3 ns and swing 0.72 V at ss within 30 mA ({time.time() - began:.0f} s)")
    print(f"{'lag':>5s} {'Ix/Ic':>6s} {'Ic mA':>6s} {'rise ss ns':>10s} {'swing ss':>8s} "
          f"{'share ss':>9s} {'share tt':>9s} {'share ff':>9s} {'lock ff ns':>10s} {'persist at ff':>14s}")
    for row in sorted(feasible, key=lambda row: max(row[corner]["share"] for corner in CORNERS))[:12]:
        print(f"{row['lag']:5.1f} {row['ratio']:6.2f} {row['tail'] * 1e3:6.2f} {row['rise'] * 1e9:10.2f} "
              f"{row['ss']['swing']:8.3f} {row['ss']['share']:9.2e} {row['tt']['share']:9.2e} {row['ff']['share']:9.2e} "
              f"{row['ff']['lock'] * 1e9:10.2f} {','.join(f'{step:g}' for step in row['ff']['persist']) or '-':>14s}")
    everywhere = min(rows, key=lambda row: max(row[corner]["share"] for corner in CORNERS))
    print(f"lowest worst-corner share of every point that starts, targets aside, "
          f"{max(everywhere[corner]['share'] for corner in CORNERS):.2e} at lag {everywhere['lag']:g} deg, "
          f"Ix/Ic {everywhere['ratio']:g}, Ic {everywhere['tail'] * 1e3:g} mA (rise at ss {everywhere['rise'] * 1e9:.2f} ns)")
    quick = min((row for row in rows if row["rise"] <= 5e-9), key=lambda row: max(row[corner]["share"] for corner in CORNERS))
    print(f"lowest worst-corner share of the points that start within 5 ns at ss, swing and current aside, "
          f"{max(quick[corner]['share'] for corner in CORNERS):.2e} at lag {quick['lag']:g} deg, "
          f"Ix/Ic {quick['ratio']:g}, Ic {quick['tail'] * 1e3:g} mA (rise at ss {quick['rise'] * 1e9:.2f} ns)")
    best = min(feasible, key=lambda row: max(row[corner]["share"] for corner in CORNERS))
    print(f"lowest worst-corner share {max(best[corner]['share'] for corner in CORNERS):.2e} "
          f"at lag {best['lag']:g} deg, Ix/Ic {best['ratio']:g}, Ic {best['tail'] * 1e3:g} mA")
    return best


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
