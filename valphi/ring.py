"""The ring condition, the modes and the large-signal balance of an N-stage coupled LC ring."""

import cmath
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import linalg
from scipy.optimize import brentq, fsolve

from .errors import RangeError

BOLTZMANN = 1.380649e-23

# Internal units keep the matrices near 1: fF, mS, ps, nH and mA.
C0, G0, T0 = 1e-15, 1e-3, 1e-12
L0 = T0 / G0


# MODES

def checked_stages(stages):
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 2:
        raise RangeError(f"a ring needs a whole number of stages from 2, not {stages!r}")
    return stages


def closure(stages):
    """-1 where the last stage drives the first crossed (even N), +1 where it drives it straight (odd N)."""
    return -1 if checked_stages(stages) % 2 == 0 else 1


def mode_steps(stages):
    """The stage steps in degrees of lag that the closure allows, one for each of the N modes."""
    start = 180.0 if closure(stages) < 0 else 0.0
    return [round((start + 360.0 * m) / stages % 360.0, 9) for m in range(stages)]


def forward_step(stages):
    """The forward mode: the smallest step above 180 degrees, where every tank runs above its resonance."""
    return min(step for step in mode_steps(stages) if step > 180.0)


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def tank_angle(step, lag=0.0):
    """The admittance angle that the tank must supply in a mode, positive above resonance."""
    return wrapped(step - 180.0 - lag)


# CLOSED FORMS
# One side of a stage with per-device transconductances: the tank has l_side, c_node and the loss g_se,
# the cross pair adds -g_mx and the coupling pair drives the side with g_mc times the previous side.

def tank_phase(stages):
    """The phase that every tank supplies at threshold in a ring of ideal transconductors, in degrees."""
    return 180.0 / checked_stages(stages)


def net_loss(g_se, g_mx):
    net = g_se - g_mx
    if net <= 0:
        raise RangeError(f"the cross pair ({g_mx * 1e3:.4g} mS) cancels the whole tank loss ({g_se * 1e3:.4g} mS), "
                         "so each tank oscillates alone and the ring has no threshold")
    return net


def linear_threshold(stages, g_se, g_mx=0.0):
    """g_mc at which the forward mode of a ring of ideal transconductors starts."""
    cosine = math.cos(math.radians(tank_phase(stages)))
    if cosine < 1e-9:
        raise RangeError(f"a ring of {stages} stages needs {tank_phase(stages):g} degrees from each tank, "
                         "which no coupling gain reaches")
    return net_loss(g_se, g_mx) / cosine


def threshold_frequency(stages, g_se, c_node, l_side, g_mx=0.0, sense=1):
    """Angular frequency of the forward (sense 1) or backward (sense -1) mode at its threshold."""
    susceptance = sense * net_loss(g_se, g_mx) * math.tan(math.radians(tank_phase(stages)))
    return (susceptance + math.sqrt(susceptance ** 2 + 4 * c_node / l_side)) / (2 * c_node)


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RangeError(f"{name} must be a number above zero, not {value!r}")
    return float(value)


def ideal_tank(rdiff, q, f0):
    """Per-side loss, capacitance and inductance of a tank given by R_diff, Q and its resonance."""
    rdiff, q, f0 = positive("R_diff", rdiff), positive("Q", q), positive("f0", f0)
    omega = 2 * math.pi * f0
    l_diff = rdiff / (q * omega)
    return 2 / rdiff, 2 / (omega ** 2 * l_diff), l_diff / 2


def hand_figures(stages, rdiff, q, f0, g_mx=0.0):
    """Forward threshold in mS and offset from the tank resonance in percent, for ideal transconductors."""
    if g_mx < 0:
        raise RangeError(f"g_mx must not be negative, not {g_mx!r}")
    g_se, c_node, l_side = ideal_tank(rdiff, q, f0)
    threshold = linear_threshold(stages, g_se, g_mx)
    omega = threshold_frequency(stages, g_se, c_node, l_side, g_mx)
    return {"gmc_threshold_ms": threshold * 1e3, "offset_pct": (omega / (2 * math.pi * f0) - 1) * 100}


# NODAL RING
# Every element is stamped from per-device nodal equations. A capacitor is stamped at both of its ends,
# each pair has its own common-source node, and the coupling gate sits behind its own network.

@dataclass(frozen=True)
class Device:
    gm: float
    gds: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    cdb: float = 0.0


@dataclass(frozen=True)
class Stage:
    """One stage, per side. c_side and g_side are the tank's own, without the pairs."""

    l_side: float
    c_side: float
    g_side: float
    cross: Device
    coupling: Device
    r_gate: float = 0.0          # series gate resistor, the lag element
    c_gate: float = 0.0          # the resistor's own capacitance, half at each end
    c_bypass: float = 0.0        # across the gate resistor
    c_series: float = 0.0        # AC-coupled gate with r_bias to ground, a lead element
    r_bias: float = 0.0
    c_mim: float = 0.0           # gate-drain capacitor from the previous tank to this one
    c_tail: float = 20e-15       # each pair's common source
    g_tail: float = 0.0

    def with_gm(self, g_mx=None, g_mc=None):
        cross = self.cross if g_mx is None else replace(self.cross, gm=g_mx)
        coupling = self.coupling if g_mc is None else replace(self.coupling, gm=g_mc)
        return replace(self, cross=cross, coupling=coupling)

    @property
    def c_total(self):
        """Side capacitance in the differential mode with the coupling gate taken as still (a figure, not a model)."""
        return self.c_tank + self.coupling.cgd

    @property
    def c_tank(self):
        """Side capacitance to ground in the differential mode, the coupling device's gate-drain capacitance apart."""
        cross, coupling = self.cross, self.coupling
        return self.c_side + cross.cdb + cross.cgs + 4 * cross.cgd + coupling.cdb + 2 * self.c_mim + self.c_gate / 2

    @property
    def g_total(self):
        return self.g_side + self.cross.gds + self.coupling.gds

    def divider(self, omega):
        """The coupling gate as h_previous times the previous tank plus h_own times this stage's own tank.

        The gate node is solved exactly: its resistor or series capacitor to the previous tank, its bias resistor,
        C_gs to the still common source, and C_gd to this stage's own tank.
        """
        coupling = self.coupling
        if self.c_series:
            series = 1j * omega * self.c_series
            ground = (1 / self.r_bias if self.r_bias else 0.0) + 1j * omega * (coupling.cgs + self.c_gate / 2)
        elif self.r_gate:
            series = 1 / self.r_gate + 1j * omega * self.c_bypass
            ground = 1j * omega * (coupling.cgs + self.c_gate / 2)
        else:
            return 1.0 + 0j, 0j
        total = series + ground + 1j * omega * coupling.cgd
        return series / total, 1j * omega * coupling.cgd / total

    def gate(self, omega):
        """The coupling gate's voltage over the previous tank's with this stage's own tank still."""
        return self.divider(omega)[0]

    def tank(self, omega):
        """The side's own admittance to ground, without the pairs' transconductances and the gate networks."""
        return self.g_total + 1j * (omega * self.c_tank - 1 / (omega * self.l_side))

    def mode_admittance(self, omega, step):
        """Side admittance in a mode, with both gate networks and C_gd in it; the coupling gate's share comes apart.

        Returns (admittance, gate) where gate is the coupling gate over this side's own voltage in the mode.
        """
        forward, backward = cmath.exp(1j * math.radians(step)), cmath.exp(-1j * math.radians(step))
        previous, own = self.divider(omega)
        gate = previous * forward + own
        coupling = self.coupling
        admittance = self.tank(omega) + 1j * omega * coupling.cgd * (1 - gate)
        if self.c_series or self.r_gate:
            series = 1j * omega * self.c_series if self.c_series else 1 / self.r_gate + 1j * omega * self.c_bypass
            admittance += series * (1 - (previous + own * backward))
        else:
            admittance += 1j * omega * (coupling.cgs + coupling.cgd * (1 - backward))
        admittance += 1j * omega * self.c_mim * ((1 - forward) + (1 - backward))
        return admittance, gate

    def slope(self, omega):
        """dY/d(j omega) of the side's own tank."""
        return self.c_tank + 1 / (omega ** 2 * self.l_side)

    def lag(self, omega):
        """The coupling path's lag in degrees, negative for a lead."""
        return -math.degrees(cmath.phase(self.gate(omega)))

    def resonance(self):
        return 1 / math.sqrt(self.l_side * self.c_total)


class Network:
    """Nodes, elements and the descriptor matrices E x' = A x, in internal units, complex for the per-mode form."""

    def __init__(self):
        self.nodes = {}
        self.inductors = []
        self.entries = []  # (matrix, row, column, value)

    def node(self, name):
        if name is None:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def admittance(self, kind, a, b, value, twist=1.0):
        """Two-terminal element between a and b; b's own voltage is seen from a through twist, and the mirror
        element of the next stage is seen from b through its inverse."""
        a, b = self.node(a), self.node(b)
        self.entries.append((kind, a, a, value))
        if b is not None:
            self.entries += [(kind, b, b, value), (kind, a, b, -value * twist), (kind, b, a, -value / twist)]

    def capacitor(self, a, b, value, twist=1.0):
        if value:
            self.admittance("C", a, b, value / C0, twist)

    def conductance(self, a, b, value, twist=1.0):
        if value:
            self.admittance("G", a, b, value / G0, twist)

    def device(self, drain, gate, source, device, gate_twist=1.0):
        drain, gate, source = self.node(drain), self.node(gate), self.node(source)
        gm, gds = device.gm / G0, device.gds / G0
        self.entries += [("G", drain, gate, gm * gate_twist), ("G", drain, source, -gm - gds), ("G", drain, drain, gds),
                         ("G", source, gate, -gm * gate_twist), ("G", source, source, gm + gds), ("G", source, drain, -gds)]

    def inductor(self, a, value):
        self.inductors.append((self.node(a), value / L0))

    def matrices(self):
        size, count = len(self.nodes), len(self.inductors)
        capacitance = np.zeros((size, size), complex)
        conductance = np.zeros((size, size), complex)
        for kind, matrix in (("C", capacitance), ("G", conductance)):
            entries = [(row, column, value) for entry_kind, row, column, value in self.entries if entry_kind == kind]
            if entries:
                rows, columns, values = zip(*entries)
                np.add.at(matrix, (np.array(rows), np.array(columns)), np.array(values, complex))
        incidence = np.zeros((size, count))
        for column, (node, _) in enumerate(self.inductors):
            incidence[node, column] = 1.0
        e = linalg.block_diag(capacitance, np.diag([value for _, value in self.inductors]))
        a = np.block([[-conductance, -incidence], [incidence.T, np.zeros((count, count))]])
        return e, a


def stamp_stage(network, stage, k, previous, twist=1.0):
    """Stamps stage k; previous maps its sides to the tank nodes that drive its coupling gates."""
    for side, other in (("p", "n"), ("n", "p")):
        tank, gate = f"{side}{k}", f"g{side}{k}"
        network.capacitor(tank, None, stage.c_side)
        network.conductance(tank, None, stage.g_side)
        network.inductor(tank, stage.l_side)

        # CROSS PAIR
        network.device(tank, f"{other}{k}", f"sx{k}", stage.cross)
        network.capacitor(f"{other}{k}", f"sx{k}", stage.cross.cgs)
        network.capacitor(f"{other}{k}", tank, stage.cross.cgd)
        network.capacitor(tank, None, stage.cross.cdb)

        # COUPLING PAIR AND ITS GATE NETWORK
        driver = previous[side]
        if stage.c_series or stage.r_gate:
            if stage.c_series:
                network.capacitor(gate, driver, stage.c_series, twist)
                network.conductance(gate, None, 1 / stage.r_bias if stage.r_bias else 0.0)
            else:
                network.conductance(gate, driver, 1 / stage.r_gate, twist)
                network.capacitor(gate, driver, stage.c_bypass, twist)
            network.capacitor(gate, None, stage.c_gate / 2)
            network.capacitor(driver, None, stage.c_gate / 2)
            network.device(tank, gate, f"sc{k}", stage.coupling)
            network.capacitor(gate, f"sc{k}", stage.coupling.cgs)
            network.capacitor(gate, tank, stage.coupling.cgd)
        else:
            # The gate is the previous tank node itself.
            network.device(tank, driver, f"sc{k}", stage.coupling, gate_twist=twist)
            network.capacitor(f"sc{k}", driver, stage.coupling.cgs, twist)
            network.capacitor(tank, driver, stage.coupling.cgd, twist)
        network.capacitor(tank, None, stage.coupling.cdb)
        network.capacitor(tank, driver, stage.c_mim, twist)

    for source in (f"sx{k}", f"sc{k}"):
        network.capacitor(source, None, stage.c_tail)
        network.conductance(source, None, stage.g_tail)


@dataclass(frozen=True)
class Mode:
    step: float          # degrees of lag from one stage to the next
    sigma: float         # growth rate of the envelope, 1/s
    frequency: float     # Hz
    gate_ratio: float    # coupling gate amplitude over the previous tank's
    tank_angle: float    # admittance angle of the passive tank, degrees, positive above resonance

    @property
    def eigenvalue(self):
        return complex(self.sigma, 2 * math.pi * self.frequency)


def differential(vector, nodes, stages):
    p = np.array([vector[nodes[f"p{k}"]] for k in range(stages)])
    n = np.array([vector[nodes[f"n{k}"]] for k in range(stages)])
    return p - n, p + n


class NodalRing:
    """All N stages in one state matrix; its eigenvectors name the modes by their measured stage step."""

    def __init__(self, stage, stages):
        self.stage, self.stages = stage, checked_stages(stages)
        self.network = Network()
        sign = closure(stages)
        for k in range(stages):
            last = stages - 1
            if k > 0:
                previous = {"p": f"p{k - 1}", "n": f"n{k - 1}"}
            elif sign < 0:
                previous = {"p": f"n{last}", "n": f"p{last}"}
            else:
                previous = {"p": f"p{last}", "n": f"n{last}"}
            stamp_stage(self.network, stage, k, previous)

    def eigen(self):
        e, a = self.network.matrices()
        values, vectors = linalg.eig(a.real, e.real)
        return values / T0, vectors

    def modes(self, window=(0.5, 2.0)):
        """The eigenvalue nearest the tank band of every mode, keyed by its stage step."""
        values, vectors = self.eigen()
        allowed = np.array(mode_steps(self.stages))
        centre = self.stage.resonance()
        found = {}
        for value, vector in zip(values, vectors.T):
            if not np.isfinite(value) or not window[0] * centre < value.imag < window[1] * centre:
                continue
            diff, common = differential(vector, self.network.nodes, self.stages)
            if np.linalg.norm(common) > 0.05 * np.linalg.norm(diff):
                continue
            steps = -np.degrees(np.angle(diff[1:] / diff[:-1])) % 360.0
            mean = math.degrees(cmath.phase(np.mean(np.exp(1j * np.radians(steps))))) % 360.0
            nearest = float(allowed[np.argmin(np.abs(wrapped(allowed - mean)))])
            if np.max(np.abs(wrapped(steps - nearest))) > 1.0:
                continue
            if nearest not in found or value.real > found[nearest][0].real:
                found[nearest] = (value, vector)
        return {step: self.describe(step, value, vector) for step, (value, vector) in sorted(found.items())}

    def describe(self, step, value, vector):
        nodes = self.network.nodes
        tank = vector[nodes["p1"]]
        driver = vector[nodes["p0"]]
        gate = vector[nodes["gp1"]] if "gp1" in nodes else driver
        return Mode(step, value.real, value.imag / (2 * math.pi), abs(gate / driver),
                    passive_angle(self.stage, value.imag, tank, gate, vector[nodes["n1"]]))


def passive_angle(stage, omega, tank, gate, other):
    """Angle of the current that the pairs drive into the tank against the tank voltage."""
    current = stage.cross.gm * other + stage.coupling.gm * gate
    return math.degrees(cmath.phase(-current / tank)) if abs(current) else float("nan")


class ModeSolver:
    """One stage with its neighbours folded in by the mode's step: the same eigenvalues as the whole ring, mode by mode."""

    def __init__(self, stage, stages):
        self.stage, self.stages = stage, checked_stages(stages)

    def solve(self, step):
        twist = cmath.exp(1j * math.radians(step))  # the previous stage leads this one by step
        network = Network()
        stamp_stage(network, self.stage, 0, {"p": "p0", "n": "n0"}, twist)
        e, a = network.matrices()
        values, vectors = linalg.eig(a, e)
        return values / T0, vectors, network.nodes

    def mode(self, step, window=(0.5, 2.0)):
        values, vectors, nodes = self.solve(step)
        centre = self.stage.resonance()
        best = None
        for value, vector in zip(values, vectors.T):
            if not np.isfinite(value) or not window[0] * centre < value.imag < window[1] * centre:
                continue
            p, n = vector[nodes["p0"]], vector[nodes["n0"]]
            if abs(p + n) > 0.05 * abs(p - n):
                continue
            if best is None or value.real > best[0].real:
                best = (value, vector)
        if best is None:
            return None
        value, vector = best
        tank = vector[nodes["p0"]]
        driver = tank * cmath.exp(1j * math.radians(step))
        gate = vector[nodes["gp0"]] if "gp0" in nodes else driver
        return Mode(step, value.real, value.imag / (2 * math.pi), abs(gate / driver),
                    passive_angle(self.stage, value.imag, tank, gate, vector[nodes["n0"]]))

    def modes(self):
        return {step: mode for step in mode_steps(self.stages) if (mode := self.mode(step)) is not None}


def mode_threshold(stage, stages, step):
    """The coupling g_m at which a mode starts, everything else held; inf where it never does, 0 where it needs none."""

    def growth(g_mc):
        mode = ModeSolver(stage.with_gm(g_mc=g_mc), stages).mode(step)
        return -math.inf if mode is None else mode.sigma

    floor = 1e-9
    if growth(floor) > 0:
        return 0.0

    # Doubling from the net loss brackets the threshold before the mode leaves the tank's band.
    high = max(stage.g_total - stage.cross.gm, 1e-4)
    for _ in range(12):
        value = growth(high)
        if value > 0:
            return brentq(growth, floor, high, xtol=1e-12, rtol=1e-10)
        if value == -math.inf:
            return math.inf
        high *= 2
    return math.inf


def discrimination(stage, stages):
    """The forward threshold, every other mode's, and the lowest of theirs over the forward one."""
    thresholds = {step: mode_threshold(stage, stages, step) for step in mode_steps(stages)}
    forward = forward_step(stages)
    others = {step: value for step, value in thresholds.items() if step != forward}
    nearest = min(others, key=lambda step: others[step])
    if thresholds[forward] == 0.0:
        ratio = math.nan
    else:
        ratio = others[nearest] / thresholds[forward]
    return {"thresholds": thresholds, "forward": thresholds[forward], "nearest": nearest, "discrimination": ratio}


# LIMITED PAIRS
# The pair's half-circuit current, one device's deviation from half the tail, against the difference of
# its two gates. Its describing function is the fundamental of that current over the per-side amplitude.

ANGLES = np.linspace(0.0, 2 * math.pi, 64, endpoint=False)


class Pair:
    def __init__(self, tail, gm, transfer, label):
        self.tail, self.gm, self.transfer, self.label = tail, gm, transfer, label

    @classmethod
    def tanh(cls, gm, tail):
        positive("pair g_m", gm)
        positive("tail current", tail)
        return cls(tail, gm, lambda v: 0.5 * tail * np.tanh(gm * v / tail), f"tanh pair {gm * 1e3:.3g} mS, {tail * 1e3:.3g} mA")

    @classmethod
    def sampled(cls, differences, currents, tail, label):
        """A static transfer from a table of the gate difference and one device's deviation."""
        differences, currents = np.asarray(differences, float), np.asarray(currents, float)
        if len(differences) < 5 or np.any(np.diff(differences) <= 0) or not np.all(np.isfinite(currents)):
            raise RangeError(f"{label}: the pair's transfer needs ascending, finite samples")
        middle = int(np.argmin(np.abs(differences)))
        span = differences[middle + 1] - differences[middle - 1]
        gm = 2 * (currents[middle + 1] - currents[middle - 1]) / span
        low, high = currents[0], currents[-1]
        return cls(tail, gm, lambda v: np.interp(v, differences, currents, left=low, right=high), label)

    def df(self, amplitude):
        """Per-device transconductance for a sine of this per-side amplitude on the gates."""
        if amplitude <= 1e-9:
            return self.gm
        current = self.transfer(2 * amplitude * np.cos(ANGLES))
        return 2 * np.mean(current * np.cos(ANGLES)) / amplitude


# LARGE-SIGNAL BALANCE

@dataclass(frozen=True)
class Balance:
    step: float
    exists: bool
    frequency: float = math.nan
    amplitude: float = math.nan      # per side, peak
    gate_ratio: float = math.nan
    tank_angle: float = math.nan
    g_mx: float = math.nan           # describing functions at the balance
    g_mc: float = math.nan
    q_eff: float = math.nan

    @property
    def swing(self):
        """Differential peak across the tank."""
        return 2 * self.amplitude


def balance(stage, stages, cross, coupling, step, low=1e-5, high=3.0):
    """Amplitude and frequency at which a mode holds itself with both pairs limited; exists is False where it cannot."""
    guess = abs(stage.gate(stage.resonance()))

    def solve(amplitude):
        ratio = guess
        for _ in range(8):
            trial = stage.with_gm(cross.df(amplitude), coupling.df(amplitude * ratio))
            mode = ModeSolver(trial, stages).mode(step)
            if mode is None or abs(mode.gate_ratio - ratio) < 1e-6 * ratio:
                break
            ratio = mode.gate_ratio
        return trial, mode

    def growth(log_amplitude):
        _, mode = solve(math.exp(log_amplitude))
        return -1e15 if mode is None else mode.sigma

    if growth(math.log(low)) <= 0:
        return Balance(step, False)
    if growth(math.log(high)) > 0:
        raise RangeError(f"the mode at {step:g} degrees still grows at {high:g} V a side, so the pairs do not limit it")
    amplitude = math.exp(brentq(growth, math.log(low), math.log(high), xtol=1e-6))
    trial, mode = solve(amplitude)
    q_eff = effective_q(trial, mode.frequency, amplitude, cross, step)
    return Balance(step, True, mode.frequency, amplitude, mode.gate_ratio, mode.tank_angle,
                   trial.cross.gm, trial.coupling.gm, q_eff)


def effective_q(stage, frequency, amplitude, cross, step=None):
    """Half the phase that one stage moves by per unit of its own tank's df/f, with its input held.

    The coupling pair's drive stays as it is at the balance. Only the cross pair's describing function depends
    on the stage's own amplitude, so the detuned stage settles where |drive| = s |Y - G_x(s)|.
    """
    omega = 2 * math.pi * frequency
    admittance = stage.tank(omega) if step is None else stage.mode_admittance(omega, step)[0]
    drive = amplitude * (admittance - cross.df(amplitude))

    def phase(detuning):
        shifted = admittance - 2j * omega * stage.c_total * detuning

        def mismatch(size):
            return size * abs(shifted - cross.df(size)) - abs(drive)

        size = brentq(mismatch, 0.5 * amplitude, 2.0 * amplitude, xtol=1e-12 * amplitude)
        return cmath.phase(drive / (shifted - cross.df(size)))

    step_size = 1e-4
    return abs(wrapped(math.degrees(phase(step_size) - phase(-step_size)))) * math.pi / 180 / (4 * step_size)


# ENVELOPE MODEL
# The complex amplitude z of every stage's side in a frame turning at omega: Y'(omega) dz/dt = I(z) - Y(omega) z,
# with the pairs' currents from their describing functions. Its steady states are the balances of the lumped
# stage, and its Jacobian there tells how fast the phases lock and whether a mode survives a small push.

class Envelope:
    def __init__(self, stage, stages, cross, coupling):
        if stage.c_mim:
            raise RangeError("the envelope model holds no gate-drain capacitor between tanks")
        self.stage, self.stages = stage, checked_stages(stages)
        self.cross, self.coupling = cross, coupling
        self.sign = closure(stages)

    def previous(self, z):
        shifted = np.roll(z, 1)
        shifted[0] *= self.sign
        return shifted

    def following(self, z):
        shifted = np.roll(z, -1)
        shifted[-1] *= self.sign
        return shifted

    def rate(self, z, omega):
        """dz/dt of every side: the pairs' currents from their describing functions and the linear stage."""
        stage = self.stage
        previous, own = stage.divider(omega)
        gate = previous * self.previous(z) + own * z
        cross = np.array([self.cross.df(abs(value)) for value in z])
        coupling = np.array([self.coupling.df(abs(value)) for value in gate])
        current = cross * z - coupling * gate - stage.tank(omega) * z - 1j * omega * stage.coupling.cgd * (z - gate)
        if stage.c_series or stage.r_gate:
            series = 1j * omega * stage.c_series if stage.c_series else 1 / stage.r_gate + 1j * omega * stage.c_bypass
            current -= series * (z - self.following(gate))
        else:
            current -= 1j * omega * (stage.coupling.cgs * z + stage.coupling.cgd * (z - self.following(z)))
        return current / stage.slope(omega)

    def net(self, step, amplitude, omega):
        """(I - Y z) / (Y' z) for the pure mode at this amplitude: its real part is the growth rate."""
        admittance, gate = self.stage.mode_admittance(omega, step)
        return (self.cross.df(amplitude) - self.coupling.df(amplitude * abs(gate)) * gate - admittance) / self.stage.slope(omega)

    def growth(self, step, amplitude):
        """Growth rate of the pure mode at this amplitude, at the frequency where the balance has no imaginary part."""
        centre = self.stage.resonance()
        omega = brentq(lambda value: self.net(step, amplitude, value).imag, 0.7 * centre, 1.4 * centre, xtol=1.0)
        return self.net(step, amplitude, omega).real, omega

    def balance(self, step, low=1e-5, high=3.0):
        """The lumped stage's steady state of a mode: exists, per-side amplitude and frequency in Hz."""
        def rate(log_amplitude):
            return self.growth(step, math.exp(log_amplitude))[0]

        try:
            if rate(math.log(low)) <= 0:
                return False, math.nan, math.nan
        except ValueError:
            return False, math.nan, math.nan
        if rate(math.log(high)) > 0:
            raise RangeError(f"the mode at {step:g} degrees still grows at {high:g} V a side, so the pairs do not limit it")
        amplitude = math.exp(brentq(rate, math.log(low), math.log(high), xtol=1e-6))
        return True, amplitude, self.growth(step, amplitude)[1] / (2 * math.pi)

    def steady(self, step, guess):
        """Amplitude and angular frequency of the mode's steady state in the lumped stage."""
        def residual(values):
            error = self.net(step, abs(values[0]), values[1] * 1e11) * self.stage.slope(values[1] * 1e11) / self.stage.g_total
            return [error.real, error.imag]

        # fsolve reports no progress when it starts on the solution, so the residual alone is judged.
        solution, *_ = fsolve(residual, [guess.amplitude, 2 * math.pi * guess.frequency / 1e11], xtol=1e-12, full_output=True)
        if max(abs(value) for value in residual(solution)) > 1e-8:
            raise RangeError(f"the envelope model has no steady state near the balance of the mode at {step:g} degrees")
        return abs(solution[0]), solution[1] * 1e11

    def jacobian(self, step, amplitude, omega):
        z = amplitude * np.exp(-1j * math.radians(step) * np.arange(self.stages))
        size = self.stages
        state = np.concatenate([z.real, z.imag])

        def flow(vector):
            value = self.rate(vector[:size] + 1j * vector[size:], omega)
            return np.concatenate([value.real, value.imag])

        delta = 1e-7 * amplitude
        columns = [(flow(state + delta * unit) - flow(state - delta * unit)) / (2 * delta) for unit in np.eye(2 * size)]
        return np.array(columns).T

    def locking(self, step, balance_point):
        """Eigenvalues of the perturbations about a mode's steady state, the turning of the whole ring taken out."""
        amplitude, omega = self.steady(step, balance_point)
        values = np.linalg.eigvals(self.jacobian(step, amplitude, omega))
        neutral = int(np.argmin(np.abs(values)))
        return np.delete(values, neutral), amplitude, omega


def lock_time(envelope, step, balance_point):
    """Time constant of the slowest perturbation about the mode, and whether every one decays."""
    values, _, _ = envelope.locking(step, balance_point)
    slowest = float(np.max(values.real))
    return (-1 / slowest if slowest < 0 else math.inf), slowest < 0
