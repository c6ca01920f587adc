import numpy as np

MU0 = 4e-7 * np.pi
OMEGA = 2 * np.pi * 19.2e9
LENGTH = 30e-6
WIDTH, THICKNESS = 4e-6, 3e-6  # TopMetal2
SHEET = 0.011  # ohm/sq, typical corner
R_DIFF = 543.0
L_DIFF = R_DIFF / (10 * OMEGA)  # hand case, Q = 10


# PARTIAL INDUCTANCES
# Self term of a rectangular bar and mutual term of two parallel filaments.
def bar_self(length):
    return MU0 * length / (2 * np.pi) * (np.log(2 * length / (WIDTH + THICKNESS)) + 0.5
                                          + 0.2235 * (WIDTH + THICKNESS) / length)


def filament_mutual(length, distance):
    ratio = length / distance
    return MU0 * length / (2 * np.pi) * (np.log(ratio + np.sqrt(1 + ratio**2))
                                          - np.sqrt(1 + 1 / ratio**2) + 1 / ratio)


# The AC resistance assumes the current flows within one skin depth of the perimeter.
resistivity = SHEET * THICKNESS
skin = np.sqrt(resistivity / (np.pi * 19.2e9 * MU0))
area_ac = min(WIDTH * THICKNESS, 2 * (WIDTH + THICKNESS) * skin)
resistance = 2 * resistivity * LENGTH / area_ac

print(f"hand case L_diff {L_DIFF * 1e12:.0f} pH, lead pair {LENGTH * 1e6:.0f} um, "
      f"skin depth {skin * 1e6:.2f} um, pair R at 19.2 GHz {resistance:.3f} ohm")
print(f"{'centres um':>10s} {'self pH':>8s} {'mutual pH':>9s} {'loop pH':>8s} {'dL %':>6s} {'df %':>6s} {'df GHz':>7s} {'loss %':>8s}")
for spacing in (6e-6, 10e-6, 20e-6):
    self_term = bar_self(LENGTH)
    mutual = filament_mutual(LENGTH, spacing)
    loop = 2 * (self_term - mutual)
    relative = loop / L_DIFF
    shift = 1 / np.sqrt(1 + relative) - 1
    parallel = (OMEGA * (L_DIFF + loop))**2 / resistance
    share = (1 / parallel) / (1 / R_DIFF + 1 / parallel)
    print(f"{spacing * 1e6:10.0f} {self_term * 1e12:8.1f} {mutual * 1e12:9.1f} {loop * 1e12:8.1f} "
          f"{relative * 100:6.1f} {shift * 100:6.2f} {shift * 19.2:7.2f} {share * 100:8.1f}")
