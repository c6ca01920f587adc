"""Start of the ring from rest: which mode wins from thermal noise or from a start kick, and how long it takes."""

import cmath
import math
from dataclasses import dataclass

import numpy as np
from scipy import stats
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from .errors import RangeError
from .ring import BOLTZMANN, Envelope, ModeSolver, balance, closure, discrimination, forward_step, lock_time, mode_steps


# MODES AT THE START

@dataclass(frozen=True)
class ModeStart:
    step: float
    sigma: float          # small-signal growth rate, 1/s
    persists: bool        # its steady state survives a small push towards every other mode
    point: object         # the steady state of the limited pairs, a ring.Balance

    @property
    def exists(self):
        return self.point.exists

    @property
    def amplitude(self):
        return self.point.amplitude

    @property
    def frequency(self):
        return self.point.frequency


def mode_starts(stage, stages, cross, coupling):
    """Growth rate at rest and steady state of every mode whose tank band holds an eigenvalue."""
    solver = ModeSolver(stage, stages)
    envelope = Envelope(stage, stages, cross, coupling)
    found = {}
    for step in mode_steps(stages):
        mode = solver.mode(step)
        if mode is None:
            continue
        point = balance(stage, stages, cross, coupling, step)
        persists = False
        if point.exists:
            _, persists = lock_time(envelope, step, point)
        found[step] = ModeStart(step, mode.sigma, persists, point)
    return found


def noise_variance(stage, stages, temperature, noise_factor=1.0):
    """Variance of one mode's complex amplitude at rest, and its rate of rise from the noise currents."""
    c = stage.c_total
    conductance = stage.g_total + noise_factor * (stage.cross.gm + stage.coupling.gm)
    kt = BOLTZMANN * temperature
    return kt / (stages * c), kt * conductance / (stages * c ** 2)


# FROM THERMAL NOISE
# Every mode starts from an independent complex Gaussian amplitude and grows at its own rate; noise keeps
# feeding it, which adds q / 2 sigma to its variance. A wrong mode wins when it is the larger one as the
# forward mode reaches its limiting amplitude, and it keeps the ring only where its own steady state persists.

def lead_probability(sigma_forward, sigma_wrong, variance_forward, variance_wrong, limit):
    """Chance that the wrong mode is the larger as the forward one reaches limit, for Rayleigh starts."""
    if sigma_wrong <= 0:
        return 0.0
    if sigma_wrong >= sigma_forward:
        return 1.0 - lead_probability(sigma_wrong, sigma_forward, variance_wrong, variance_forward, limit)
    ratio = sigma_wrong / sigma_forward
    scale = math.sqrt(variance_forward)
    start = np.geomspace(scale * 1e-6, min(limit, scale * 12), 4000)
    density = 2 * start / variance_forward * np.exp(-start ** 2 / variance_forward)
    needed = start ** ratio * limit ** (1 - ratio)
    return float(np.trapezoid(density * np.exp(-needed ** 2 / variance_wrong), start))


def share_from_rest(stage, stages, cross, coupling, temperature, starts=None, noise_factor=1.0):
    """Share of noise starts from rest that end in each wrong mode, and which of them lead without persisting."""
    starts = starts or mode_starts(stage, stages, cross, coupling)
    forward = starts[forward_step(stages)]
    if forward.sigma <= 0 or not forward.exists:
        raise RangeError("the forward mode does not start, so no share of starts can be given")
    base, rate = noise_variance(stage, stages, temperature, noise_factor)
    variance_forward = base + rate / (2 * forward.sigma)
    ends, leads = {}, {}
    for step, mode in starts.items():
        if step == forward.step or mode.sigma <= 0:
            continue
        variance = base + rate / (2 * mode.sigma)
        leads[step] = lead_probability(forward.sigma, mode.sigma, variance_forward, variance, forward.amplitude)
        ends[step] = leads[step] if mode.persists else 0.0
    return {"ends": ends, "leads": leads, "total": sum(ends.values())}


# START KICK
# A charge into both sides of one tank at the enable edge, and the same into the tank N/2 stages on, a quarter
# of the forward mode's travel later. The two add in the forward mode and cancel in the backward one, and the
# share holds however the kicks' sizes and delay spread, as long as the forward mode stays the larger.

@dataclass(frozen=True)
class Kick:
    sites: tuple          # (stage, delay in s, per-side step in V)

    @classmethod
    def forward(cls, stages, frequency, volts, ratio=1.0, delay_scale=1.0):
        """The two-site kick of an even ring for its forward mode at frequency."""
        if closure(stages) > 0:
            raise RangeError("the two-site kick is drawn for an even ring with a crossed closure")
        site = stages // 2
        travel = (site * forward_step(stages)) % 360.0
        delay = travel / 360.0 / frequency * delay_scale
        return cls(((0, 0.0, volts), (site, delay, volts * ratio)))

    def amplitudes(self, stages, frequency, reference=None):
        """Complex amplitude that the kick gives each mode at the reference time, in volts a side."""
        omega = 2 * math.pi * frequency
        reference = max(delay for _, delay, _ in self.sites) if reference is None else reference
        return {step: sum(volts * cmath.exp(1j * (omega * (reference - delay) + math.radians(step) * stage))
                          for stage, delay, volts in self.sites) / stages
                for step in mode_steps(stages)}


def share_with_kick(stage, stages, cross, coupling, temperature, kick, starts=None, noise_factor=1.0, guard=6.0):
    """Worst chance that a wrong mode leads the forward one at limiting after a kick, from thermal noise on top.

    The forward amplitude is taken guard standard deviations below its kick, which makes the figure an upper
    bound; the wrong mode's amplitude is Rician about its own share of the kick.
    """
    starts = starts or mode_starts(stage, stages, cross, coupling)
    forward = starts[forward_step(stages)]
    if forward.sigma <= 0 or not forward.exists:
        raise RangeError("the forward mode does not start, so a kick cannot set it")
    base, rate = noise_variance(stage, stages, temperature, noise_factor)
    kicked = kick.amplitudes(stages, forward.frequency)
    spread = math.sqrt((base + rate / (2 * forward.sigma)) / 2)
    size = abs(kicked[forward.step]) - guard * spread
    if size <= 0:
        return {"ends": {}, "leads": {}, "total": 1.0, "forward_kick": abs(kicked[forward.step])}
    ends, leads = {}, {}
    for step, mode in starts.items():
        if step == forward.step or mode.sigma <= 0:
            continue
        ratio = min(mode.sigma / forward.sigma, 1.0)
        needed = size ** ratio * forward.amplitude ** (1 - ratio)
        scale = math.sqrt((base + rate / (2 * mode.sigma)) / 2)
        leads[step] = float(stats.rice.sf(needed / scale, abs(kicked[step]) / scale))
        ends[step] = leads[step] if mode.persists else 0.0
    return {"ends": ends, "leads": leads, "total": sum(ends.values()), "forward_kick": abs(kicked[forward.step])}


# START-UP TIME
# The forward mode's amplitude from the envelope model: at each amplitude the frequency settles where the
# stage's balance has no imaginary part, and the real part sets the growth.

def rise_time(stage, stages, cross, coupling, start, final_share=0.9):
    """Time for the forward mode to grow from start volts a side to final_share of its steady amplitude."""
    envelope = Envelope(stage, stages, cross, coupling)
    step = forward_step(stages)
    point = balance(stage, stages, cross, coupling, step)
    if not point.exists:
        raise RangeError("the forward mode has no steady state, so it has no rise time")
    target = final_share * point.amplitude
    if start >= target:
        return 0.0
    def derivative(_, log_amplitude):
        rate, _ = envelope.growth(step, math.exp(log_amplitude[0]))
        return [rate]

    def reached(_, log_amplitude):
        return log_amplitude[0] - math.log(target)

    reached.terminal = True
    solution = solve_ivp(derivative, (0.0, 1e-6), [math.log(start)], events=reached, max_step=5e-11, rtol=1e-6)
    if not solution.t_events[0].size:
        raise RangeError(f"the forward mode does not reach {target:.3g} V from {start:.3g} V")
    return float(solution.t_events[0][0])


def thermal_amplitude(stage, temperature):
    """Amplitude of one tank side at rest, sqrt(kT / C_node)."""
    return math.sqrt(BOLTZMANN * temperature / stage.c_total)


# GATE RESISTOR NOISE
# The resistor's 4kTR reaches the coupling gate through the gate's own divider and the tank through g_mc.

def gate_resistor_noise(stage, frequency, gamma=1.0):
    """The lag resistor's noise current against the tank's own, and what it adds to the ring's phase noise in dB."""
    omega = 2 * math.pi * frequency
    resistor = stage.r_gate * stage.coupling.gm ** 2 * abs(stage.gate(omega)) ** 2
    others = stage.g_total + gamma * (stage.cross.gm + stage.coupling.gm)
    return {"ratio": resistor / stage.g_total, "cost_db": 10 * math.log10((others + resistor) / others)}


# ONE CORNER

def corner_summary(stage, stages, cross, coupling, temperature, kick=None, starts=None, thermal_rise=True):
    """Every start and mode figure of one stage model, for the valphi ring table."""
    found = discrimination(stage, stages)
    summary = {"stages": stages, "discrimination": found["discrimination"], "nearest": found["nearest"],
               "threshold": found["forward"], "modes": {}}
    starts = starts or mode_starts(stage, stages, cross, coupling)
    for step in mode_steps(stages):
        mode = starts.get(step)
        summary["modes"][step] = {"threshold": found["thresholds"][step], "sigma": mode.sigma if mode else math.nan,
                                  "persists": bool(mode and mode.persists), "point": mode.point if mode else None}
    forward = starts.get(forward_step(stages))
    summary["starts"] = bool(forward and forward.sigma > 0 and forward.exists)
    if not summary["starts"]:
        return summary
    summary["forward"] = forward.point
    summary["lock"], summary["locks"] = lock_time(Envelope(stage, stages, cross, coupling), forward.step, forward.point)
    summary["share"] = share_from_rest(stage, stages, cross, coupling, temperature, starts)
    summary["thermal"] = thermal_amplitude(stage, temperature)
    summary["rise"] = rise_time(stage, stages, cross, coupling, summary["thermal"]) if thermal_rise else math.nan
    if kick is not None:
        summary["kick_share"] = share_with_kick(stage, stages, cross, coupling, temperature, kick, starts)
        kicked = abs(kick.amplitudes(stages, forward.frequency)[forward.step])
        summary["kick_rise"] = rise_time(stage, stages, cross, coupling, kicked)
    summary["noise"] = gate_resistor_noise(stage, forward.frequency)
    return summary
