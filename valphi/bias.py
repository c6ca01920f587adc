"""The tail gate line of the ring at enable: the charge that the tails return to it and its recovery."""

import math

import numpy
from scipy.optimize import brentq

from .errors import ConfigError, RangeError
from .tank import NMOS, PMOS, fingers

NUDGE = 1e-3  # V; line offset for the drains' slope
MIRROR_PASSES = 20


def device(name, part):
    """Width and length of one device from a design section: w times m (when given), and l."""
    if not isinstance(part, dict):
        raise ConfigError(f"{name} must be a table of w, l and ng, not {part!r}")
    missing = [key for key in ("w", "l", "ng") if key not in part]
    if missing:
        raise ConfigError(f"{name} has no {', '.join(missing)}")
    for key in ("w", "l", "ng", "m") if "m" in part else ("w", "l", "ng"):
        value = part[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ConfigError(f"{name} {key} must be a positive number, not {value!r}")
        if key in ("ng", "m") and value != int(value):
            raise ConfigError(f"{name} {key} must be a whole number, not {value!r}")
    return part["w"] * part.get("m", 1), part["l"], part["w"] / part["ng"]


def positive(name, value, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise ConfigError(f"{name} must be a {'non-negative' if zero else 'positive'} number, not {value!r}")
    return value


def at_body(tables, quantity, corner, temp, part, vds, vgs, vsb=0.0):
    """quantity of an NMOS (width, length, finger) at any body bias, by the polynomial through the tables' VSB lines."""
    width, length, finger = part
    extra = fingers(tables, finger)
    lines = [float(line) for line in tables.grid.vsb]
    for line in lines:
        if math.isclose(vsb, line, abs_tol=1e-12):
            return tables.at(quantity, NMOS, corner, temp, length, vds, vgs=vgs, vsb=line, width=width, **extra)
    values = [tables.at(quantity, NMOS, corner, temp, length, vds, vgs=vgs, vsb=line, width=width, **extra) for line in lines]
    return float(numpy.polyval(numpy.polyfit(lines, values, len(lines) - 1), vsb))


def mirror_output(tables, corner, temp, mirror, ibias, vdd, line):
    """The current that the ring's mirror feeds into the reference with the line at line volts.

    ibias enters the NMOS diode, whose copy ratio times as wide draws it out of the PMOS diode, and the second PMOS
    copies that into the line. Each copy is read at its own drain voltage, which the diodes do not share.
    """
    for key in ("w", "l", "ng", "pw", "pl", "png", "ratio"):
        if key not in mirror:
            raise ConfigError(f"mirror has no {key}")
    diode = device("mirror", {key: mirror[key] for key in ("w", "l", "ng")})
    copy = (diode[0] * positive("mirror ratio", mirror["ratio"]), diode[1], diode[2])
    pmos = device("mirror", {"w": mirror["pw"], "l": mirror["pl"], "ng": mirror["png"]})
    grid = tables.grid
    floor, top = float(grid.vds[0]), min(float(grid.vds[-1]), float(grid.vgs[-1]))

    def nmos(part, vds, vgs):
        return at_body(tables, "id", corner, temp, part, vds, vgs)

    def pmos_id(vds, vgs):
        return tables.at("id", PMOS, corner, temp, pmos[1], vds, vgs=vgs, width=pmos[0], **fingers(tables, pmos[2]))

    def solve(excess, high, name):
        if excess(floor) * excess(high) > 0:
            raise RangeError(f"no voltage from {floor:g} to {high:g} V balances the {name}")
        return brentq(excess, floor, high, xtol=1e-7)

    gate = solve(lambda voltage: nmos(diode, voltage, voltage) - ibias, top, "mirror's NMOS diode")
    source_gate = solve(lambda voltage: pmos_id(voltage, voltage) - nmos(copy, vdd - voltage, gate),
                        min(top, vdd - floor), "mirror's PMOS diode")
    drop = vdd - line
    if not floor <= drop <= top:
        raise RangeError(f"the mirror's PMOS copy would see {drop:.3g} V, outside {floor:g} to {top:g} V")
    return pmos_id(drop, source_gate)


def reference_line(tables, corner, temp, reference, current, replica=None, vdd=1.2):
    """Line voltage and the reference's drain voltage where the reference carries current.

    With a replica switch (gate on vdd) between the line and the reference's drain, the drain sits below the line
    by the switch's drop, as a tail's drain sits below its pair.
    """
    grid = tables.grid
    floor, top = float(grid.vds[0]), min(float(grid.vds[-1]), float(grid.vgs[-1]))

    def at(part, vds, vgs, vsb=0.0):
        return at_body(tables, "id", corner, temp, part, vds, vgs, vsb)

    def drain(line):
        if replica is None:
            return line

        def excess(voltage):
            vds = line - voltage
            through = at(replica, vds, vdd - voltage, voltage) if vds >= floor else at(replica, floor, vdd - voltage, voltage) * vds / floor
            return through - at(reference, max(voltage, floor), line)

        if excess(floor) <= 0:
            return floor
        return brentq(excess, floor, line, xtol=1e-8)

    def carried(line):
        return at(reference, max(drain(line), floor), line) - current

    if carried(floor) > 0 or carried(top) < 0:
        raise RangeError(f"no VGS from {floor:g} to {top:g} V carries {current * 1e6:g} uA in the reference")
    line = brentq(carried, floor, top, xtol=1e-7)
    return line, drain(line)


def gate_line(tables, corner, temp, tail, switch, reference, pair, ibias, vdd=1.2, count=16, wiring=0.0, others=(),
              replica=None, mirror=None):
    """The step of the tail gate line when en closes the drain switches of count tails at once, and its recovery.

    The reference is a diode-connected NMOS, so the line sits at its VGS before enable and again once it has
    recovered. Without mirror, ibias is the reference's current. With mirror (a [mirror] section of the design),
    ibias enters the mirror, and the reference carries what the mirror gives at the line's voltage. replica is the
    switch between the line and the reference's drain, or None where the reference is a plain diode.
    tail, switch, reference and pair are design sections with w, l and ng, and m multiplies w where given. A pair
    is one of the two devices on a switch, with gate and drain on vdd. Every device is read at the tables' own
    finger width, so ng is only checked. others holds more groups of tails on the same line, each a tuple of
    (tail, switch, pair, count); the figures that describe one tail are those of the first group.

    The tails' drains rise from 0 V to their settled VDS at the line voltage before enable, and return the
    integral of cgd over that rise to the line. The step is that charge over the line capacitance, and the
    line recovers with one pole at that capacitance over the reference's gm + gds. The result holds line_v,
    drain_v, source_v, tail_a, charge_c, line_f, step_v, tau_s, settling_s (to within 1% of line_v) and
    current_step_pct (the tail current at the top of the step against its settled value).
    """
    reference = device("reference", reference)
    groups = [(tail, switch, pair, count)] + list(others)
    positive("ibias", ibias)
    positive("vdd", vdd)
    positive("wiring", wiring, zero=True)
    checked = []
    for tail, switch, pair, count in groups:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ConfigError(f"count must be a whole number of tails from 1, not {count!r}")
        checked.append(tuple(device(name, part) for name, part in (("tail", tail), ("switch", switch), ("pair", pair)))
                       + (count,))

    grid = tables.grid
    floor, top = float(grid.vds[0]), min(float(grid.vds[-1]), float(grid.vgs[-1]))
    lines = [float(line) for line in grid.vsb]

    # The pair source of the design point lies just above the last VSB line (0.43 V against 0.4 V), so the
    # body bias is extrapolated, but by no more than one step of the lines.
    reach = 2 * lines[-1] - lines[-2] if len(lines) > 1 else lines[-1]

    def at(quantity, part, vds, vgs, vsb=0.0):
        return at_body(tables, quantity, corner, temp, part, vds, vgs, vsb)

    # REFERENCE
    if replica is not None:
        replica = device("replica", replica)
    supplied = ibias
    for _ in range(MIRROR_PASSES):
        line, reference_drain = reference_line(tables, corner, temp, reference, supplied, replica, vdd)
        if mirror is None:
            break
        previous, supplied = supplied, mirror_output(tables, corner, temp, mirror, ibias, vdd, line)
        if abs(supplied - previous) <= 1e-6 * supplied:
            break
    else:
        raise RangeError(f"the mirror and reference did not agree on the line current in {MIRROR_PASSES} passes")

    # SETTLED TAILS
    def source(pair, current):
        """Pair source at half the tail current, or its lowest value where the pair cannot carry that."""
        low, high = max(0.0, vdd - top), min(reach, vdd - floor)

        def excess(voltage):
            return at("id", pair, vdd - voltage, vdd - voltage, voltage) - current / 2

        if excess(low) <= 0:
            return low
        if excess(high) > 0:
            raise RangeError(f"the pair source would rise above {high:.3g} V, beyond the VSB and VDS that the tables reach")
        return brentq(excess, low, high, xtol=1e-7)

    def switched(switch, drain, pair_source):
        # A drop below the lowest VDS line is taken on the chord of that line, which holds in deep triode.
        vds = pair_source - drain
        if vds >= floor:
            return at("id", switch, vds, vdd - drain, drain)
        return at("id", switch, floor, vdd - drain, drain) * vds / floor

    def settle(tail, switch, pair, voltage):
        def excess(drain):
            current = at("id", tail, drain, voltage)
            return switched(switch, drain, source(pair, current)) - current

        high = source(pair, at("id", tail, floor, voltage))
        if high <= floor or excess(floor) < 0:
            raise RangeError(f"at vdd {vdd:g} V the pair and switch leave the tail drains below {floor:g} V, the lowest VDS of the tables")
        drain = brentq(excess, floor, high, xtol=1e-7)
        return drain, at("id", tail, drain, voltage)

    # RETURNED CHARGE AND LINE CAPACITANCE
    # cgd is known from the lowest VDS line up, so it is held at that line's value down to 0 V. A higher line
    # draws more tail current, which pulls the drains down through the pair and switch and takes back part of
    # the charge, so the tails' cgd counts again, scaled by the drains' fall per volt of line.
    charge, capacitance, settled = 0.0, 0.0, []
    for tail, switch, pair, count in checked:
        drain, current = settle(tail, switch, pair, line)
        volts = numpy.concatenate(([0.0], grid.vds[grid.vds < drain], [drain]))
        cgd = numpy.array([at("cgd", tail, max(volt, floor), line) for volt in volts])
        charge += count * float(numpy.sum((cgd[1:] + cgd[:-1]) / 2 * numpy.diff(volts)))
        slope = (settle(tail, switch, pair, line + NUDGE)[0] - drain) / NUDGE
        capacitance += count * (at("cgg", tail, drain, line) - slope * at("cgd", tail, drain, line))
        settled.append((tail, pair, drain, current, slope))
    reference_vds = max(reference_drain, floor)
    capacitance += (at("cgg", reference, reference_vds, line) + at("cdd", reference, reference_vds, line)
                    - 2 * at("cgd", reference, reference_vds, line))
    capacitance += wiring

    # STEP AND RECOVERY
    step = charge / capacitance
    tau = capacitance / (at("gm", reference, reference_vds, line) + at("gds", reference, reference_vds, line))
    tail, pair, drain, current, slope = settled[0]
    peak = at("id", tail, max(drain + slope * step, floor), line + step)
    settling = tau * math.log(abs(step) / (0.01 * line)) if abs(step) > 0.01 * line else 0.0
    return {"line_v": line, "drain_v": drain, "source_v": source(pair, current), "tail_a": current, "charge_c": charge,
            "line_f": capacitance, "step_v": step, "tau_s": tau, "current_step_pct": 100 * (peak / current - 1),
            "settling_s": settling, "tails_a": [entry[3] for entry in settled], "line_a": supplied}
