"""Slow perturbations of the ring's forward state with the varactors at their large-signal capacitance, and the
reduced ring that checks them in the time domain."""

import cmath
import math
import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ring
from .errors import RangeError, SimulationError

ANGLES = np.linspace(0.0, 2 * math.pi, 128, endpoint=False)
PMOS = "sg13_lv_pmos"


# VARACTOR
# Each side's varactor has its gate on the tank node and its channel on vtune. Its charge follows the table's C(V)
# at V_GB = vdd + v - vtune, where v is the side's deviation from vdd.

class Varactor:
    def __init__(self, capacitance, bias, label):
        """capacitance(vgb) in farads for the side's varactor, bias the side's V_GB at rest."""
        self.capacitance, self.bias, self.label = capacitance, bias, label
        self.small = float(capacitance(bias))
        self.span = (-math.inf, math.inf)

    @classmethod
    def from_tables(cls, tables, corner, design, vtune):
        varactor = design["varactor"]
        low, high = float(tables.grid.vgb[0]), float(tables.grid.vgb[-1])
        curve = tables.capacitance_curve(PMOS, corner.process, corner.temp, varactor["l"], width=varactor["w"])

        def capacitance(vgb):
            # Past the ends the value is held, as in strong inversion and accumulation. The balance's bracket
            # reaches there, but a forward state that swings past the ends is refused by swing_inside.
            found = curve(np.clip(np.asarray(vgb, float), low, high))
            return float(found) if np.ndim(found) == 0 else found

        found = cls(capacitance, corner.vdd - vtune, f"varactor at {corner.name}, vtune {vtune:g} V")
        found.span = (low, high)
        return found

    def swing_inside(self, amplitude):
        """Raises where a sine of this per-side amplitude leaves the range that the capacitance is known over."""
        low, high = self.bias - amplitude, self.bias + amplitude
        if low < self.span[0] - 1e-9 or high > self.span[1] + 1e-9:
            raise RangeError(f"the {self.label} swings over V_GB {low:.3g} V to {high:.3g} V, past the tables' "
                             f"{self.span[0]:g} V to {self.span[1]:g} V")

    @classmethod
    def linear(cls, value):
        """A varactor of fixed capacitance: its large-signal value is its small-signal one."""
        return cls(lambda vgb: value if np.ndim(vgb) == 0 else np.full(np.shape(vgb), float(value)), 0.0,
                   "linear varactor")

    def df(self, amplitude):
        """Large-signal capacitance: the fundamental of the charge over a sine of this per-side amplitude."""
        if amplitude <= 1e-9:
            return self.small
        return 2 * float(np.mean(self.capacitance(self.bias + amplitude * np.cos(ANGLES)) * np.sin(ANGLES) ** 2))

    def charge(self, deviations):
        """Charge against the side's deviation from rest, zero at rest, for the reduced ring's table."""
        deviations = np.asarray(deviations, float)
        values = self.capacitance(self.bias + deviations)
        charge = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(deviations))])
        return charge - np.interp(0.0, deviations, charge)


# ENVELOPE WITH THE VARACTOR

class VaractorEnvelope(ring.Envelope):
    """ring.Envelope with each side's varactor at its large-signal capacitance for the side's own amplitude.

    The stage's c_side holds the varactor's small-signal capacitance, so only the difference is added.
    """

    def __init__(self, stage, stages, cross, coupling, varactor):
        super().__init__(stage, stages, cross, coupling)
        self.varactor = varactor

    def extra(self, amplitude):
        return self.varactor.df(amplitude) - self.varactor.small

    def rate(self, z, omega):
        added = np.array([-1j * omega * self.extra(abs(value)) * value for value in z])
        return super().rate(z, omega) + added / self.stage.slope(omega)

    def net(self, step, amplitude, omega):
        return super().net(step, amplitude, omega) - 1j * omega * self.extra(amplitude) / self.stage.slope(omega)


@dataclass(frozen=True)
class SlowMode:
    rate: float            # real part of the eigenvalue, 1/s: negative decays
    offset: float          # imaginary part over 2 pi, Hz: the beat against the forward mode
    pattern: int           # spatial harmonic of the perturbation against the forward pattern, 0 to N - 1
    stages: int = 8

    @property
    def cycles(self):
        """Cycles of the pattern around the ring, whichever way it turns."""
        return min(self.pattern, self.stages - self.pattern)

    @property
    def time_constant(self):
        return -1 / self.rate if self.rate < 0 else math.inf

    @property
    def decays(self):
        return self.rate < 0


@dataclass(frozen=True)
class Forward:
    amplitude: float
    frequency: float


def forward_state(envelope, step):
    exists, amplitude, frequency = envelope.balance(step)
    if not exists:
        raise RangeError("the forward mode has no steady state, so it has no slow modes")
    return Forward(amplitude, frequency)


def slow_modes(envelope, step=None):
    """Every perturbation of the forward state, slowest first, the turning of the whole ring taken out."""
    step = ring.forward_step(envelope.stages) if step is None else step
    forward = forward_state(envelope, step)
    if hasattr(envelope, "varactor"):
        envelope.varactor.swing_inside(forward.amplitude)
    amplitude, omega = envelope.steady(step, forward)
    jacobian = envelope.jacobian(step, amplitude, omega)
    values, vectors = np.linalg.eig(jacobian)
    neutral = int(np.argmin(np.abs(values)))
    size = envelope.stages
    modes = []
    for index, value in enumerate(values):
        if index == neutral:
            continue
        vector = vectors[:size, index] + 1j * vectors[size:, index]
        # The perturbation against the forward pattern, stage by stage; its strongest spatial harmonic.
        reference = np.exp(-1j * math.radians(step) * np.arange(size))
        relative = vector / reference
        spectrum = np.abs(np.fft.fft(relative))
        modes.append(SlowMode(float(value.real), float(value.imag / (2 * math.pi)), int(np.argmax(spectrum)), size))
    return sorted(modes, key=lambda mode: -mode.rate), forward


def slowest(modes):
    """The mode with the greatest rate, the first of equal ones."""
    if not modes:
        raise RangeError("no slow modes to pick from")
    best = modes[0]
    for mode in modes[1:]:
        if mode.rate > best.rate:
            best = mode
    return best


# REDUCED RING
# The envelope model's ingredients as a circuit: per side an ideal tank (l_side, the linear part of c_tank and the
# loss g_total), the varactor as a charge table, the cross pair and the coupling pair as their static transfers,
# and each coupling gate behind its lag resistor with C_gs to ground and C_gd to its own tank. The ring starts in
# the forward pattern with a small part of another mode, and the other mode's growth is read from a fit of both.

SPAN = 1.4          # the pairs' transfers are tabled over this gate difference each way, V
DEVIATIONS = np.linspace(-1.0, 1.0, 161)
FLOOR = 0.02        # share of the first window's amplitude below which a decaying mode is no longer fitted


def tabled(function, points):
    return ", ".join(f"{x:.6g}, {y:.6g}" for x, y in zip(points, function(points)))


def reduced_deck(stage, cross, coupling, varactor, stages, forward, other_step, share, stop, step_time):
    """An ngspice deck of the reduced ring, started in the forward pattern with share of the other mode."""
    if stage.c_series or stage.c_mim or stage.c_bypass:
        raise RangeError("the reduced ring holds a lag resistor only, not series, bypass or gate-drain capacitors")
    linear = stage.c_tank - varactor.small
    if linear <= 0:
        raise RangeError(f"the varactor ({varactor.small * 1e15:.3g} fF) is larger than the side's capacitance")
    differences = np.linspace(-SPAN, SPAN, 113)
    cross_table = tabled(cross.transfer, differences)
    coupling_table = tabled(coupling.transfer, differences)
    charge_table = ", ".join(f"{x:.6g}, {y:.6g}" for x, y in zip(DEVIATIONS, varactor.charge(DEVIATIONS)))
    sign = ring.closure(stages)
    lines = ["* reduced ring of valphi.slow: ideal tanks, tabled pairs and varactors"]
    initial = []
    omega = 2 * math.pi * forward.frequency
    for k in range(stages):
        # Both modes as travelling waves at t = 0: the node at Re(z), the inductor's current at Re(z / j omega L).
        z = forward.amplitude * (cmath.exp(-1j * math.radians(ring.forward_step(stages)) * k)
                                 + share * cmath.exp(-1j * math.radians(other_step) * k))
        current = z / (1j * omega * stage.l_side)
        for side, node_sign in (("p", 1), ("n", -1)):
            node = f"{side}{k}"
            initial.append(f"v({node})={node_sign * z.real:.6g}")
            lines += [f"L{node} {node} 0 {stage.l_side:.6g} ic={node_sign * current.real:.6g}",
                      f"C{node} {node} 0 {linear:.6g}",
                      f"G{node} {node} 0 {node} 0 {stage.g_total:.6g}",
                      # The varactor's charge as the voltage of a 1 pF capacitor (pC per volt), whose current the
                      # tank node takes: ngspice's ddt() in a B source adds loss at this step, the capacitor does not.
                      f"Bq{node} q{node}a 0 V=1e12*pwl(v({node}), {charge_table})",
                      f"Vq{node} q{node}a q{node} 0",
                      f"Cq{node} q{node} 0 1p",
                      f"Fq{node} {node} 0 Vq{node} 1"]
        previous = (k - 1) % stages
        if k == 0 and sign < 0:
            source_p, source_n = f"n{previous}", f"p{previous}"
        else:
            source_p, source_n = f"p{previous}", f"n{previous}"
        for side, source in (("p", source_p), ("n", source_n)):
            lines += [f"Rg{side}{k} {source} g{side}{k} {stage.r_gate:.6g}",
                      f"Cgs{side}{k} g{side}{k} 0 {stage.coupling.cgs + stage.c_gate / 2:.6g}",
                      f"Cgd{side}{k} g{side}{k} {side}{k} {stage.coupling.cgd:.6g}"]
        lines += [f"Bx{k} 0 p{k} I=pwl(v(p{k})-v(n{k}), {cross_table})",
                  f"Bxm{k} 0 n{k} I=pwl(v(n{k})-v(p{k}), {cross_table})",
                  f"Bc{k} p{k} 0 I=pwl(v(gp{k})-v(gn{k}), {coupling_table})",
                  f"Bcm{k} n{k} 0 I=pwl(v(gn{k})-v(gp{k}), {coupling_table})"]
    names = " ".join(f"v(p{k})" for k in range(stages))
    lines += [".ic " + " ".join(initial),
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              f"tran {step_time:.4g} {stop:.4g} 0 {step_time:.4g} uic",
              f"wrdata reduced.txt {names}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def pattern_amplitude(block, step):
    """The per-side amplitude of the mode with this step in the p sides of every stage, sample by sample."""
    stages = block.shape[1]
    weights = np.exp(1j * math.radians(step) * np.arange(stages)) * 2 / stages
    return block @ weights


def mode_growth(time, block, step, start, end, frequency, window=1e-9):
    """Growth rate of one mode between start and end: the log of its amplitude in windows, fitted by a line.

    The stages' pattern of the mode also holds the forward mode's third harmonic (3 x 202.5 = 247.5 degrees), so
    each window keeps only the part of the pattern between half and one and a half times the forward frequency.
    """
    signal = pattern_amplitude(block, step)
    spacing = float(np.median(np.diff(time)))
    centres, sizes = [], []
    for left in np.arange(start, end - window + 1e-15, window / 2):
        grid = np.arange(left, left + window, spacing)
        if len(grid) < 64 or grid[0] < time[0] or grid[-1] > time[-1]:
            raise RangeError(f"the reduced ring's file does not cover {left * 1e9:.3g} ns to {(left + window) * 1e9:.3g} ns")
        samples = np.interp(grid, time, signal.real) + 1j * np.interp(grid, time, signal.imag)
        # A Hann window keeps the forward mode's conjugate and harmonics from leaking into the band.
        taper = np.hanning(len(grid))
        spectrum = np.fft.fft(samples * taper)
        bins = np.fft.fftfreq(len(grid), spacing)
        band = (bins > 0.5 * frequency) & (bins < 1.5 * frequency)
        centres.append(left + window / 2)
        sizes.append(math.sqrt(float(np.sum(np.abs(spectrum[band]) ** 2) / (len(grid) * np.sum(taper ** 2)))))
    sizes, centres = np.array(sizes), np.array(centres)
    if len(sizes) < 3 or np.any(sizes <= 0):
        raise RangeError("the reduced ring gives no amplitude of the mode to fit")
    # A decaying mode ends on the fit's floor, so only the windows above FLOOR of the first one are fitted.
    kept = sizes >= FLOOR * sizes[0]
    kept[:3] = True
    return float(np.polyfit(centres[kept], np.log(sizes[kept]), 1)[0]), centres, sizes


def run_reduced(deck, folder=None):
    """Runs a reduced ring's deck in ngspice and returns time and the p sides of every stage."""
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(folder) if folder else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        (work / "reduced.sp").write_text(deck)
        (work / ".spiceinit").write_text("set num_threads=1\n")
        try:
            result = subprocess.run(["ngspice", "-b", "reduced.sp"], cwd=work, capture_output=True, text=True,
                                    env=dict(os.environ), timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SimulationError(f"ngspice could not run the reduced ring: {error}") from None
        output = work / "reduced.txt"
        if result.returncode != 0 or not output.exists():
            raise SimulationError(f"ngspice failed on the reduced ring: {(result.stdout + result.stderr)[-800:]}")
        try:
            data = np.loadtxt(output)
        except ValueError as error:
            raise SimulationError(f"the reduced ring's file is unreadable: {error}") from None
    if data.ndim != 2 or data.shape[1] < 3:
        raise SimulationError("the reduced ring's file holds no columns of time and the stages")
    return data[:, 0], data[:, 1:]


def reduced_growth(envelope, other_step, share=0.05, stop=8e-9, step_time=0.5e-12, start=1.5e-9, folder=None):
    """The other mode's growth rate in a transient of the reduced ring, from the forward state with share of it."""
    forward = forward_state(envelope, ring.forward_step(envelope.stages))
    varactor = getattr(envelope, "varactor", None) or Varactor.linear(0.0)
    deck = reduced_deck(envelope.stage, envelope.cross, envelope.coupling, varactor, envelope.stages, forward,
                        other_step, share, stop, step_time)
    time, block = run_reduced(deck, folder)
    growth, _, _ = mode_growth(time, block, other_step, start, stop, forward.frequency)
    return growth


# THE RING AS THE SCHEMATIC BENCH RUNS IT

def schematic_model(design, tables, corner, band, vtune, stages=8):
    """The envelope model with the varactors of the ring bench's schematic: the tails from the ring's mirror and no
    wiring, as valphi predict takes them."""
    from .predict import mirrored
    from .stage import stage_model

    sized, _ = mirrored(design, tables, corner)
    stage, cross, coupling, _ = stage_model(sized, tables, corner, band, vtune, None)
    return VaractorEnvelope(stage, stages, cross, coupling, Varactor.from_tables(tables, corner, sized, vtune))
