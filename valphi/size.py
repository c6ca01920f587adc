"""valphi size: the design point of lcvco16 from the specification's limits, the device tables and the ring model."""

import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2
import numpy
from scipy.optimize import brentq

from . import bias as bias_model
from . import design as design_point
from . import ring, start
from .errors import ConfigError, RangeError, ValphiError
from .inductor import inductor3, minimum_diameter
from .stage import Corner, Surface, corner_condition, corners as read_corners, load, rppd, stage_model
from .tank import NMOS, PMOS, Condition, StageParts, fingers, mim

FREQUENCY = 19.2e9
STAGES = 8
GRID = 10e-9
WIRING = {}   # the stage's parasitics, set by size() from design/parasitics.toml


class SizingError(ValphiError):
    """No design meets a target; the message names the binding constraint."""


# TARGETS
# The specification's rows set the limits; the plan adds the margins that sizing keeps.

@dataclass(frozen=True)
class Targets:
    swing: float              # V, differential peak at every corner's operating point
    swing_margin: float
    current: float            # A, core current
    start: float              # s, start-up at ss with the kick
    reach: float              # each side of 19.2 GHz in the best code's analog span
    vgs: float
    vds: float
    discrimination: float = 1.10
    lock: float = 0.9e-9
    share: float = 1e-6
    ft_ratio: float = 2.5     # pair f_T over the oscillation frequency at ss
    q_bank: float = 30.0      # bank unit's Q when on, at ss
    kick: float = 0.01        # V a side at each kicked tank
    temps: tuple = (0.0, 85.0)

    @property
    def swing_floor(self):
        return self.swing * (1 + self.swing_margin)


def targets(limits):
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    needed = {"swing": "min", "core_current": "max", "start_time": "max", "stress_vgs": "max", "stress_vds": "max",
              "tune_reach": "min"}
    for name, bound in needed.items():
        if name not in rows or bound not in rows[name]:
            raise ConfigError(f"the limits hold no {bound} for the row {name}")
    temps = tuple(float(value) for value in rows["tune_reach"].get("at", {}).get("temp", (0, 85)))
    return Targets(swing=float(rows["swing"]["min"]), swing_margin=0.2, current=float(rows["core_current"]["max"]) * 1e-3,
                   start=min(3e-9, float(rows["start_time"]["max"]) * 1e-9 * 0.6), reach=0.03,
                   vgs=float(rows["stress_vgs"]["max"]), vds=float(rows["stress_vds"]["max"]), temps=temps)


# GEOMETRY

def snapped(value, step=GRID):
    return round(value / step) * step


def fingered(width, finger):
    """Total width and count of whole fingers of a width the tables hold; the width is rounded to them."""
    count = max(1, round(width / finger))
    return snapped(finger * count), count


def pair_part(width, length, finger=1e-6):
    """A pair device as two halves of a common-centroid row."""
    half, count = fingered(width / 2, finger)
    return {"w": half, "l": length, "ng": count, "m": 2}


def device_part(width, length, finger=2e-6):
    total, count = fingered(width, finger)
    return {"w": total, "l": length, "ng": count}


# DESIGN POINT IN THE MAKING

@dataclass
class Point:
    values: dict = field(default_factory=dict)

    def copy(self):
        return Point({key: dict(value) if isinstance(value, dict) else value for key, value in self.values.items()})


def first_point():
    """The starting values from which sizing moves; every one is replaced below."""
    return Point({
        "origin": "valphi size",
        "bias": {"ibias": 100e-6, "tail_cross": 0.3e-3, "tail_coupling": 1.2e-3, "line_current": 1.0e-3},
        "cross": pair_part(8e-6, 0.13e-6), "coupling": pair_part(16e-6, 0.13e-6),
        "lag": {"w": 2e-6, "l": 1.5e-6},
        "tail_cross": device_part(8e-6, 0.5e-6), "tail_coupling": device_part(16e-6, 0.5e-6),
        "switch_cross": device_part(8e-6, 0.13e-6), "switch_coupling": device_part(16e-6, 0.13e-6),
        "reference": device_part(16e-6, 0.5e-6), "switch_reference": device_part(16e-6, 0.13e-6),
        "mirror": {"w": 2e-6, "l": 0.5e-6, "ng": 1, "pw": 4e-6, "pl": 0.5e-6, "png": 2, "ratio": 10},
        "inductor": {"w": 8e-6, "s": 2.1e-6, "d": 78e-6, "nr_r": 2},
        "bank": {"bits": 3, "cap_w": 3e-6, "cap_l": 3e-6, "switch_w": 20e-6, "switch_l": 0.13e-6, "switch_ng": 10,
                 "resistor_w": 0.5e-6, "resistor_l": 10e-6, "plate_v": 0.75},
        "varactor": {"w": 8e-6, "l": 0.5e-6, "ng": 8},
        "kick": {"cap_w": 1.14e-6, "cap_l": 1.14e-6, "delay": 13e-12, "delay_w": 2e-6, "delay_l": 2e-6, "chain1": 2, "chain2": 3, "chain3": 4},
        "band": {"tt": 3, "ss": 3, "ff": 3},
        "stress": {"band": 0, "vtune": 0.2},
        "symmetry": {"threshold": 0.2e-15},
        "logic": {"n_w": 1e-6, "p_w": 2e-6, "l": 0.13e-6},
        "source": {"cap_w": 10e-6, "cap_l": 10e-6},
        "plate": {"w": 0.5e-6, "top_l": 1e-6, "bottom_l": 20e-6},
    })


# PAIRS
# Both pairs run at L = 0.13 um in 1 um fingers, at the g_m/I_D where f_T at ss is ft_ratio times the oscillation
# frequency, so that they switch quasi-statically at every corner.

PAIR_LENGTH = 0.13e-6
PAIR_VDS = 0.6
PAIR_VSB = 0.4


def pair_density(tables, target, corner):
    """g_m/I_D and current per width of a pair device at ss that leave f_T at ft_ratio times the frequency."""
    need = target.ft_ratio * FREQUENCY

    def excess(gm_id):
        return tables.at("ft", NMOS, corner.process, corner.temp, PAIR_LENGTH, PAIR_VDS, gm_id=gm_id, vsb=PAIR_VSB) - need

    sheet = tables.sheet(NMOS, corner.process, corner.temp, PAIR_LENGTH, PAIR_VSB)
    low, high = sheet.gm_id_range(PAIR_VDS)
    if excess(low) < 0:
        raise SizingError(f"no pair device at L = 0.13 um reaches f_T = {need / 1e9:.0f} GHz at {corner.name}")
    gm_id = brentq(excess, low, min(high, 30.0)) if excess(min(high, 30.0)) < 0 else high
    id_w = tables.at("id_w", NMOS, corner.process, corner.temp, PAIR_LENGTH, PAIR_VDS, gm_id=gm_id, vsb=PAIR_VSB)
    return gm_id, id_w


def size_pairs(point, id_w):
    for group, tail in (("cross", point.values["bias"]["tail_cross"]), ("coupling", point.values["bias"]["tail_coupling"])):
        point.values[group] = pair_part(tail / id_w, PAIR_LENGTH)


# CONDITIONS

def condition(corner, temp=None, band=0, vtune=None):
    vtune = (corner.vtune_lo + corner.vtune_hi) / 2 if vtune is None else vtune
    return corner_condition(corner, band, vtune, WIRING, temp)


def tune_conditions(corners, target):
    """Every corner at each temperature of the tuning rows and at its own, with a name of its own."""
    return [(condition_name(name, temp), corner, temp) for name, corner in corners.items()
            for temp in sorted(set(target.temps) | {corner.temp})]


def condition_name(corner, temp):
    return f"{corner} {temp:g} C"


# TUNING PLAN
# In capacitance: every condition gives the extra side capacitance that puts the tank at 19.2 GHz times and over
# (1 + reach), and a code reaches when its bank and varactor span both.

WIRING_SPREAD = 5e-15    # what the next extraction may still add or take off, on each side of the plan


def added_capacitance(parts, frequency, low=-100e-15, high=800e-15):
    """Side capacitance to add to the stage with every bit off and no varactor to run it at frequency."""
    base = parts.tank(0, parts.condition.vtune)
    shunt = [entry for entry in base.shunt if entry[0] != "varactor" and not entry[0].startswith("bit")]

    def susceptance(extra):
        omega = 2 * math.pi * frequency
        side = sum(function(omega) for _, function in shunt) + 1j * omega * extra
        return (1 / base.inductor.impedance(frequency) + side / 2).imag

    return brentq(susceptance, low, high, xtol=1e-19)


@dataclass
class Plan:
    window: dict      # condition name: (least, most) extra side capacitance a code must span
    centre: dict      # condition name: extra side capacitance at 19.2 GHz
    unit: dict        # condition name: MIM capacitance per square metre
    off: dict         # condition name: off switch capacitance per metre of switch
    varactor: dict    # condition name: capacitance per metre of varactor at vtune_hi, mid span and vtune_lo
    plate: float = 0.0  # wiring of a plate for each unit, its fixed part shared over the units


class Conditions:
    """StageParts of every tuning condition, looked up once; a coil is swapped in without new lookups."""

    def __init__(self, point, tables, corners, target):
        self.entries = []
        for name, corner, temp in tune_conditions(corners, target):
            self.entries.append((name, corner, temp, StageParts(point.values, tables, condition(corner, temp))))
        self.tables = tables

    def with_coil(self, coil):
        for name, corner, temp, parts in self.entries:
            parts.inductor = inductor3(coil["w"], coil["s"], coil["d"], coil["nr_r"], corner.rsh_tm2, corner.rho_sub, temp)
        return self


def tuning_plan(conditions, point, target, shift):
    plan = Plan({}, {}, {}, {}, {})
    values, tables = point.values, conditions.tables
    varactor = values["varactor"]
    for name, corner, temp, parts in conditions.entries:
        aim = FREQUENCY * shift.get(corner.name, 1.0)
        plan.window[name] = (added_capacitance(parts, aim * (1 + target.reach)),
                             added_capacitance(parts, aim / (1 + target.reach)))
        plan.centre[name] = added_capacitance(parts, aim)
        plan.unit[name] = mim(1.0, 1.0, 1, corner.cap)
        plan.off[name] = parts.switch_off / values["bank"]["switch_w"]
        plan.plate = WIRING.get("plate_per_unit", 0.0) + WIRING.get("plate_fixed", 0.0) * values["bank"]["bits"] / (
            2 ** values["bank"]["bits"] - 1)
        plan.varactor[name] = tuple(tables.capacitance("sg13_lv_pmos", corner.process, temp, varactor["l"],
                                                       corner.vdd - vtune, width=1.0)
                                    for vtune in (corner.vtune_hi, (corner.vtune_hi + corner.vtune_lo) / 2, corner.vtune_lo))
    return plan


def bank_capacitance(side, switch_width, code, bits, unit_area, off_per_width, plate=0.0):
    """Side capacitance of the bank at a code: the units that are on, and the others in series with their plate."""
    unit = unit_area * side * side
    off = off_per_width * switch_width + plate
    series = unit * off / (unit + off)
    return code * unit + ((2 ** bits - 1) - code) * series


def reach_margins(plan, sides, switch_widths, varactor_width, bits):
    """For every unit side, the smallest over the conditions of the best code's margin in side capacitance."""
    sides, switch_widths = numpy.asarray(sides), numpy.asarray(switch_widths)
    codes = numpy.arange(2 ** bits)[:, None]
    worst = numpy.full(len(sides), numpy.inf)
    for name, (least, most) in plan.window.items():
        bank = bank_capacitance(sides[None, :], switch_widths[None, :], codes, bits, plan.unit[name], plan.off[name], plan.plate)
        low = bank + plan.varactor[name][0] * varactor_width
        high = bank + plan.varactor[name][2] * varactor_width
        best = numpy.minimum(least - WIRING_SPREAD - low, high - most - WIRING_SPREAD).max(axis=0)
        worst = numpy.minimum(worst, best)
    return worst


def centre_code(plan, name, side, switch_width, varactor_width, bits):
    """The code whose mid-span capacitance lies nearest 19.2 GHz at a condition."""
    def distance(code):
        bank = bank_capacitance(side, switch_width, code, bits, plan.unit[name], plan.off[name], plan.plate)
        return abs(bank + plan.varactor[name][1] * varactor_width - plan.centre[name])

    return min(range(2 ** bits), key=distance)


# BANK, VARACTOR AND COIL
# The unit switch is as wide as the unit's Q at ss asks: each side sees half the switch in series with its unit.
# Units are squares from the kit's least MIM upwards, varactors 0.5 um long in 1 um fingers. The coil is the one
# with the most parallel resistance at ss whose tank still leaves room for a plan that reaches at every condition.

SIDES = [snapped(1.14e-6 + 0.1e-6 * step) for step in range(60)]
VARACTOR_WIDTHS = [1e-6 * count for count in range(1, 41)]
VARACTOR_LENGTH = 0.5e-6
SWITCH_LENGTH = 0.13e-6
SWITCH_FINGER = 2e-6


def switch_widths(tables, corner, target):
    """Unit switch width for every unit side, from the switch's conductance per width at ss."""
    conductance = tables.at("gds", NMOS, corner.process, corner.temp, SWITCH_LENGTH, tables.grid.vds[0], vgs=corner.vdd,
                            width=1.0, **fingers(tables, SWITCH_FINGER))
    units = numpy.array([mim(side, side, 1, corner.cap) for side in SIDES])
    return 2 * math.pi * FREQUENCY * units * target.q_bank / (2 * conductance)


def bank_plan(plan, widths, bits, typical):
    """Unit side, switch width and varactor width of the smallest varactor that lets every condition reach.

    Of the unit sides that reach, the one that puts the typical corner's code nearest the middle of the codes is
    kept, so that a code on each side is left to re-centre after extraction.
    """
    middle = (2 ** bits - 1) / 2
    for varactor in VARACTOR_WIDTHS:
        margins = reach_margins(plan, SIDES, widths, varactor, bits)
        found = []
        for index in numpy.nonzero(margins >= 0)[0]:
            code = centre_code(plan, typical, SIDES[index], float(widths[index]), varactor, bits)
            if CODE_ROOM <= code <= 2 ** bits - 1 - CODE_ROOM:
                found.append((abs(code - middle), -float(margins[index]), int(index)))
        if found:
            _, margin, index = min(found)
            return SIDES[index], float(widths[index]), varactor, -margin
    return None


CODE_ROOM = 2            # codes kept free on each side of the typical corner's, to re-centre after extraction
COIL_OUTSIDE = 120e-6   # the stage is 150 um wide, and coupling between coils grows with their size


def coil_candidates(slow):
    found = []
    for w in (6e-6, 8e-6, 10e-6):
        least = minimum_diameter(w, 2.1e-6, 2) * 1e-6
        for step in range(60):
            d = math.ceil(least * 1e6) * 1e-6 + 2e-6 * step
            if d + 4 * w + 2 * 2.1e-6 > COIL_OUTSIDE:
                break
            model = inductor3(w, 2.1e-6, d, 2, slow.rsh_tm2, slow.rho_sub, slow.temp)
            resistance = model.q(FREQUENCY) * 2 * math.pi * FREQUENCY * model.differential_inductance(FREQUENCY)
            found.append((resistance, {"w": w, "s": 2.1e-6, "d": round(d, 9), "nr_r": 2}))
    return [coil for _, coil in sorted(found, key=lambda entry: -entry[0])]


def choose_tank(point, tables, corners, target, shift):
    conditions = Conditions(point, tables, corners, target)
    bits = point.values["bank"]["bits"]
    widths = switch_widths(tables, corners["ss"], target)
    typical = condition_name("tt", corners["tt"].temp)
    for coil in coil_candidates(corners["ss"]):
        plan = tuning_plan(conditions.with_coil(coil), point, target, shift)
        chosen = bank_plan(plan, widths, bits, typical)
        if chosen:
            side, width, varactor, margin = chosen
            values = point.values
            values["inductor"] = coil
            values["bank"].update(cap_w=side, cap_l=side, **dict(zip(("switch_w", "switch_ng"),
                                                                      fingered(width, SWITCH_FINGER))))
            values["varactor"] = device_part(varactor, VARACTOR_LENGTH, 1e-6)
            values["band"] = {name: centre_code(plan, condition_name(name, corner.temp), side, width, varactor, bits)
                              for name, corner in corners.items()}
            return plan, margin
    raise SizingError("no coil leaves room for a tuning plan that puts 19.2 GHz inside a code's span at every condition")


# CORE
# The band code of a corner is the one whose ring, not bare tank, runs nearest 19.2 GHz at mid span. The lag
# resistor is the least that keeps the discrimination at every corner, because the start kick sets the start
# direction and every ohm of it costs sin^2(theta)/R of tank loss. For each ratio I_x/I_c the coupling tail is the
# least that swings the ss operating point to the floor; the ratio kept is the one of least current that also
# locks its phases in time at every corner.

LAG_WIDTHS = (1e-6, 2e-6, 4e-6, 8e-6)   # the narrowest that still draws at least 0.5 um long
RATIOS = (0.25, 0.5, 0.75, 1.0)
DISCRIMINATION_MARGIN = 0.02


def lag_part(resistance, corner):
    for width in LAG_WIDTHS:
        heads = rppd(width, 0.0, corner.res, corner.temp)
        per_metre = (rppd(width, 1e-6, corner.res, corner.temp) - heads) / 1e-6
        length = snapped((resistance - heads) / per_metre)
        if length >= 0.5e-6:
            return {"w": width, "l": length}
    raise SizingError(f"no rppd up to {LAG_WIDTHS[-1] * 1e6:g} um wide makes a lag resistor of {resistance:.0f} ohm")


@dataclass(frozen=True)
class Forward:
    """The forward mode's steady state from the envelope model, which equals the nodal balance and is quicker."""

    exists: bool
    amplitude: float
    frequency: float
    step: float

    @property
    def swing(self):
        return 2 * self.amplitude


def operating(point, tables, corner, band=None, vtune=None, parts=None):
    band = point.values["band"][corner.name] if band is None else band
    vtune = (corner.vtune_lo + corner.vtune_hi) / 2 if vtune is None else vtune
    stage, cross, coupling, figures = stage_model(point.values, tables, corner, band, vtune, WIRING, parts)
    step = ring.forward_step(STAGES)
    forward = Forward(*ring.Envelope(stage, STAGES, cross, coupling).balance(step), step)
    return stage, cross, coupling, figures, forward


def set_currents(point, id_w, coupling, ratio):
    point.values["bias"].update(tail_coupling=coupling, tail_cross=ratio * coupling)
    size_pairs(point, id_w)


def centre(point, tables, corner, shift):
    """Puts the corner's band code where its ring at mid span runs nearest 19.2 GHz, and returns its parts.

    shift is the tank's resonance over the ring's frequency, from the last balance at this corner.
    """
    parts = StageParts(point.values, tables, condition(corner))
    middle = (corner.vtune_lo + corner.vtune_hi) / 2
    codes = range(2 ** point.values["bank"]["bits"])
    aim = FREQUENCY * shift.get(corner.name, 1.0)
    point.values["band"][corner.name] = min(codes, key=lambda code: abs(parts.tank(code, middle).resonance() - aim))
    return parts


def shift_at(point, tables, corner, shift, parts=None):
    """Runs the balance at the corner's code and keeps its tank-over-ring frequency ratio in shift."""
    parts = parts or centre(point, tables, corner, shift)
    stage, cross, coupling, figures, forward = operating(point, tables, corner, parts=parts)
    if forward.exists:
        shift[corner.name] = figures["tank"]["f0_ghz"] * 1e9 / forward.frequency
    return stage, cross, coupling, figures, forward


def discriminations(point, tables, corners, stages=None):
    """The forward threshold against its two neighbours' at every corner; 0 where the cross pair alone oscillates.

    Only the neighbours are asked, because a lag short of 180/N leaves every other mode far behind them; the
    verification takes all N.
    """
    found = {}
    forward = ring.forward_step(STAGES)
    neighbours = [step for step in ring.mode_steps(STAGES) if abs(ring.wrapped(step - forward)) == 360.0 / STAGES]
    for name, corner in corners.items():
        stage = stages[name] if stages else stage_model(point.values, tables, corner, point.values["band"][name],
                                                        (corner.vtune_lo + corner.vtune_hi) / 2, WIRING)[0]
        threshold = ring.mode_threshold(stage, STAGES, forward)
        if threshold == 0.0:
            found[name] = 0.0
            continue
        found[name] = min(ring.mode_threshold(stage, STAGES, step) for step in neighbours) / threshold
    return found


def size_lag(point, tables, corners, low=20.0):
    """The least lag resistor that holds the discrimination at every corner.

    The discrimination rises with the lag until the gate lags by about 180/N at tt and falls beyond, where the
    next mode up takes over, so the search runs between no lag and that peak.
    """
    floor = 1.10 + DISCRIMINATION_MARGIN
    reference = corners["tt"]
    stage, *_ = stage_model(point.values, tables, reference, point.values["band"]["tt"],
                            (reference.vtune_lo + reference.vtune_hi) / 2, WIRING)
    high = math.tan(math.radians(ring.tank_phase(STAGES))) / (2 * math.pi * FREQUENCY * (stage.coupling.cgs + stage.coupling.cgd))

    # The lag resistor is outside the tank the stage model fits, so one model per corner serves every resistance.
    models = {name: stage_model(point.values, tables, corner, point.values["band"][name],
                                (corner.vtune_lo + corner.vtune_hi) / 2, WIRING) for name, corner in corners.items()}

    def worst(resistance):
        point.values["lag"] = lag_part(resistance, reference)
        stages = {name: replace(model[0], r_gate=rppd(point.values["lag"]["w"], point.values["lag"]["l"],
                                                      corners[name].res, corners[name].temp))
                  for name, model in models.items()}
        return min(discriminations(point, tables, corners, stages).values())

    if worst(high) < floor:
        # The currents of an early pass may not allow it yet; the peak is kept and the verification judges.
        point.values["lag"] = lag_part(high, reference)
        return high
    for _ in range(6):
        middle = math.sqrt(low * high)
        if worst(middle) >= floor:
            high = middle
        else:
            low = middle
    point.values["lag"] = lag_part(high, reference)
    return high


# SLOW MODES
# With the varactors' capacitance rising with the swing, the mode next above the forward one can run beside it
# (doc/lcvco16.md, The second mode at ff). A step moves by less than 0.2 deg from 6 ns on where that mode decays at
# 0.32 /ns or more in the ring (slow_rate_needed). The common-source capacitor below damps it. valphi's slow-mode
# model lay 0.58 /ns to 1.29 /ns more damped than the schematic ring over seven runs at ff (doc/ring_model.md, Slow
# modes) and does not carry that capacitor, so it sizes nothing; the report prints its slowest mode at every corner,
# end code and tuning, and the lag's angle at ff against LAG_ANGLE, the angle of the schematic run with the lag twice
# as long, in which the mode died at every code and tuning voltage tried but the swing fell by 10% to 17%.

LAG_ANGLE = 18.2                      # deg at the ff tank's resonance, at the ff band code and mid tuning
SLOW_START_SHARE = 0.027
SLOW_START = 0.5e-9
SLOW_SETTLE = 6e-9
SLOW_MOVE = 0.2                       # deg


def slow_rate_needed(share=SLOW_START_SHARE, move=SLOW_MOVE, start=SLOW_START, settle=SLOW_SETTLE, stages=STAGES):
    """The ring's decay rate (negative, 1/s) that takes the mode from share of the side's amplitude at start to a
    step move of move deg at settle. A mode one spatial harmonic from the forward one, of relative amplitude m, moves
    a step by up to 2 m sin(180/N deg)."""
    per_share = math.degrees(2 * math.sin(math.pi / stages))
    return math.log(move / (per_share * share)) / (settle - start)


def slowest_of(rates):
    """The condition whose slowest mode decays least, and its rate, from {condition: rate}; the first of equal ones."""
    if not rates:
        raise SizingError("no condition to take the slowest mode from")
    worst = None
    for key, rate in rates.items():
        if worst is None or rate > worst[1]:
            worst = (key, rate)
    return worst


def slow_rate(point, tables, corner, code, vtune):
    """The model's slowest-mode rate (1/s) of the point at one condition; inf where the forward mode has no state."""
    from . import slow

    stage, cross, coupling, _ = stage_model(point.values, tables, corner, code, vtune, WIRING)
    varactor = slow.Varactor.from_tables(tables, corner, point.values, vtune)
    try:
        modes, _ = slow.slow_modes(slow.VaractorEnvelope(stage, STAGES, cross, coupling, varactor))
    except RangeError:
        return math.inf
    return slow.slowest(modes).rate


def slow_rates(point, tables, corners):
    """The model's slowest mode at every corner, at the end codes and at the tuning ends and mid span: in a scan of
    every code on 2026-12-20 the model's rate moved monotonically from one end code to the other."""
    codes = (0, 2 ** point.values["bank"]["bits"] - 1)
    return {(name, code, vtune): slow_rate(point, tables, corner, code, vtune)
            for name, corner in corners.items() for code in codes
            for vtune in (corner.vtune_lo, (corner.vtune_lo + corner.vtune_hi) / 2, corner.vtune_hi)}


def lag_angle(point, tables, corner):
    """The lag's angle at the tank's resonance in degrees, at the corner's band code and mid tuning."""
    stage, *_, figures = stage_model(point.values, tables, corner, point.values["band"][corner.name],
                                     (corner.vtune_lo + corner.vtune_hi) / 2, WIRING)
    return stage.lag(2 * math.pi * figures["tank"]["f0_ghz"] * 1e9)


# COMMON SOURCE
# A MIM from the coupling pair's common source to vss damps the second mode at no cost in swing: in the schematic
# ring at ff, 200, 400 and 800 fF there took its rate from +0.078 /ns to -0.31, -0.42 and -0.47 /ns, with the
# forward amplitude unchanged within 3% (doc/lcvco16.md, The second mode at ff). In the linear ring the node is a
# common-mode one and the slow-mode model does not carry it, so the capacitor is sized from those runs: at twice the
# carrier its susceptance is SOURCE_RATIO times the coupling device's g_m at ff, which the 800 fF run had (38.6). With
# 427 fF, as the 400 fF run had, the ff step still moved by 0.18 deg after 6 ns with the stronger kick buffers, close
# to the 0.2 deg allowed (doc/lcvco16.md, The sized point with it).

SOURCE_RATIO = 40.0


def source_capacitance(gm, frequency=FREQUENCY, ratio=SOURCE_RATIO):
    """The common source's capacitor for a coupling device of this g_m."""
    if not (math.isfinite(gm) and gm > 0):
        raise SizingError(f"the coupling device's g_m must be a positive number, not {gm!r}")
    return ratio * gm / (2 * 2 * math.pi * frequency)


def size_source(point, tables, corner):
    """The least square cmim, on the grid, that holds source_capacitance at the typical MIM corner."""
    stage, *_ = stage_model(point.values, tables, corner, point.values["band"][corner.name],
                            (corner.vtune_lo + corner.vtune_hi) / 2, WIRING)
    aim = source_capacitance(stage.coupling.gm)
    side = brentq(lambda value: mim(value, value, 1, "typ") - aim, 1e-6, 100e-6)
    side = max(snapped(math.ceil(side / 0.05e-6) * 0.05e-6), 1.14e-6)
    point.values["source"] = {"cap_w": side, "cap_l": side}
    return aim


def swing_at(point, tables, corner, id_w, coupling, ratio, shift):
    set_currents(point, id_w, coupling, ratio)
    *_, forward = shift_at(point, tables, corner, shift)
    return forward.swing if forward.exists else 0.0


def least_coupling(point, tables, corner, id_w, ratio, floor, shift, low=0.3e-3, high=3e-3):
    """The smallest coupling tail whose centred operating point at the corner swings the floor."""
    if swing_at(point, tables, corner, id_w, high, ratio, shift) < floor:
        return None
    for _ in range(7):
        middle = math.sqrt(low * high)
        if swing_at(point, tables, corner, id_w, middle, ratio, shift) >= floor:
            high = middle
        else:
            low = middle
    swing_at(point, tables, corner, id_w, high, ratio, shift)
    return high


def lock_times(point, tables, corners, shift):
    found = {}
    for name, corner in corners.items():
        stage, cross, coupling, _, forward = shift_at(point, tables, corner, shift)
        if not forward.exists:
            found[name] = math.inf
            continue
        found[name], _ = ring.lock_time(ring.Envelope(stage, STAGES, cross, coupling), forward.step, forward)
    return found


def core(point, tables, corners, target, id_w, shift, ratios):
    """The coupling tail and ratio of least current that swing the floor at ss and lock in time at every corner.

    For each ratio the least coupling tail for the swing comes first, then the tail grows until the phases
    lock in time; the proportional step assumes the swing and the locking rate grow about with the tail.
    """
    best = None
    slow = corners["ss"]
    for ratio in sorted(ratios):
        trial = point.copy()
        current = point.values["bias"]["tail_coupling"]
        aim = target.swing_floor * 1.005
        for _ in range(8):
            swing = swing_at(trial, tables, slow, id_w, current, ratio, shift)
            if swing <= 0:
                current *= 1.5
                continue
            if abs(swing / aim - 1) < 0.004:
                break
            current *= min(max(aim / swing, 0.5), 2.0)
        if swing < target.swing_floor:
            continue
        for _ in range(6):
            if best is not None and STAGES * current * (1 + ratio) >= best[0]:
                break
            locks = lock_times(trial, tables, corners, shift)
            if max(locks.values()) <= target.lock:
                break
            current *= min(max(locks.values()) / target.lock, 1.5) * 1.01
            set_currents(trial, id_w, current, ratio)
        else:
            # A larger ratio locks more slowly still, so the search ends here.
            break
        if best is not None and STAGES * current * (1 + ratio) >= best[0]:
            continue
        total = STAGES * current * (1 + ratio)
        if best is None or total < best[0]:
            best = (total, ratio, current, locks, trial)
    if best is None:
        raise SizingError(f"no cross-pair ratio of {', '.join(f'{value:g}' for value in ratios)} swings "
                          f"{target.swing_floor:.2f} V at ss and locks within {target.lock * 1e9:.1f} ns at every corner")
    total, ratio, current, locks, trial = best
    point.values.update(trial.values)
    set_currents(point, id_w, current, ratio)
    return ratio, current, locks


# TAILS, SWITCHES AND BIAS
# Tails run at L = 0.5 um in 2 um fingers near g_m/I_D = 10, so that they saturate on the drain voltage the pair
# and switch leave them. The line diode carries line_current at the same length, through a replica of the
# coupling tail's switch scaled by the width ratio. A mirror of ratio k multiplies ibias into the line, which
# recovers in C_line over the diode's g_m after enable. The mirror's copies sit at other drain voltages than
# their diodes, so the line carries a few percent more or less than k times ibias; the tails' widths are set
# from the tables at tt, with the line that the mirror really gives, so that each carries its current.

TAIL_LENGTH = 0.5e-6
TAIL_GM_ID = 10.0
MIRROR_GM_ID = 6.0   # the PMOS halves match each other at any density, so they run denser and smaller
SWITCH_DROP = 0.04
LINE_RATIOS = (10, 15, 20)
LINE_SETTLING = 1.5e-9


def size_switches(point, tables, corner):
    for group in ("cross", "coupling"):
        current = point.values["bias"][f"tail_{group}"]
        conductance = tables.at("gds", NMOS, corner.process, corner.temp, SWITCH_LENGTH, tables.grid.vds[0],
                                vgs=corner.vdd - 0.4, width=1.0, **fingers(tables, SWITCH_FINGER))
        point.values[f"switch_{group}"] = device_part(current / (SWITCH_DROP * conductance), SWITCH_LENGTH)


def size_bias(point, tables, corners):
    """Tails, line diode and mirror; returns the gate line's figures at tt."""
    typical = corners["tt"]
    id_w = tables.at("id_w", NMOS, typical.process, typical.temp, TAIL_LENGTH, 0.35, gm_id=TAIL_GM_ID,
                     **fingers(tables, 2e-6))
    values = point.values
    for group in ("cross", "coupling"):
        values[f"tail_{group}"] = device_part(values["bias"][f"tail_{group}"] / id_w, TAIL_LENGTH)
    mirror_id_w = tables.at("id_w", NMOS, typical.process, typical.temp, TAIL_LENGTH, 0.5, gm_id=TAIL_GM_ID,
                            **fingers(tables, 2e-6))
    pmos_id_w = tables.at("id_w", "sg13_lv_pmos", typical.process, typical.temp, TAIL_LENGTH, 0.6, gm_id=MIRROR_GM_ID,
                          **fingers(tables, 2e-6))
    nmos = device_part(values["bias"]["ibias"] / mirror_id_w, TAIL_LENGTH)
    line = None
    for ratio in LINE_RATIOS:
        values["bias"]["line_current"] = ratio * values["bias"]["ibias"]
        values["reference"] = device_part(values["bias"]["line_current"] / id_w, TAIL_LENGTH)
        scale = values["reference"]["w"] / values["tail_coupling"]["w"]
        values["switch_reference"] = device_part(values["switch_coupling"]["w"] * scale, SWITCH_LENGTH)
        pmos = device_part(values["bias"]["line_current"] / pmos_id_w, TAIL_LENGTH)
        values["mirror"] = {"w": nmos["w"], "l": nmos["l"], "ng": nmos["ng"], "pw": pmos["w"], "pl": pmos["l"],
                            "png": pmos["ng"], "ratio": ratio}
        line = gate_line(point, tables, typical)
        for group, current in zip(("coupling", "cross"), line["tails_a"]):
            part = values[f"tail_{group}"]
            values[f"tail_{group}"] = device_part(part["w"] * values["bias"][f"tail_{group}"] / current, TAIL_LENGTH)
        line = gate_line(point, tables, typical)
        if line["settling_s"] <= LINE_SETTLING:
            break
    return line


def gate_line(point, tables, corner):
    values = point.values
    return bias_model.gate_line(tables, corner.process, corner.temp, values["tail_coupling"], values["switch_coupling"],
                                values["reference"], values["coupling"], values["bias"]["ibias"], corner.vdd,
                                count=STAGES, others=[(values["tail_cross"], values["switch_cross"], values["cross"], STAGES)],
                                replica=values["switch_reference"], mirror=values["mirror"])


def core_current(point):
    bias = point.values["bias"]
    return (STAGES * (bias["tail_cross"] + bias["tail_coupling"]) + bias["ibias"] + 2 * bias["line_current"]
            + PLATE_CURRENT)


# KICK, STRESS AND SYMMETRY

def kick_volts(cap, stage, vdd=1.2):
    """The differential half of the kick: only the p side's capacitor is stepped, by vdd."""
    return cap * vdd / (stage.c_total + cap) / 2


EDGE = 10e-12   # the rise of en, as the ring bench drives it
KICK_WINDOW = (0.5, 1.5)   # the kicks' delay that favours the forward mode, over a quarter period (verify's spread)


def buffer_edges(tables, corner, logic, stages, extras, load):
    """From en's 50% point to the 50% point of a kick buffer's rising output, for each extra capacitance on its first
    node, and the output's edge as one pole: its 10% to 90% rise over ln 9.

    stages holds each inverter's widths (n_w, p_w), an even count of them. Every node is charged in time by its
    devices' own currents from the tables, and each inverter switches on the ramp of the node before it, which is
    what makes an extra capacitance cost more than its own charge time and a slow ramp slow the next edge.
    """
    if len(stages) % 2:
        raise SizingError(f"a kick buffer of {len(stages)} inverters turns en over; it needs an even count")
    n = Surface(tables, NMOS, corner.process, corner.temp, logic["l"], 1e-6)
    p = Surface(tables, PMOS, corner.process, corner.temp, logic["l"], 2e-6)
    vdd = corner.vdd

    def value(device, quantity, vgs, width, finger):
        return tables.at(quantity, device, corner.process, corner.temp, logic["l"], vdd / 2, vgs=vgs, width=width, finger=finger)

    drains = [value(NMOS, "cdd", vdd, n_w, 1e-6) + value(PMOS, "cdd", vdd, p_w, 2e-6) for n_w, p_w in stages]
    gates = [value(NMOS, "cgg", vdd / 2, n_w, 1e-6) + value(PMOS, "cgg", vdd / 2, p_w, 2e-6) for n_w, p_w in stages]
    extras = numpy.asarray(extras, float)
    nodes = [drains[index] + (gates[index + 1] if index + 1 < len(stages) else load) for index in range(len(stages))]
    nodes[0] = nodes[0] + extras
    step = 0.2e-12
    volts = [numpy.full(extras.shape, vdd if index % 2 == 0 else 0.0) for index in range(len(stages))]
    crossed = {level: numpy.full(extras.shape, numpy.nan) for level in (0.1, 0.5, 0.9)}
    for index in range(int(400e-12 / step)):
        if not numpy.isnan(crossed[0.9]).any():
            break
        time = index * step
        inputs = [vdd * min(max(time / EDGE, 0.0), 1.0)] + volts[:-1]
        for node, ((n_w, p_w), gate) in enumerate(zip(stages, inputs)):
            push = p_w * p(vdd - gate, vdd - volts[node], 0.0) - n_w * n(gate, volts[node], 0.0)
            volts[node] = volts[node] + push * step / nodes[node]
        for level, found in crossed.items():
            crossed[level] = numpy.where(numpy.isnan(found) & (volts[-1] >= level * vdd), time, found)
    if numpy.isnan(crossed[0.9]).any():
        raise SizingError(f"a kick buffer does not switch within 400 ps at {corner.name}")
    return crossed[0.5] - EDGE / 2, (crossed[0.9] - crossed[0.1]) / math.log(9)


def centred(sides, delays, aim):
    """The index of the side whose shortest and longest delay over the corners have their geometric mean nearest
    aim; delays holds each corner's delays, one for each side, rising with it."""
    try:
        values = numpy.array(list(delays.values()), float)
    except ValueError:
        values = numpy.zeros(0)
    if values.ndim != 2 or values.shape[1] != len(sides) or not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise SizingError("the kick's delays are not one positive number a corner for each MIM side")
    spread = numpy.sqrt(values.min(axis=0) * values.max(axis=0))
    if spread[-1] < aim:
        raise SizingError(f"no delay MIM up to {sides[-1] * 1e6:.2f} um square centres the second kick's delay on "
                          f"{aim * 1e12:.1f} ps")
    return int(numpy.argmin(numpy.abs(numpy.log(spread / aim))))


# A kick buffer is four inverters: the logic's, then three of these multiples of it, in order of total width. The
# model's edge came out 12% to 26% faster than ngspice's on the drawn ring over eight chains, 19% on the mean (doc/
# lcvco16.md, The kick's edge), so a chain is taken where the model's edge at ss, the slowest corner, times
# KICK_EDGE_MODEL is below 1/omega at 19.2 GHz. A wider last inverter mostly loads itself, because the kick cap is
# a few femtofarads, so the chains grow in their middle inverters.
KICK_CHAINS = ((2, 3, 4), (2, 4, 4), (3, 6, 4), (3, 6, 6), (4, 8, 6), (4, 8, 8), (5, 10, 8), (6, 12, 10))
KICK_EDGE_MODEL = 1.19


def buffer_stages(logic, chain):
    """The widths (n_w, p_w) of a kick buffer's inverters: the logic's, then each multiple of it in chain."""
    return [(logic["n_w"], logic["p_w"])] + [(logic["n_w"] * k, logic["p_w"] * k) for k in chain]


def size_kick(point, stage, target, tables, corners):
    """The least kick capacitor that steps a tank by the target, and the quarter of the forward travel.

    Both kick buffers start from en, and the one to stage N/2 carries a MIM on its first node, so the delay
    between them is that capacitor's charge over the inverter's pull-down current and follows the corners
    as a ratio. The MIM centres the corners' delays geometrically in KICK_WINDOW of the quarter period, which
    puts the typical delay below the quarter. Each buffer has four inverters, the first of KICK_CHAINS whose edge at
    ss is faster than 1/omega at 19.2 GHz by the model's margin, so that the kick reaches its tank as a step.
    Returns the kick's volts, the delay and the slower buffer's edge time constant at every corner.
    """
    side = 1.14e-6
    while True:
        cap = mim(side, side, 1, "typ")
        if kick_volts(cap, stage) >= target.kick or side > 5e-6:
            break
        side = snapped(side + 0.1e-6)
    travel = ((STAGES // 2) * ring.forward_step(STAGES)) % 360.0
    delay = snapped(travel / 360.0 / FREQUENCY, 0.1e-12)
    logic = point.values["logic"]
    load = cap + KICK_WIRING
    slow = corners["ss"]
    for chain in KICK_CHAINS:
        stages = buffer_stages(logic, chain)
        _, edge = buffer_edges(tables, slow, logic, stages, [0.0], load)
        if edge[0] * KICK_EDGE_MODEL <= 1 / (2 * math.pi * FREQUENCY):
            break
    else:
        raise SizingError(f"no kick buffer of {len(KICK_CHAINS)} chains up to {KICK_CHAINS[-1]} times the logic inverter "
                          f"gives an edge faster than 1/omega at ss")
    sides = numpy.array([snapped(1.14e-6 + 0.05e-6 * index) for index in range(80)])
    extra, edges = {}, {}
    for name, corner in corners.items():
        found, rise = buffer_edges(tables, corner, logic, stages,
                                   [0.0] + [mim(value, value, 1, corner.cap) for value in sides], load)
        extra[name] = found[1:] - found[0]
        edges[name] = rise
    # The corners' delays scale together, so the MIM puts the geometric mean of the shortest and the longest on the
    # window's own geometric centre, which leaves them equal ratios to its edges.
    low, high = KICK_WINDOW
    index = centred(sides, extra, delay * math.sqrt(low * high))
    delay_side = float(sides[index])
    point.values["kick"] = {"cap_w": side, "cap_l": side, "delay": delay, "delay_w": delay_side, "delay_l": delay_side,
                            "chain1": chain[0], "chain2": chain[1], "chain3": chain[2]}
    delays = {name: float(values[index]) for name, values in extra.items()}
    # The edge of each corner: the slower of the two buffers, the second with its delay MIM.
    edges = {name: float(max(values[0], values[index + 1])) for name, values in edges.items()}
    return kick_volts(cap, stage), delays, edges


def stress_point(point, tables, corner, shift):
    """The code and tuning voltage of the largest device stress at the corner, and its voltages."""
    worst = None
    codes = range(2 ** point.values["bank"]["bits"])
    for vtune in (corner.vtune_lo, corner.vtune_hi):
        parts = StageParts(point.values, tables, condition(corner, vtune=vtune))
        for code in codes:
            stage, cross, coupling, figures, forward = operating(point, tables, corner, code, vtune, parts)
            if not forward.exists:
                continue
            side = forward.amplitude
            source = min(figures["source_cross"], figures["source_coupling"])
            voltages = {"varactor": max(corner.vdd + side - vtune, vtune - corner.vdd + side),
                        "bank switch": point.values["bank"]["plate_v"] + side,
                        "pair gate": corner.vdd + side - source, "pair drain": corner.vdd + side - source}
            entry = (max(voltages.values()), code, vtune, side, voltages)
            if worst is None or entry[0] > worst[0]:
                worst = entry
    return worst


PLATE_LOSS = 0.02   # the plate resistors' share of the tank loss with every bit off, at ff
RHIGH_WIDTH = 0.5e-6


def size_plate_resistors(point, tables, corner):
    """rhigh as long as keeps the off plates' loss to PLATE_LOSS of the tank's at ff, where rhigh is lowest."""
    from .tank import RHIGH_HEAD, RHIGH_NARROWING, RHIGH_SHEET

    parts = StageParts(point.values, tables, condition(corner, band=0))
    tank = parts.tank(0, (corner.vtune_lo + corner.vtune_hi) / 2)
    loss = tank.admittance(tank.resonance()).real * 2
    bank = point.values["bank"]
    units = 2 ** bank["bits"] - 1
    unit = parts.unit
    plate = parts.switch_off + WIRING.get("plate_fixed", 0.0) + WIRING.get("plate_per_unit", 0.0)
    least = units * (unit / (unit + plate)) ** 2 / (PLATE_LOSS * loss)
    sheet = RHIGH_SHEET[corner.cap if corner.cap in RHIGH_SHEET else "typ"]
    length = (least - 2 * RHIGH_HEAD / RHIGH_WIDTH) * (RHIGH_WIDTH - RHIGH_NARROWING) / sheet
    bank.update(resistor_w=RHIGH_WIDTH, resistor_l=max(snapped(math.ceil(length / 0.5e-6) * 0.5e-6), 1e-6))


PLATE_CURRENT = 20e-6   # through the divider that makes the plates' off level
KICK_WIRING = 3e-15     # the kick line from its buffer to the stage, besides the kick capacitor


def size_plate_divider(point, corner):
    """rhigh from vdd to the plates' level and on to vss, carrying PLATE_CURRENT at tt."""
    from .tank import RHIGH_HEAD, RHIGH_NARROWING, RHIGH_SHEET

    level = point.values["bank"]["plate_v"]
    total = corner.vdd / PLATE_CURRENT
    lengths = []
    for resistance in (total * (1 - level / corner.vdd), total * level / corner.vdd):
        body = max(resistance - 2 * RHIGH_HEAD / RHIGH_WIDTH, 0.0)
        lengths.append(max(snapped(body * (RHIGH_WIDTH - RHIGH_NARROWING) / RHIGH_SHEET["typ"]), 0.96e-6))
    point.values["plate"] = {"w": RHIGH_WIDTH, "top_l": lengths[0], "bottom_l": lengths[1]}


def plate_voltage(side, target, vdd, threshold=0.3):
    """Plates' off level: low enough for the off switch's oxide, high enough that it stays off and its junctions
    stay reversed under the swing."""
    highest = min(vdd, target.vgs - side - 0.05)
    lowest = side + 0.05 - threshold
    return max(lowest, highest) if highest >= lowest else highest


# VERIFICATION
# Every corner at its band code and mid span, with the full ring model; the tuning conditions with the full tank.

def reach_figures(point, tables, corners, target, shift):
    """For each tuning condition, the best code's smaller distance of 19.2 GHz to its span's ends, in percent."""
    found = {}
    for name, corner, temp in tune_conditions(corners, target):
        low_parts = StageParts(point.values, tables, condition(corner, temp))
        best = -math.inf
        for code in range(2 ** point.values["bank"]["bits"]):
            ends = [low_parts.tank(code, vtune).resonance() / shift.get(corner.name, 1.0)
                    for vtune in (corner.vtune_lo, corner.vtune_hi)]
            best = max(best, 100 * min(FREQUENCY / ends[0] - 1, ends[1] / FREQUENCY - 1))
        found[name] = best
    return found


def verify(point, tables, corners, target, shift, volts):
    rows = {}
    kick = None
    for name, corner in corners.items():
        stage, cross, coupling, figures, forward = shift_at(point, tables, corner, shift)
        if kick is None:
            kick = start.Kick.forward(STAGES, forward.frequency, volts)
        starts = start.mode_starts(stage, STAGES, cross, coupling)
        summary = start.corner_summary(stage, STAGES, cross, coupling, corner.temp + 273.15, kick, starts, thermal_rise=False)
        spread = max(start.share_with_kick(stage, STAGES, cross, coupling, corner.temp + 273.15,
                                           start.Kick.forward(STAGES, forward.frequency, kick.sites[0][2] * size_scale,
                                                              ratio, delay), starts)["total"]
                     for size_scale in (0.5, 1.0) for ratio in (0.5, 1.0, 2.0) for delay in (0.5, 1.0, 1.5))
        rows[name] = {"corner": corner, "stage": stage, "figures": figures, "summary": summary, "kick_spread": spread}
    return rows, kick


TEMPLATE_TEXT = """\
# Generated by `valphi size` (make size) from signoff/lcvco16.limits.toml and the tables of design/tables.toml.
# Do not edit: every size of lcvco16 comes from here. The reasons are printed by valphi size.
origin = "valphi size"

# CURRENTS
[bias]
ibias = {{ v.bias.ibias | n }}
tail_cross = {{ v.bias.tail_cross | n }}
tail_coupling = {{ v.bias.tail_coupling | n }}
line_current = {{ v.bias.line_current | n }}
{% for section in ["cross", "coupling"] %}
[{{ section }}]                # one half of a pair device, drawn m times
w = {{ v[section].w | n }}
l = {{ v[section].l | n }}
ng = {{ v[section].ng }}
m = {{ v[section].m }}
{% endfor %}
[lag]                  # rppd in each coupling gate
w = {{ v.lag.w | n }}
l = {{ v.lag.l | n }}
{% for section in ["tail_cross", "tail_coupling", "switch_cross", "switch_coupling", "reference", "switch_reference"] %}
[{{ section }}]
w = {{ v[section].w | n }}
l = {{ v[section].l | n }}
ng = {{ v[section].ng }}
{% endfor %}
[mirror]               # ibias into an NMOS diode, ratio times into a PMOS mirror that feeds the reference
w = {{ v.mirror.w | n }}
l = {{ v.mirror.l | n }}
ng = {{ v.mirror.ng }}
pw = {{ v.mirror.pw | n }}
pl = {{ v.mirror.pl | n }}
png = {{ v.mirror.png }}
ratio = {{ v.mirror.ratio }}

[inductor]
w = {{ v.inductor.w | n }}
s = {{ v.inductor.s | n }}
d = {{ v.inductor.d | n }}
nr_r = {{ v.inductor.nr_r }}

[bank]
bits = {{ v.bank.bits }}
cap_w = {{ v.bank.cap_w | n }}
cap_l = {{ v.bank.cap_l | n }}
switch_w = {{ v.bank.switch_w | n }}     # one unit's switch
switch_l = {{ v.bank.switch_l | n }}
switch_ng = {{ v.bank.switch_ng }}
resistor_w = {{ v.bank.resistor_w | n }}
resistor_l = {{ v.bank.resistor_l | n }}
plate_v = {{ v.bank.plate_v | n }}        # the plates' level when a bit is off

[varactor]
w = {{ v.varactor.w | n }}
l = {{ v.varactor.l | n }}
ng = {{ v.varactor.ng }}

[kick]
cap_w = {{ v.kick.cap_w | n }}
cap_l = {{ v.kick.cap_l | n }}
delay = {{ v.kick.delay | n }}       # the kick into stage 4 after the one into stage 0
delay_w = {{ v.kick.delay_w | n }}     # the MIM that delays the buffer to stage 4
delay_l = {{ v.kick.delay_l | n }}
chain1 = {{ v.kick.chain1 }}            # the kick buffers' second to fourth inverters, in logic inverters
chain2 = {{ v.kick.chain2 }}
chain3 = {{ v.kick.chain3 }}

[band]                 # code of each corner's ring and start benches
{% for name, code in v.band.items() %}{{ name }} = {{ code }}
{% endfor %}
[stress]               # the stress bench's worst point
band = {{ v.stress.band }}
vtune = {{ v.stress.vtune | n }}

[symmetry]             # tank-node capacitance spread that moves a step by 1 degree at the worst corner
threshold = {{ v.symmetry.threshold | n }}

[logic]                # inverters of the band complements and the kick edges
n_w = {{ v.logic.n_w | n }}
p_w = {{ v.logic.p_w | n }}
l = {{ v.logic.l | n }}

[source]               # cmim from the coupling pair's common source to vss, against the second mode
cap_w = {{ v.source.cap_w | n }}
cap_l = {{ v.source.cap_l | n }}

[plate]                # rhigh divider from vdd to the plates' off level and on to vss
w = {{ v.plate.w | n }}
top_l = {{ v.plate.top_l | n }}
bottom_l = {{ v.plate.bottom_l | n }}
"""


def render(point):
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.filters["n"] = lambda value: f"{float(value):.6g}"
    template = environment.from_string(TEMPLATE_TEXT)
    return template.render(v=point.values)


# SIZING
# The tank is planned for the pairs of the last pass and the pairs are sized on the tank of this one, so the
# passes go on until the coil, the bank, the varactor and the tails stop moving.

def settled_state(point):
    values = point.values
    return (tuple(values["inductor"].values()), values["bank"]["cap_w"], values["varactor"]["w"],
            values["bias"]["tail_coupling"], values["bias"]["tail_cross"])


def same_state(state, last):
    *shape, coupling, cross = state
    *last_shape, last_coupling, last_cross = last
    return shape == last_shape and math.isclose(coupling, last_coupling, rel_tol=0.02) and math.isclose(cross, last_cross, rel_tol=0.02)


def size(limits_path, tables, parasitics, iterations=6):
    """Sizes lcvco16 and returns the design point, the verification rows and the figures of the choice."""
    WIRING.clear()
    WIRING.update(parasitics)
    limits = load(limits_path)
    target = targets(limits)
    corners = read_corners(limits_path)
    for name in ("tt", "ss", "ff"):
        if name not in corners:
            raise ConfigError(f"{limits_path} has no corner {name}")
    point = first_point()
    gm_id, id_w = pair_density(tables, target, corners["ss"])
    size_pairs(point, id_w)
    shift, ratios, last = {}, RATIOS, None
    for passes in range(1, iterations + 1):
        choose_tank(point, tables, corners, target, shift)
        for corner in corners.values():
            shift_at(point, tables, corner, shift)
        size_lag(point, tables, corners)
        ratio, current, locks = core(point, tables, corners, target, id_w, shift, ratios)
        ratios = (ratio,)
        worst = stress_point(point, tables, corners["ff"], shift)
        point.values["bank"]["plate_v"] = snapped(plate_voltage(worst[3], target, corners["ff"].vdd), 0.01)
        size_plate_resistors(point, tables, corners["ff"])
        state = settled_state(point)
        if last is not None and same_state(state, last):
            break
        last = state

    size_switches(point, tables, corners["ss"])
    line = size_bias(point, tables, corners)
    size_plate_divider(point, corners["tt"])
    source = size_source(point, tables, corners["ff"])
    volts, kick_delays, kick_edges = size_kick(point, shift_at(point, tables, corners["tt"], shift)[0], target, tables, corners)
    worst = stress_point(point, tables, corners["ff"], shift)
    point.values["stress"] = {"band": worst[1], "vtune": worst[2]}
    rows, kick = verify(point, tables, corners, target, shift, volts)

    # The last re-centring can move a corner to a code with more on-switch loss; the tails follow the swing.
    for _ in range(2):
        swing = rows["ss"]["summary"]["forward"].swing if rows["ss"]["summary"]["starts"] else 0.0
        if swing >= target.swing_floor:
            break
        set_currents(point, id_w, current * target.swing_floor * 1.01 / max(swing, 1e-3), ratio)
        current = point.values["bias"]["tail_coupling"]
        size_switches(point, tables, corners["ss"])
        line = size_bias(point, tables, corners)
        rows, kick = verify(point, tables, corners, target, shift, volts)
    q_eff = max(row["summary"]["forward"].q_eff for row in rows.values() if row["summary"]["starts"])
    c_node = max(row["stage"].c_total for row in rows.values())
    point.values["symmetry"] = {"threshold": c_node * math.radians(1.0) / q_eff}
    design_point.checked(point.values, "the sized design point")
    choice = {"gm_id": gm_id, "id_w": id_w, "ratio": ratio, "line": line, "stress": worst, "shift": shift, "passes": passes,
              "kick_delays": kick_delays, "kick_edges": kick_edges,
              "reach": reach_figures(point, tables, corners, target, shift), "kick": kick,
              "current": core_current(point), "slow": slow_rates(point, tables, corners), "source": source,
              "lag": rppd(point.values["lag"]["w"], point.values["lag"]["l"], corners["tt"].res, corners["tt"].temp),
              "lag_angle": lag_angle(point, tables, corners["ff"])}
    return point, rows, choice, target


def margins(rows, choice, target):
    """Every target with its figure at each corner and the worst margin; the binding ones first."""
    lines = []

    def add(label, figures, limit, sense, binding=True, unit=""):
        values = [value for value in figures.values() if value is not None]
        worst = min(values) if sense == "min" else max(values)
        margin = (worst - limit) if sense == "min" else (limit - worst)
        lines.append((label, figures, limit, sense, worst, margin, binding, unit))

    names = list(rows)
    summary = {name: rows[name]["summary"] for name in names}
    starts = {name: summary[name]["starts"] for name in names}
    add("swing (V)", {name: summary[name]["forward"].swing if starts[name] else 0.0 for name in names},
        target.swing_floor, "min")
    add("discrimination", {name: 0.0 if math.isnan(summary[name]["discrimination"]) else summary[name]["discrimination"]
                           for name in names}, target.discrimination, "min")
    add("phase locking (ns)", {name: summary[name]["lock"] * 1e9 if starts[name] else math.inf for name in names},
        target.lock * 1e9, "max")
    add("start-up with the kick (ns)", {"ss": summary["ss"].get("kick_rise", math.inf) * 1e9}, target.start * 1e9, "max")
    add("wrong-mode share with the kick, over its spread", {name: rows[name]["kick_spread"] for name in names},
        target.share, "max")
    add("core current (mA)", {"all": choice["current"] * 1e3}, target.current * 1e3, "max")
    add("19.2 GHz inside a code's span (%)", choice["reach"], target.reach * 100, "min")
    add("largest stress at ff (V)", {"ff": choice["stress"][0]}, min(target.vgs, target.vds), "max", binding=False)
    add("wrong-mode share from noise alone", {name: summary[name]["share"]["total"] if starts[name] else 1.0
                                              for name in names}, target.share, "max", binding=False)
    return lines


def report(point, rows, choice, target, seconds):
    values = point.values
    out = []
    out.append(f"size: pairs at g_m/I_D {choice['gm_id']:.2f} S/A ({choice['id_w']:.0f} uA/um) for f_T >= "
               f"{target.ft_ratio:g} x 19.2 GHz at ss; I_x/I_c {choice['ratio']:g}, tails {values['bias']['tail_cross'] * 1e3:.3f} "
               f"and {values['bias']['tail_coupling'] * 1e3:.3f} mA, line {values['bias']['line_current'] * 1e3:.2f} mA")
    coil = values["inductor"]
    out.append(f"size: coil w {coil['w'] * 1e6:g} um, d {coil['d'] * 1e6:g} um; bank units {values['bank']['cap_w'] * 1e6:.2f} um "
               f"square, switch {values['bank']['switch_w'] * 1e6:g} um a unit, plates off at {values['bank']['plate_v']:g} V; "
               f"varactor {values['varactor']['w'] * 1e6:g} um; lag {values['lag']['w'] * 1e6:g} x {values['lag']['l'] * 1e6:g} um")
    out.append(f"size: common-source cmim {values['source']['cap_w'] * 1e6:.2f} um square, "
               f"{choice['source'] * 1e15:.0f} fF: {SOURCE_RATIO:g} times the coupling device's g_m at ff at twice the carrier")
    worst = slowest_of(choice["slow"])
    out.append(f"size: lag {choice['lag']:.0f} ohm at tt, {choice['lag_angle']:.1f} deg at ff (the schematic run with "
               f"{LAG_ANGLE:g} deg damped the second mode at a cost in swing); the slow-mode model's slowest at every "
               f"corner, end code and tuning is {worst[1] / 1e9:.2f} /ns at {worst[0][0]}, code {worst[0][1]}, vtune "
               f"{worst[0][2]:g} V, where the ring needs {slow_rate_needed() / 1e9:.2f} /ns or faster; the model lies "
               f"0.58 to 1.29 /ns more damped than the ring and leaves the common-source cmim out, so it sizes nothing")
    delays = ", ".join(f"{name} {value * 1e12:.1f}" for name, value in choice["kick_delays"].items())
    edges = ", ".join(f"{name} {value * 1e12:.1f}" for name, value in choice["kick_edges"].items())
    out.append(f"size: kick {values['kick']['cap_w'] * 1e6:.2f} um square into stages 0 and {STAGES // 2}, "
               f"{values['kick']['delay'] * 1e12:.1f} ps apart through {values['kick']['delay_w'] * 1e6:.2f} um of MIM "
               f"({delays} ps, in {values['kick']['delay'] * KICK_WINDOW[0] * 1e12:.1f} to "
               f"{values['kick']['delay'] * KICK_WINDOW[1] * 1e12:.1f} ps); buffers of the logic inverter and "
               f"{values['kick']['chain1']}, {values['kick']['chain2']} and {values['kick']['chain3']} times it, edges as one pole {edges} ps "
               f"(model) against 1/omega of {1e12 / (2 * math.pi * FREQUENCY):.2f} ps; stress point band {values['stress']['band']} at "
               f"{values['stress']['vtune']:g} V; symmetry threshold {values['symmetry']['threshold'] * 1e15:.3f} fF")
    out.append(f"{'corner':<8s}{'band':>5s}{'f (GHz)':>9s}{'R_diff':>8s}{'Q':>6s}{'swing':>7s}{'discr':>7s}{'lock ns':>9s}"
               f"{'start ns':>9s}{'noise share':>12s}{'R noise dB':>11s}")
    for name, row in rows.items():
        summary, tank = row["summary"], row["figures"]["tank"]
        if not summary["starts"]:
            out.append(f"{name:<8s}{values['band'][name]:>5d}   forward mode does not start")
            continue
        out.append(f"{name:<8s}{values['band'][name]:>5d}{summary['forward'].frequency / 1e9:9.3f}{tank['rdiff_ohm']:8.0f}"
                   f"{tank['q']:6.2f}{summary['forward'].swing:7.3f}{summary['discrimination']:7.3f}{summary['lock'] * 1e9:9.3f}"
                   f"{summary.get('kick_rise', math.nan) * 1e9:9.3f}{summary['share']['total']:12.2e}{summary['noise']['cost_db']:11.2f}")
    out.append(f"{'target':<48s}{'limit':>10s}{'worst':>10s}{'margin':>10s}")
    for label, figures, limit, sense, worst, margin, binding, _ in margins(rows, choice, target):
        state = "" if margin >= 0 else ("  UNMET" if binding else "  unmet, a stretch row")
        out.append(f"{label:<48s}{('>= ' if sense == 'min' else '<= ') + format(limit, '.3g'):>10s}{worst:10.3g}{margin:10.3g}{state}")
    out.append(f"size: {choice['passes']} passes, {seconds:.1f} s")
    return "\n".join(out)


def binding_failures(rows, choice, target):
    return [label for label, *_, margin, binding, _ in margins(rows, choice, target) if binding and margin < 0]


def write(point, path):
    text = render(point)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    partial = Path(path).with_suffix(".partial")
    partial.write_text(text)
    partial.replace(path)


def differences(point, path, tolerance=1e-3):
    """Where a design point file differs from the one just sized: numbers beyond tolerance, anything else at all."""
    committed = design_point.load(path)
    found = []
    for section, keys in point.values.items():
        if not isinstance(keys, dict):
            if committed.get(section) != keys:
                found.append(f"{section}: {committed.get(section)!r} written, {keys!r} sized")
            continue
        for key, value in keys.items():
            old = committed[section][key]
            if isinstance(value, float) and not isinstance(value, bool):
                same = math.isclose(old, value, rel_tol=tolerance, abs_tol=1e-18)
            else:
                same = old == value
            if not same:
                found.append(f"{section}.{key}: {old!r} written, {value!r} sized")
    return found
