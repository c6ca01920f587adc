import numpy as np

MU0 = 4e-7 * np.pi
RADII = [34.75e-6, 40.25e-6]  # two turns, 75 um mean diameter, 4 um wide
WIDTH, THICKNESS = 4e-6, 3e-6
PITCH = 200e-6
POINTS = 400


# COILS
def coil(centre):
    angle = np.linspace(0, 2 * np.pi, POINTS, endpoint=False)
    turns = []
    for radius in RADII:
        points = np.stack([centre[0] + radius * np.cos(angle), centre[1] + radius * np.sin(angle)], axis=1)
        tangents = np.stack([-np.sin(angle), np.cos(angle)], axis=1) * radius * 2 * np.pi / POINTS
        turns.append((points, tangents))
    return turns


def neumann(first, second):
    total = 0.0
    for points_a, tangents_a in first:
        for points_b, tangents_b in second:
            distance = np.linalg.norm(points_a[:, None, :] - points_b[None, :, :], axis=2)
            total += np.sum((tangents_a @ tangents_b.T) / distance)
    return MU0 / (4 * np.pi) * total


def self_inductance():
    equivalent = 0.2235 * (WIDTH + THICKNESS)
    loops = sum(MU0 * r * (np.log(8 * r / equivalent) - 2) for r in RADII)
    return loops + 2 * neumann(coil((0, 0))[:1], coil((0, 0))[1:])


# FLOORPLANS
def circle_floorplan():
    radius = PITCH / (2 * np.sin(np.pi / 8))
    return [(radius * np.cos(2 * np.pi * k / 8), radius * np.sin(2 * np.pi * k / 8)) for k in range(8)]


def line_floorplan():
    return [(k * PITCH, 0.0) for k in range(8)]


def folded_floorplan():
    return [(k * PITCH, 0.0) for k in range(4)] + [((7 - k) * PITCH, PITCH) for k in range(4, 8)]


# Forward-mode currents make every tank see its neighbours as a change of its own
# inductance. Only the spread of that change across the eight tanks moves the steps.
inductance = self_inductance()
lag = np.radians(202.5) * np.arange(8)
print(f"self inductance {inductance * 1e12:.0f} pH, k at {PITCH * 1e6:.0f} um pitch "
      f"{neumann(coil((0, 0)), coil((PITCH, 0))) / inductance:+.5f}")
print(f"{'floorplan':10s} {'worst dw/w':>10s} {'over k':>7s} {'Q 10 deg':>8s} {'Q 17 deg':>8s}")
for name, floorplan in (("circle", circle_floorplan()), ("line", line_floorplan()), ("folded", folded_floorplan())):
    coils = [coil(centre) for centre in floorplan]
    mutual = np.zeros((8, 8))
    for a in range(8):
        for b in range(a + 1, 8):
            mutual[a, b] = mutual[b, a] = neumann(coils[a], coils[b])
    currents = np.exp(-1j * lag)
    change = np.real(mutual @ currents / currents) / inductance
    shift = -0.5 * (change - change.mean())
    worst = np.max(np.abs(shift))
    k_near = abs(mutual[0, 1]) / inductance
    print(f"{name:10s} {worst:10.2e} {worst / k_near:7.2f} {np.degrees(2 * 10 * worst):8.2f} "
          f"{np.degrees(2 * 17 * worst):8.2f}")
