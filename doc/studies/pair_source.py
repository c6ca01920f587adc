"""The third attempt of doc/ring_model.md (Slow modes): each pair with its common source as a node of its own.

    .venv/bin/python doc/studies/pair_source.py

Each pair's describing function is found by integrating its common source over four periods of a sine on the
gates, with the devices' currents from the tables and the node's capacitance (the enable switch's drain and both
devices' C_gs and junction), at the forward mode's frequency. The envelope model with the varactor then runs with
these pairs in place of the static ones, and the script prints the slowest mode and the forward amplitude with
and without them at ff, for the cases of doc/lcvco16.md (The second mode at ff). It takes about 9 minutes.
"""
import copy
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from valphi import design as design_point  # noqa: E402
from valphi import slow  # noqa: E402
from valphi.predict import mirrored  # noqa: E402
from valphi.stage import NMOS, corners, pair_device  # noqa: E402
from valphi.tables import Tables  # noqa: E402
from valphi.tank import fingers  # noqa: E402

ANGLES = 96                 # points a period
SUBSTEPS = 4                # Runge-Kutta steps between two points
PERIODS = 4                 # the last one is read
GRID = numpy.linspace(0.02, 0.9, 45)   # amplitudes a side at which the function is found, then interpolated
SOURCE_START = 0.55         # the source starts this far below vdd


class SourcePair:
    """A pair whose common source has capacitance: a complex describing function against the per-side amplitude."""

    def __init__(self, static, surface, width, tail, vdd, cross, capacitance, omega):
        self.static, self.surface, self.width, self.tail, self.vdd = static, surface, width, tail, vdd
        self.cross, self.capacitance, self.omega = cross, capacitance, omega
        self.gm, self.transfer, self.label = static.gm, static.transfer, static.label + " with its source node"
        self.values = numpy.array([self.periodic(amplitude) for amplitude in GRID])

    def df(self, amplitude):
        # outside the grid the static pair stands in
        if amplitude <= GRID[0] or amplitude > GRID[-1]:
            return self.static.df(amplitude)
        return complex(numpy.interp(amplitude, GRID, self.values.real) + 1j * numpy.interp(amplitude, GRID, self.values.imag))

    def currents(self, angle, source, amplitude):
        first, second = self.vdd + amplitude * math.cos(angle), self.vdd - amplitude * math.cos(angle)
        drains = (second, first) if self.cross else (self.vdd, self.vdd)
        one = self.width * float(self.surface(first - source, drains[0] - source, source))
        other = self.width * float(self.surface(second - source, drains[1] - source, source))
        return (one + other - self.tail) / (self.capacitance * self.omega), (one - other) / 2

    def periodic(self, amplitude):
        angles = numpy.linspace(0, 2 * math.pi, ANGLES, endpoint=False)
        step = 2 * math.pi / ANGLES / SUBSTEPS
        source, current = self.vdd - SOURCE_START, numpy.zeros(ANGLES)
        for _ in range(PERIODS):
            for index in range(ANGLES):
                angle = angles[index]
                for _ in range(SUBSTEPS):
                    k1 = self.currents(angle, source, amplitude)[0]
                    k2 = self.currents(angle + step / 2, source + step / 2 * k1, amplitude)[0]
                    k3 = self.currents(angle + step / 2, source + step / 2 * k2, amplitude)[0]
                    k4 = self.currents(angle + step, source + step * k3, amplitude)[0]
                    source += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
                    angle += step
                current[(index + 1) % ANGLES] = self.currents(angles[(index + 1) % ANGLES], source, amplitude)[1]
        return complex(2 * numpy.mean(current * numpy.exp(-1j * angles)) / amplitude)


def model(tables, design, corner, lag=1.0, vtune=0.6, with_source=True):
    point = copy.deepcopy(design)
    point["lag"]["l"] *= lag
    envelope = slow.schematic_model(point, tables, corner, point["band"][corner.name], vtune)
    if not with_source:
        return envelope
    sized, _ = mirrored(point, tables, corner)
    omega = 2 * math.pi * slow.forward_state(envelope, 202.5).frequency
    pairs = []
    for group, static in (("cross", envelope.cross), ("coupling", envelope.coupling)):
        part, tail = sized[group], sized["bias"][f"tail_{group}"]
        device, surface, _ = pair_device(tables, corner.process, corner.temp, part, tail, corner.vdd)
        switch = sized[f"switch_{group}"]
        drain = tables.at("cdd", NMOS, corner.process, corner.temp, switch["l"], tables.grid.vds[0], vgs=corner.vdd,
                          width=switch["w"], **fingers(tables, switch["w"] / switch["ng"]))
        capacitance = drain + 2 * (device.cgs + device.cdb)
        print(f"  {group} pair: {capacitance * 1e15:.1f} fF on its common source")
        pairs.append(SourcePair(static, surface, part["w"] * part["m"], tail, corner.vdd, group == "cross", capacitance,
                                omega))
    return slow.VaractorEnvelope(envelope.stage, envelope.stages, pairs[0], pairs[1], envelope.varactor)


def main():
    tables = Tables(ROOT / "design/tables.toml", ROOT / "build/tables")
    design = design_point.load(ROOT / "design/lcvco16.toml")
    ff = corners(ROOT / "signoff/lcvco16.limits.toml")["ff"]
    for label, options in (("as sized", {}), ("lag x1.5", {"lag": 1.5}), ("lag x2", {"lag": 2.0}), ("vtune 1.0 V", {"vtune": 1.0})):
        for with_source in (False, True):
            modes, forward = slow.slow_modes(model(tables, design, ff, with_source=with_source, **options))
            mode = slow.slowest(modes)
            print(f"{label:12s} {'with' if with_source else 'without'} source nodes: slowest {mode.rate / 1e9:+.3f} /ns, "
                  f"forward {forward.amplitude:.4f} V a side at {forward.frequency / 1e9:.3f} GHz", flush=True)


if __name__ == "__main__":
    main()
