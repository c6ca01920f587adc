import collections
import itertools
import math
import sys
import time
from pathlib import Path

import numpy

from valphi import behaviour, start

sys.path.insert(0, str(Path(__file__).parent))
from start_share import CORNERS, STAGES, corner_ring  # noqa: E402

LAG, RATIO, TAIL = 22.5, 0.5, 1.0e-3
SIZES = [0.005, 0.01, 0.02]             # per-side step of each kick, V
DELAYS = [0.5, 0.7, 1.0, 1.3, 1.5]      # the second kick's delay over a quarter of the forward travel
RATIOS = [0.5, 1.0, 2.0]                # the second kick over the first
EARLY = [0.0, 50e-12, 100e-12]          # kicks that come before the tails conduct decay in the bare tank
SEEDS = 1000


def spread_kicks(stage, frequency, size):
    decay = stage.g_side / (2 * stage.c_total)
    for delay, ratio, early in itertools.product(DELAYS, RATIOS, EARLY):
        yield (delay, ratio, early), start.Kick.forward(STAGES, frequency, size * math.exp(-decay * early), ratio, delay)


def main():
    began = time.time()
    chosen = None
    print(f"lag {LAG:g} deg, Ix/Ic {RATIO:g}, Ic {TAIL * 1e3:g} mA; worst of {len(DELAYS) * len(RATIOS) * len(EARLY)} "
          f"spread points (delay x{min(DELAYS):g} to x{max(DELAYS):g}, second kick x{min(RATIOS):g} to x{max(RATIOS):g}, "
          f"up to {max(EARLY) * 1e12:g} ps early)")
    print(f"{'corner':>6s} {'noise only':>10s} " + " ".join(f"{f'kick {size * 1e3:g} mV':>12s}" for size in SIZES))
    worst = {size: 0.0 for size in SIZES}
    for corner, facts in CORNERS.items():
        stage, cross, coupling = corner_ring(corner, LAG, RATIO, TAIL)
        starts = start.mode_starts(stage, STAGES, cross, coupling)
        frequency = starts[202.5].frequency
        noise_only = start.share_from_rest(stage, STAGES, cross, coupling, facts["kelvin"], starts)["total"]
        cells = []
        for size in SIZES:
            share = max(start.share_with_kick(stage, STAGES, cross, coupling, facts["kelvin"], kick, starts)["total"]
                        for _, kick in spread_kicks(stage, frequency, size))
            worst[size] = max(worst[size], share)
            cells.append(f"{share:12.2e}")
        print(f"{corner:>6s} {noise_only:10.2e} " + " ".join(cells))
    chosen = min((size for size in SIZES if worst[size] < 1e-6), default=None)
    if chosen is None:
        print("no kick size holds the share below one in a million over the spread")
        return False

    # BEHAVIOURAL CHECK
    # At the chosen size, the spread point whose forward kick is smallest against the strongest wrong one.
    passed = True
    for corner in ("ss", "ff"):
        stage, cross, coupling = corner_ring(corner, LAG, RATIO, TAIL)
        starts = start.mode_starts(stage, STAGES, cross, coupling)
        frequency = starts[202.5].frequency
        growing = [step for step, mode in starts.items() if step != 202.5 and mode.sigma > 0]

        def margin(item):
            amplitudes = item[1].amplitudes(STAGES, frequency)
            return abs(amplitudes[202.5]) / max(abs(amplitudes[step]) for step in growing)

        point, kick = min(spread_kicks(stage, frequency, chosen), key=margin)
        model = behaviour.Ring(stage, STAGES, cross, coupling, temperature=CORNERS[corner]["kelvin"])
        rng = numpy.random.default_rng(2026)
        x, j, _ = behaviour.kicked_start(model, kick, model.thermal(rng, SEEDS), 6e-9, rng)
        amplitudes = model.mode_amplitudes(x, j)
        winners = collections.Counter(max(amplitudes, key=lambda step: amplitudes[step][index]) for index in range(SEEDS))
        print(f"{corner}: {chosen * 1e3:g} mV kicks at delay x{point[0]:g}, second kick x{point[1]:g}, "
              f"{point[2] * 1e12:g} ps early: {winners[202.5]} of {SEEDS} behavioural starts forward")
        passed &= winners[202.5] == SEEDS
    print(f"{time.time() - began:.0f} s")
    return passed


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
