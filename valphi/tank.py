"""The tank of one ring stage: inductor model, bank, varactor and the parasitics of the biased pairs, seen differentially."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from .errors import RangeError
from .inductor import inductor3

# MIM CAPACITOR
# Area capacitance of the kit's cap_cmim model and its corner factor (cap_typ, cap_wcs, cap_bcs), and the
# perimeter capacitance, which the model leaves out of its corners.
MIM_AREA = 1.5e-3  # F/m2
MIM_PERIMETER = 40e-12  # F/m
MIM_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
RES_CORNER = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}  # the corners set res and cap alike
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
OFF_VDS = 0.05  # lowest grid line; a bank switch sits near 0 V


@dataclass
class Condition:
    """What the tank sees: corner, temperature, supply, controls and the corner's inductor parameters."""

    corner: str
    temp: float
    rsh_tm2: float
    rho_sub: float
    band: int
    vtune: float
    vdd: float = 1.2
    cap: str = "typ"
    cload: float = 20e-15
    wiring: float = 0.0  # per side, from the extraction or an estimate
    tail: float | None = None  # per tail; the design point's when None
    plate_fixed: float = 0.0  # wiring of each bank plate
    plate_per_unit: float = 0.0  # and its share for every unit of the bit
    next_gate: bool = True  # the next stage's coupling gate hangs on the tank, as in the ring


@dataclass
class Tank:
    """Differential admittance of the tank between its two nodes, as a function of frequency."""

    inductor: object
    shunt: list = field(default_factory=list)  # per side: (name, function of omega giving an admittance)
    parts: dict = field(default_factory=dict)

    def admittance(self, frequency):
        omega = 2 * math.pi * frequency
        side = sum(function(omega) for _, function in self.shunt)
        return 1 / self.inductor.impedance(frequency) + side / 2

    def resonance(self, low=5e9, high=60e9):
        def susceptance(frequency):
            return self.admittance(frequency).imag

        if susceptance(low) * susceptance(high) > 0:
            raise RangeError(f"the tank has no resonance between {low / 1e9:g} and {high / 1e9:g} GHz")
        return brentq(susceptance, low, high, xtol=1e3)

    def figures(self):
        """Resonance, differential parallel resistance, Q and differential capacitance at resonance."""
        frequency = self.resonance()
        step = frequency * 1e-4
        slope = (self.admittance(frequency + step).imag - self.admittance(frequency - step).imag) / (4 * math.pi * step)
        conductance = self.admittance(frequency).real
        capacitance = slope / 2
        return {"f0_ghz": frequency / 1e9, "rdiff_ohm": 1 / conductance,
                "q": 2 * math.pi * frequency * capacitance / conductance, "cdiff_ff": capacitance * 1e15}


def mim(width, length, count, cap):
    return count * (MIM_AREA * MIM_CORNER[cap] * width * length + MIM_PERIMETER * 2 * (width + length))


def pair_bias(tables, corner, temp, length, width, current, vdd, finger=None):
    """VGS (= VDS, the gate and drain both sit at the tank's common mode) at which one pair device carries current."""
    extra = fingers(tables, finger) if finger else {}

    def excess(vgs):
        return tables.at("id", NMOS, corner, temp, length, vgs, vgs=vgs, width=width, **extra) - current

    low, high = 0.3, min(vdd, tables.grid.vds[-1])
    if excess(low) > 0 or excess(high) < 0:
        raise RangeError(f"no VGS between {low} and {high} V carries {current * 1e3:g} mA in {width * 1e6:g} um at L={length * 1e6:g} um")
    return brentq(excess, low, high, xtol=1e-6)


# HIGH-RESISTANCE POLY
# Sheet resistance of rhigh at res_typ, res_bcs and res_wcs, its width loss and head resistance, from the kit's model.
RHIGH_SHEET = {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}
RHIGH_NARROWING = 0.04e-6
RHIGH_HEAD = 80e-6  # ohm m over the width, each end


def rhigh(w, l, res="typ"):
    if res not in RHIGH_SHEET:
        raise RangeError(f"no rhigh corner {res}; the kit has {', '.join(RHIGH_SHEET)}")
    return RHIGH_SHEET[res] * l / (w - RHIGH_NARROWING) + 2 * RHIGH_HEAD / w


def rppd_resistance(w, l, res, temp):
    from .stage import rppd

    return rppd(w, l, res, temp)


def tails(design):
    """Cross and coupling tail currents of the design point."""
    bias = design["bias"]
    return bias["tail_cross"], bias["tail_coupling"]


class StageParts:
    """The parts of the stage's tank at one corner and temperature that band code and tuning voltage leave alone.

    Every table lookup happens here, once, so that a tuning plan can ask for many codes and voltages.
    """

    def __init__(self, design, tables, condition):
        self.design, self.tables, self.condition = design, tables, condition
        coil = design["inductor"]
        self.inductor = inductor3(coil["w"], coil["s"], coil["d"], coil["nr_r"], condition.rsh_tm2, condition.rho_sub,
                                  condition.temp)
        corner, temp, vdd = condition.corner, condition.temp, condition.vdd
        currents = dict(zip(("cross", "coupling"), tails(design)))
        if condition.tail is not None:
            currents = {group: condition.tail for group in currents}

        # PAIRS
        # Per side in the differential mode: the cross device's drain and the other cross device's gate, whose
        # gate-drain capacitance sits between the two nodes and counts twice more, and the coupling device's drain.
        self.pairs = {}
        for group in ("cross", "coupling"):
            part = design[group]
            width = part["w"] * part["m"]
            finger = part["w"] / part["ng"]
            bias = pair_bias(tables, corner, temp, part["l"], width, currents[group] / 2, vdd, finger)
            values = {name: tables.at(name, NMOS, corner, temp, part["l"], bias, vgs=bias, width=width,
                                      **fingers(tables, finger)) for name in ("cgg", "cgd", "cdd", "gds")}
            capacitance = values["cdd"] + (values["cgg"] + 2 * values["cgd"] if group == "cross" else 0.0)
            self.pairs[group] = {"vgs": bias, "capacitance": capacitance, **values}

        # NEXT STAGE'S COUPLING GATE
        # Each tank drives the next stage's coupling gate through its lag resistor.
        lag = design["lag"]
        self.gate = {"capacitance": self.pairs["coupling"]["cgg"],
                     "resistance": rppd_resistance(lag["w"], lag["l"], RES_CORNER.get(condition.cap, "typ"), temp)}

        # BANK
        # Bit k joins the bottom plates of 2**k units on each side with one NMOS. In the differential mode the middle
        # of the switch is still, so each side sees half of it. Off, the plates sit on rhigh resistors to plate_v
        # and each side sees its unit in series with the plate's own capacitance and resistor.
        bank = design["bank"]
        finger = bank["switch_w"] / bank["switch_ng"]
        self.plate = rhigh(bank["resistor_w"], bank["resistor_l"], RES_CORNER.get(condition.cap, "typ"))
        unit = {"width": bank["switch_w"], "finger": finger, "length": bank["switch_l"]}
        self.switch_on = 1 / tables.at("gds", NMOS, corner, temp, unit["length"], OFF_VDS, vgs=vdd, width=unit["width"],
                                       **fingers(tables, finger))
        self.switch_off = tables.at("cdd", NMOS, corner, temp, unit["length"], bank["plate_v"], vgs=0.0,
                                    width=unit["width"], **fingers(tables, finger))
        self.unit = mim(bank["cap_w"], bank["cap_l"], 1, condition.cap)
        kick = design["kick"]
        self.kick = mim(kick["cap_w"], kick["cap_l"], 1, condition.cap)
        self.varactors = {}

    def varactor(self, vtune):
        if vtune not in self.varactors:
            condition, varactor = self.condition, self.design["varactor"]
            self.varactors[vtune] = self.tables.capacitance(PMOS, condition.corner, condition.temp, varactor["l"],
                                                            condition.vdd - vtune, width=varactor["w"])
        return self.varactors[vtune]

    def tank(self, band, vtune):
        bank, condition = self.design["bank"], self.condition
        if not 0 <= band < 2 ** bank["bits"]:
            raise RangeError(f"band code {band} lies outside 0 to {2 ** bank['bits'] - 1}")
        tank = Tank(self.inductor)
        for group, values in self.pairs.items():
            tank.parts[group] = values
            tank.shunt.append((group, lambda omega, g=values["gds"], c=values["capacitance"]: g + 1j * omega * c))
        if condition.next_gate:
            gate = self.gate
            tank.parts["gate"] = gate
            tank.shunt.append(("gate", lambda omega, c=gate["capacitance"], r=gate["resistance"]: 1 / (r + 1 / (1j * omega * c))))
        capacitance = self.varactor(vtune)
        tank.parts["varactor"] = capacitance
        tank.shunt.append(("varactor", lambda omega, c=capacitance: 1j * omega * c))
        for bit in range(bank["bits"]):
            count = 2 ** bit
            cap = self.unit * count
            if band >> bit & 1:
                resistance = self.switch_on / count
                half = resistance / 2 * self.plate / (resistance / 2 + self.plate)
                tank.parts[f"bit{bit}"] = {"on": True, "cap": cap, "resistance": resistance}
                tank.shunt.append((f"bit{bit}", lambda omega, c=cap, r=half: 1 / (r + 1 / (1j * omega * c))))
            else:
                off = self.switch_off * count + condition.plate_fixed + condition.plate_per_unit * count
                tank.parts[f"bit{bit}"] = {"on": False, "cap": cap, "off": off, "plate": self.plate}
                tank.shunt.append((f"bit{bit}", lambda omega, c=cap, p=off, r=self.plate:
                                   1 / (1 / (1j * omega * c) + 1 / (1 / r + 1j * omega * p))))
        tank.parts["kick"] = self.kick
        load = condition.cload + condition.wiring + self.kick
        tank.shunt.append(("load", lambda omega, c=load: 1j * omega * c))
        return tank


def stage_tank(design, tables, condition):
    """The tank of lcvco16_stage at a band code and tuning voltage, from the design point and the tables."""
    codes = 2 ** design["bank"]["bits"]
    if not 0 <= condition.band < codes:
        raise RangeError(f"band code {condition.band} lies outside 0 to {codes - 1}")
    return StageParts(design, tables, condition).tank(condition.band, condition.vtune)


def fingers(tables, finger):
    """The finger width of a lookup, where the tables hold more than one."""
    widths = getattr(tables.grid, "finger_widths", None)
    return {"finger": finger} if widths and len(widths) > 1 else {}


def wiring(netlist, node_p="outp", node_n="outn"):
    """Per-side wiring capacitance of the two tank nodes in an extracted netlist: to ground, plus twice what joins them."""
    units = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}
    grounded = {node_p: 0.0, node_n: 0.0}
    between = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "Cc":
            continue
        found = re.fullmatch(r"([-+\d.eE]+)([afpn]?)F?", words[3], re.I)
        if not found:
            raise RangeError(f"unreadable capacitance {words[3]} in {netlist}")
        value = float(found.group(1)) * units[found.group(2).lower()]
        nodes = {words[1], words[2]}
        if nodes == {node_p, node_n}:
            between += value
        else:
            for node in nodes & set(grounded):
                grounded[node] += value
    if not any(grounded.values()):
        raise RangeError(f"{netlist} holds no capacitance on {node_p} or {node_n}")
    return (grounded[node_p] + grounded[node_n]) / 2 + 2 * between
