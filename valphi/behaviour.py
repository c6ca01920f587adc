"""A behavioural ring in the time domain: one side per stage, limited pairs, first-order gate lag and thermal noise."""

import math

import numpy as np

from .errors import RangeError
from .ring import BOLTZMANN, checked_stages, closure, mode_steps

STEP = 0.5e-12


class Ring:
    def __init__(self, stage, stages, cross, coupling, temperature=300.0, noise_factor=None):
        if stage.c_series or stage.c_bypass or stage.c_mim:
            raise RangeError("the behavioural ring holds a series gate resistor or a direct gate only")
        if stage.coupling.cgd:
            raise RangeError("the behavioural ring takes the coupling gate's capacitance to ground, so it holds no C_gd")
        self.stage, self.stages = stage, checked_stages(stages)
        self.cross, self.coupling = cross, coupling
        self.sign = closure(stages)
        self.c, self.g, self.l = stage.c_tank, stage.g_total, stage.l_side
        self.tau = stage.r_gate * (stage.coupling.cgs + stage.coupling.cgd + stage.c_gate / 2)
        self.kt = BOLTZMANN * temperature
        # Channel noise of both pairs at their small-signal g_m on top of the tank's own loss.
        self.noise_conductance = self.g + (noise_factor if noise_factor is not None else 1.0) * (cross.gm + coupling.gm)
        self.omega = 1 / math.sqrt(self.l * self.c)

    def previous(self, x):
        shifted = np.roll(x, 1, axis=-1)
        shifted[..., 0] *= self.sign
        return shifted

    def following(self, u):
        shifted = np.roll(u, -1, axis=-1)
        shifted[..., -1] *= self.sign
        return shifted

    def derivative(self, x, j, u):
        gate = self.previous(x) if self.tau == 0 else u
        current = self.cross.transfer(2 * x) - self.coupling.transfer(2 * gate)
        if self.tau:
            current = current - (x - self.following(u)) / self.stage.r_gate  # the next stage's gate network
        dx = (current - self.g * x - j) / self.c
        dj = x / self.l
        du = (self.previous(x) - u) / self.tau if self.tau else np.zeros_like(u)
        return dx, dj, du

    def thermal(self, rng, count):
        """Equilibrium state of the differential half: kT/2C on each side, kT/2L in each inductor half."""
        shape = (count, self.stages)
        x = rng.normal(0.0, math.sqrt(self.kt / (2 * self.c)), shape)
        j = rng.normal(0.0, math.sqrt(self.kt / (2 * self.l)), shape)
        return x, j, self.previous(x).copy()

    def pure(self, step, amplitude, count=1):
        """A single mode at a per-side amplitude, with the inductor currents in quadrature."""
        phase = -math.radians(step) * np.arange(self.stages)
        x = np.tile(amplitude * np.cos(phase), (count, 1))
        j = np.tile(amplitude * np.sin(phase) / (self.omega * self.l), (count, 1))
        return x, j, self.previous(x).copy()

    def run(self, state, stop, rng=None, step=STEP, every=1, noise=True):
        """Integrates by fourth-order Runge-Kutta with the noise current added each step; returns sampled waves."""
        x, j, u = (np.array(value, float) for value in state)
        count = int(round(stop / step))
        sigma = math.sqrt(self.kt * self.noise_conductance / step) * step / self.c if noise else 0.0
        if noise and rng is None:
            raise RangeError("a noisy run needs its random generator")
        samples = []
        for index in range(count):
            k1 = self.derivative(x, j, u)
            k2 = self.derivative(*(value + 0.5 * step * slope for value, slope in zip((x, j, u), k1)))
            k3 = self.derivative(*(value + 0.5 * step * slope for value, slope in zip((x, j, u), k2)))
            k4 = self.derivative(*(value + step * slope for value, slope in zip((x, j, u), k3)))
            x, j, u = (value + step / 6 * (a + 2 * b + 2 * c + d) for value, a, b, c, d in zip((x, j, u), k1, k2, k3, k4))
            if sigma:
                x = x + rng.normal(0.0, sigma, x.shape)
            if index % every == every - 1:
                samples.append((x.copy(), j.copy()))
        times = step * every * (1 + np.arange(len(samples)))
        return times, np.array([sample[0] for sample in samples]), np.array([sample[1] for sample in samples]), (x, j, u)

    def phasors(self, x, j):
        """x + j omega L i: the analytic amplitude of every side for a tone near the tank resonance."""
        return x + 1j * self.omega * self.l * j

    def mode_amplitudes(self, x, j):
        """Amplitude of each of the N modes in a state, by projection on the modes' patterns."""
        z = self.phasors(x, j)
        k = np.arange(self.stages)
        return {step: np.abs(z @ np.exp(1j * math.radians(step) * k)) / self.stages for step in mode_steps(self.stages)}


def count_modes(ring, seeds, stop, rng, margin=3.0, step=STEP):
    """Noise starts from rest; the winning mode of each, or None where no mode leads the next by margin."""
    _, _, _, (x, j, _) = ring.run(ring.thermal(rng, seeds), stop, rng, step=step, every=10 ** 9)
    amplitudes = ring.mode_amplitudes(x, j)
    steps = list(amplitudes)
    table = np.array([amplitudes[value] for value in steps])
    order = np.argsort(table, axis=0)
    best, second = order[-1], order[-2]
    columns = np.arange(seeds)
    decided = table[best, columns] > margin * table[second, columns]
    return [steps[index] if ok else None for index, ok in zip(best, decided)]


# READINGS

def window_phases(times, waves, frequency, periods=4):
    """Phase of every side over windows of whole periods, by projection on the tone; returns centres and phases."""
    times, waves = np.asarray(times), np.asarray(waves)
    if len(times) < 3 or waves.shape[0] != len(times):
        raise RangeError("window_phases needs a wave sampled at each time")
    step = times[1] - times[0]
    length = int(round(periods / frequency / step))
    if length < 8 or length > len(times):
        raise RangeError(f"a window of {periods} periods does not fit the {len(times)} samples")
    centres, phases = [], []
    for begin in range(0, len(times) - length + 1, max(length // 2, 1)):
        span = times[begin:begin + length]
        tone = np.exp(-2j * math.pi * frequency * span)
        phases.append(np.tensordot(tone, waves[begin:begin + length], axes=(0, 0)))
        centres.append(span.mean())
    return np.array(centres), np.array(phases)


def step_errors(phasors, sign, step):
    """Largest deviation of the stage steps from step, in degrees, for each row of side phasors."""
    previous = np.roll(phasors, 1, axis=-1)
    previous[..., 0] *= sign
    steps = np.degrees(np.angle(previous / phasors)) % 360.0
    return np.max(np.abs((steps - step + 180.0) % 360.0 - 180.0), axis=-1)


def settle_time(times, envelope, share=0.9):
    """First time after which the envelope stays at or above share of its last value."""
    envelope = np.asarray(envelope)
    below = np.nonzero(envelope < share * envelope[-1])[0]
    if not len(below):
        return float(times[0])
    if below[-1] == len(envelope) - 1:
        raise RangeError("the envelope ends below its own final share")
    return float(times[below[-1] + 1])


def peak_envelope(times, wave, frequency):
    """Largest magnitude of a wave over each whole period, at the end of that period."""
    times, wave = np.asarray(times), np.asarray(wave)
    length = int(round(1 / frequency / (times[1] - times[0])))
    count = len(wave) // length
    if count < 2:
        raise RangeError("peak_envelope needs at least two periods of wave")
    peaks = np.abs(wave[:count * length]).reshape(count, length).max(axis=1)
    return times[length - 1:count * length:length], peaks


def kicked_start(model, kick, state, stop, rng, step=1e-12):
    """Runs from state with the kick's charges added at their delays, to stop after the first kick."""
    x, j, u = (np.array(value, float) for value in state)
    now = 0.0
    for stage, delay, volts in sorted(kick.sites, key=lambda site: site[1]):
        if delay > now:
            count = max(int(round((delay - now) / step)), 1)
            _, _, _, (x, j, u) = model.run((x, j, u), delay - now, rng, step=(delay - now) / count, every=10 ** 9)
            now = delay
        x[..., stage] += volts
    _, _, _, (x, j, u) = model.run((x, j, u), stop - now, rng, step=step, every=10 ** 9)
    return x, j, u
