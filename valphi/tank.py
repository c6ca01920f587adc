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


def pair_bias(tables, corner, temp, length, width, current, vdd):
    """VGS (= VDS, the gate and drain both sit at the tank's common mode) at which one pair device carries current."""
    def excess(vgs):
        return tables.at("id", NMOS, corner, temp, length, vgs, vgs=vgs, width=width) - current

    low, high = 0.3, min(vdd, tables.grid.vds[-1])
    if excess(low) > 0 or excess(high) < 0:
        raise RangeError(f"no VGS between {low} and {high} V carries {current * 1e3:g} mA in {width * 1e6:g} um at L={length * 1e6:g} um")
    return brentq(excess, low, high, xtol=1e-6)


def stage_tank(design, tables, condition):
    """The tank of lcvco16_stage at a band code and tuning voltage, from the design point and the tables."""
    coil = design["inductor"]
    inductor = inductor3(coil["w"], coil["s"], coil["d"], coil["nr_r"], condition.rsh_tm2, condition.rho_sub, condition.temp)
    tank = Tank(inductor)
    corner, temp, vdd = condition.corner, condition.temp, condition.vdd
    tail = condition.tail if condition.tail is not None else design["bias"]["tail"]

    # PAIRS
    # Per side in the differential mode: the cross device's drain and the other cross device's gate, whose
    # gate-drain capacitance sits between the two nodes and counts twice more, and the coupling device's drain.
    for group in ("cross", "coupling"):
        part = design[group]
        width = part["w"] * part["m"]
        bias = pair_bias(tables, corner, temp, part["l"], width, tail / 2, vdd)
        values = {name: tables.at(name, NMOS, corner, temp, part["l"], bias, vgs=bias, width=width) for name in ("cgg", "cgd", "cdd", "gds")}
        capacitance = values["cdd"] + (values["cgg"] + 2 * values["cgd"] if group == "cross" else 0.0)
        tank.parts[group] = {"vgs": bias, **values}
        tank.shunt.append((group, lambda omega, g=values["gds"], c=capacitance: g + 1j * omega * c))

    # VARACTOR
    varactor = design["varactor"]
    capacitance = tables.capacitance(PMOS, corner, temp, varactor["l"], vdd - condition.vtune, width=varactor["w"])
    tank.parts["varactor"] = capacitance
    tank.shunt.append(("varactor", lambda omega, c=capacitance: 1j * omega * c))

    # BANK
    bank = design["bank"]
    if not 0 <= condition.band < 2 ** bank["bits"]:
        raise RangeError(f"band code {condition.band} lies outside 0 to {2 ** bank['bits'] - 1}")
    for bit in range(bank["bits"]):
        count = 2 ** bit
        cap = mim(bank["cap_w"], bank["cap_l"], count, condition.cap)
        width = bank["switch_w"] * count
        if condition.band >> bit & 1:
            resistance = 1 / tables.at("gds", NMOS, corner, temp, bank["switch_l"], OFF_VDS, vgs=vdd, width=width)
            tank.parts[f"bit{bit}"] = {"on": True, "cap": cap, "resistance": resistance}
            tank.shunt.append((f"bit{bit}", lambda omega, c=cap, r=resistance: 1 / (r + 1 / (1j * omega * c))))
        else:
            off = tables.at("cdd", NMOS, corner, temp, bank["switch_l"], OFF_VDS, vgs=0.0, width=width)
            tank.parts[f"bit{bit}"] = {"on": False, "cap": cap, "off": off}
            tank.shunt.append((f"bit{bit}", lambda omega, c=cap * off / (cap + off): 1j * omega * c))

    # LOAD AND WIRING
    tank.shunt.append(("load", lambda omega, c=condition.cload + condition.wiring: 1j * omega * c))
    return tank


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
