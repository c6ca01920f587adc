"""lcvco16_stage as the ring model sees it: the tank from valphi.tank, the pairs from the device tables."""

import math
import tomllib
from dataclasses import dataclass

import numpy as np

from .errors import ConfigError, RangeError
from .ring import Device, Pair, Stage
from .tank import NMOS, Condition, StageParts, fingers, tails

# PPD POLY RESISTOR
# Sheet resistance of rppd at the kit's res_typ, res_bcs and res_wcs, its head resistance per end and
# temperature coefficients, as the kit's resistor model states them.
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_HEAD = 35e-6          # ohm m, divided by the width, at each end
RPPD_WIDTH_GAIN = 0.006e-6
RPPD_TC = 170e-6
RPPD_HEAD_TC = -950e-6
T_NOMINAL = 27.0


def rppd(w, l, res="typ", temp=T_NOMINAL):
    if res not in RPPD_SHEET:
        raise RangeError(f"no rppd corner {res}; the kit has {', '.join(RPPD_SHEET)}")
    body = RPPD_SHEET[res] * l / (w + RPPD_WIDTH_GAIN) * (1 + RPPD_TC * (temp - T_NOMINAL))
    heads = 2 * RPPD_HEAD / w * (1 + RPPD_HEAD_TC * (temp - T_NOMINAL))
    return body + heads


# CORNERS

def load(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} is not valid TOML: {error}") from None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str
    rsh_tm2: float
    rho_sub: float
    cload: float
    vtune_lo: float
    vtune_hi: float


def corners(path="signoff/lcvco16.limits.toml"):
    found = []
    for entry in load(path).get("corner", []):
        params = entry.get("params", {})
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"), float(params["rsh_tm2"]),
                                float(params["rho_sub"]), float(params["cload"]), float(params["vtune_lo"]),
                                float(params["vtune_hi"])))
        except (KeyError, TypeError, ValueError) as error:
            raise ConfigError(f"{path}: corner {entry.get('name', '?')} lacks a readable {error}") from None
    if not found:
        raise ConfigError(f"{path} holds no corners")
    return {corner.name: corner for corner in found}


# DEVICE CURRENT AND GATE CAPACITANCE
# Drain current (or a capacitance) per width against VGS, VDS and VSB, from the table sheets of one length. A line at
# VDS = 0 is added below the grid: with no current, so that a device pushed into deep triode stays sane, and for a
# capacitance with the first line's values.

class Surface:
    """quantity per width over (VSB, VDS, VGS) at one length; the drain current unless a capacitance is named, which
    below the grid's first VDS line keeps that line's value."""

    def __init__(self, tables, device, corner, temp, length, finger=None, quantity="id_w"):
        body = [value for value in tables.grid.vsb] if tables.grid.kit.device(device)["polarity"] > 0 else [0.0]
        lengths = tables.grid.lengths
        if not lengths[0] - 1e-15 <= length <= lengths[-1] + 1e-15:
            raise RangeError(f"L {length * 1e6:g} um lies outside the tables' {lengths[0] * 1e6:g} to {lengths[-1] * 1e6:g} um")
        upper = min(int(np.searchsorted(lengths, length - 1e-15)), len(lengths) - 1)
        lower = upper if math.isclose(lengths[upper], length, rel_tol=1e-9) else upper - 1
        weight = 0.0 if lower == upper else (length - lengths[lower]) / (lengths[upper] - lengths[lower])
        grids = []
        scale = 1.0 if quantity == "id_w" else 1 / tables.grid.width(tables.finger_width(finger))
        for index in sorted({lower, upper}):
            sheets = [self.values(tables.sheet(device, corner, temp, lengths[index], vsb, **fingers(tables, finger)),
                                  quantity) * scale for vsb in body]
            below = (lambda sheet: np.zeros(len(tables.grid.vgs))) if quantity == "id_w" else (lambda sheet: sheet[0])
            grids.append(np.stack([np.vstack([below(sheet), sheet]) for sheet in sheets]))
        self.data = grids[0] if len(grids) == 1 else (1 - weight) * grids[0] + weight * grids[1]
        self.axes = [np.array(body), np.concatenate([[0.0], tables.grid.vds]), np.asarray(tables.grid.vgs)]

    @staticmethod
    def values(sheet, quantity):
        """A sheet's grid of quantity; cgs is C_GG less C_GD, the gate's capacitance to its source and bulk."""
        if quantity == "cgs":
            return sheet.data["cgg"] - sheet.data["cgd"]
        return sheet.data[quantity]

    def __call__(self, vgs, vds, vsb):
        """quantity per width, linear between the grid's points on each axis and straight on past its ends."""
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, float), np.maximum(np.asarray(vds, float), 0.0),
                                             np.maximum(np.asarray(vsb, float), 0.0))
        indices, weights = [], []
        for axis, value in zip(self.axes, (vsb, vds, vgs)):
            if len(axis) == 1:
                indices.append(np.zeros(value.shape, int))
                weights.append(np.zeros(value.shape))
                continue
            index = np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2)
            indices.append(index)
            weights.append((value - axis[index]) / (axis[index + 1] - axis[index]))
        (body, drain, gate), (w_body, w_drain, w_gate) = indices, weights
        result = 0.0
        for d_body in (0, 1) if len(self.axes[0]) > 1 else (0,):
            factor_body = w_body if d_body else 1 - w_body
            for d_drain in (0, 1):
                factor_drain = w_drain if d_drain else 1 - w_drain
                for d_gate in (0, 1):
                    factor_gate = w_gate if d_gate else 1 - w_gate
                    result = result + (factor_body * factor_drain * factor_gate
                                       * self.data[body + d_body, drain + d_drain, gate + d_gate])
        return np.maximum(result, 0.0)


def common_source(surface, width, tail, gates, drains, vdd):
    """Common-source voltage at which two devices carry the tail together, by bisection for every sample."""
    gates = [np.asarray(gate, float) for gate in gates]
    low = np.full(np.broadcast(*gates).shape, -0.2)
    high = np.full(low.shape, vdd + 0.6)

    def excess(source):
        return width * sum(surface(gate - source, drain - source, source) for gate, drain in zip(gates, drains)) - tail

    if np.any(excess(low) < 0):
        raise RangeError(f"the pair cannot carry {tail * 1e3:.3g} mA with its gates near {vdd:g} V")
    for _ in range(24):
        middle = 0.5 * (low + high)
        above = excess(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


# LARGE-SIGNAL GATE
# The coupling pair's gates swing by about their tail's worth of drive, and the common source follows the higher
# gate, so that the device that conducts sees little of its gate's swing across C_GS. The gate's capacitance at the
# carrier is the fundamental of its charging current over the swing, from C_GG - C_GD of the tables along the
# cycle with the source solved at every phase. Drains are held at vdd, as pair_device_from_tables holds them.

GATE_PHASES = 64


def gate_capacitance(tables, corner, temp, part, tail, vdd, amplitude):
    """C_GS of one device of a pair at the carrier, for a sine of this amplitude on each gate in antiphase."""
    if not math.isfinite(amplitude) or amplitude < 0:
        raise RangeError(f"a gate's amplitude must be a finite number of volts at least 0, not {amplitude!r}")
    amplitude = round(float(amplitude), 3)
    key = (corner, temp, part["w"], part["l"], part["ng"], part.get("m", 1), tail, vdd, amplitude)
    found = remembered("gate", tables, *key)
    if found is not None:
        return found
    width = part["w"] * part.get("m", 1)
    finger = part["w"] / part["ng"]
    current = Surface(tables, NMOS, corner, temp, part["l"], finger)
    charge = Surface(tables, NMOS, corner, temp, part["l"], finger, "cgs")
    phase = np.linspace(0.0, 2 * math.pi, GATE_PHASES, endpoint=False)
    drive = max(amplitude, 1e-4)
    gate = vdd + drive * np.cos(phase)
    source = common_source(current, width, tail, (gate, 2 * vdd - gate), (vdd, vdd), vdd)
    across = gate - source
    capacitance = width * charge(across, vdd - source, source)
    # i = C_GS(phase) d(across)/dt; its fundamental against the gate's own, by the spectrum of a periodic sequence.
    slope = np.real(np.fft.ifft(1j * np.fft.fftfreq(GATE_PHASES, 1 / GATE_PHASES) * np.fft.fft(across)))
    flowing = capacitance * slope
    fundamental = 2 * np.mean(flowing * np.exp(-1j * phase))
    return remember("gate", tables, float((fundamental / (1j * drive)).real), *key)


def pair_transfer(surface, width, tail, vdd, cross, label, span=1.2, points=97):
    """The pair's static transfer from the tables. The cross pair's drains move against their gates."""
    difference = np.linspace(-span, span, points)
    first, second = vdd + difference / 2, vdd - difference / 2
    drains = (second, first) if cross else (np.full(points, vdd), np.full(points, vdd))
    source = common_source(surface, width, tail, (first, second), drains, vdd)
    one = width * surface(first - source, drains[0] - source, source)
    other = width * surface(second - source, drains[1] - source, source)
    return Pair.sampled(difference, (one - other) / 2, tail, label)


def transfer(tables, corner, part, surface, tail, cross):
    key = (corner.process, corner.temp, part["w"], part["l"], part["ng"], part.get("m", 1), tail, corner.vdd, cross)
    found = remembered("transfer", tables, *key)
    if found is None:
        label = f"{'cross' if cross else 'coupling'} pair at {corner.name}"
        found = remember("transfer", tables, pair_transfer(surface, part["w"] * part.get("m", 1), tail, corner.vdd,
                                                           cross, label), *key)
    return found


def interpolated(tables, quantity, corner, temp, length, vds, vgs, vsb, width, finger=None):
    """A table quantity with the body bias taken between the grid's lines, and past the last one linearly."""
    body = list(tables.grid.vsb)
    upper = min(int(np.searchsorted(body, vsb)), len(body) - 1)
    lower = max(upper - 1, 0)
    values = [tables.at(quantity, NMOS, corner, temp, length, vds, vgs=vgs, vsb=body[index], width=width,
                        **fingers(tables, finger)) for index in (lower, upper)]
    if upper == lower:
        return values[0]
    return values[0] + (vsb - body[lower]) / (body[upper] - body[lower]) * (values[1] - values[0])


MEMORY = {}


def remembered(kind, tables, *key):
    """The pair models are asked for again and again while sizing; each is built once per table set."""
    return MEMORY.get((kind, id(tables), *key))


def remember(kind, tables, value, *key):
    MEMORY[(kind, id(tables), *key)] = value
    return value


def pair_device(tables, corner, temp, part, tail, vdd):
    key = (corner, temp, part["w"], part["l"], part["ng"], part.get("m", 1), tail, vdd)
    found = remembered("device", tables, *key)
    if found is None:
        found = remember("device", tables, pair_device_from_tables(tables, corner, temp, part, tail, vdd), *key)
    return found


def pair_device_from_tables(tables, corner, temp, part, tail, vdd):
    """Small-signal values of one device of a pair with its tail at balance, gates and drains at vdd."""
    width = part["w"] * part.get("m", 1)
    finger = part["w"] / part["ng"]
    surface = Surface(tables, NMOS, corner, temp, part["l"], finger)
    source = float(np.squeeze(common_source(surface, width, tail, (np.array([vdd]), np.array([vdd])), (vdd, vdd), vdd)))
    vgs = vdd - source
    vgs_grid = min(max(vgs, tables.grid.vgs[0]), tables.grid.vgs[-1])
    vds_grid = min(max(vgs, tables.grid.vds[0]), tables.grid.vds[-1])
    value = {name: interpolated(tables, name, corner, temp, part["l"], vds_grid, vgs_grid, source, width, finger)
             for name in ("gm", "gds", "cgg", "cgd", "cdd")}
    device = Device(value["gm"], value["gds"], value["cgg"] - value["cgd"], value["cgd"], value["cdd"] - value["cgd"])
    return device, surface, source


# STAGE

def corner_condition(corner, band, vtune, wiring=None, temp=None):
    """The tank's Condition at a corner, with the stage's parasitics where they are given."""
    wiring = wiring or {}
    return Condition(corner.process, corner.temp if temp is None else temp, corner.rsh_tm2, corner.rho_sub, band, vtune,
                     corner.vdd, corner.cap, corner.cload, wiring.get("tank_wiring", 0.0),
                     plate_fixed=wiring.get("plate_fixed", 0.0), plate_per_unit=wiring.get("plate_per_unit", 0.0))


def stage_model(design, tables, corner, band, vtune, wiring=None, parts=None):
    """The Stage, its two limited pairs and the parts' figures at a corner, band code and tuning voltage.

    wiring is a dict of valphi.parasitics, or None for a stage without any.
    """
    vdd, temp, process = corner.vdd, corner.temp, corner.process
    tail_cross, tail_coupling = tails(design)
    cross, cross_surface, cross_source = pair_device(tables, process, temp, design["cross"], tail_cross, vdd)
    coupling, coupling_surface, coupling_source = pair_device(tables, process, temp, design["coupling"], tail_coupling, vdd)

    if parts is None:
        parts = StageParts(design, tables, corner_condition(corner, band, vtune, wiring))
    tank = parts.tank(band, vtune)
    passive = [(name, function) for name, function in tank.shunt if name not in ("cross", "coupling", "gate")]
    omega = 2 * math.pi * tank.resonance()

    def side(frequency_omega):
        frequency = frequency_omega / (2 * math.pi)
        shunt = sum(function(frequency_omega) for _, function in passive)
        return 2 * (1 / tank.inductor.impedance(frequency) + shunt / 2)

    step = omega * 1e-4
    admittance = side(omega)
    slope = (side(omega + step) - side(omega - step)).imag / (2 * step)
    susceptance = admittance.imag
    c_side = (susceptance / omega + slope) / 2
    l_side = 2 / (omega * (omega * slope - susceptance))

    lag = design["lag"]
    r_gate = rppd(lag["w"], lag["l"], corner.res, temp)
    switch = design["switch_coupling"]
    c_tail = tables.at("cdd", NMOS, process, temp, switch["l"], tables.grid.vds[0], vgs=vdd, width=switch["w"],
                       **fingers(tables, switch["w"] / switch["ng"]))
    stage = Stage(l_side, c_side, admittance.real, cross, coupling, r_gate=r_gate,
                  c_tail=c_tail + 2 * coupling.cdb)

    cross_pair = transfer(tables, corner, design["cross"], cross_surface, tail_cross, True)
    coupling_pair = transfer(tables, corner, design["coupling"], coupling_surface, tail_coupling, False)
    figures = {"tank": tank.figures(), "r_gate": r_gate, "source_cross": cross_source, "source_coupling": coupling_source,
               "tail_cross": tail_cross, "tail_coupling": tail_coupling}
    return stage, cross_pair, coupling_pair, figures
