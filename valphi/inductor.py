import argparse
import math
import numbers
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import ConfigError, RangeError, ValphiError

# CONSTANTS
MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
EPS_OX = 3.9
EPS_SI = 11.9
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19  # current sheet, octagon
COUPLING = 0.5
OCTAGON = 8 * math.tan(math.pi / 8)  # perimeter over the diameter across flats
T_TM2 = 3.0e-6
T_OX = 10.83e-6  # Activ to the bottom of TopMetal2
TC_TM2 = 3800e-6
T_NOM = 27.0
F_SKIN = 19.2e9

# The kit rounds on its technology grid of 5 nm, not on the 0.01 um it passes in.
KIT_GRID = 0.005
KIT_EPSILON = 0.001

MODEL = "models/inductor3.spice"
TANK = "design/lcvco16.toml"
CORNERS = "signoff/lcvco16.limits.toml"


# PCELL MINIMUM DIAMETER

def _grid_fix(value):
    return math.floor(value * (1 / KIT_GRID) + KIT_EPSILON) * KIT_GRID


def minimum_diameter(w, s, nr_r):
    """Smallest d in um that the inductor3 PCell draws as asked."""
    w_um = _grid_fix(w * 5e5) * 2
    s_um = _grid_fix(s * 1e6)
    grid = 0.01
    root2 = math.sqrt(2)
    if nr_r == 1:
        return _grid_fix((s_um + w_um + w_um) * (1 + root2) / 2 + grid * 2) * 2
    if nr_r == 2:
        return _grid_fix((_grid_fix(w_um / root2 + s_um / 2) + _grid_fix(s_um * 0.4143) + 0.02 + w_um)
                         * 2 * (1 + root2) + 0.01)
    return _grid_fix(((_grid_fix(w_um / root2 + s_um / 2) + _grid_fix(s_um * 0.4143)) * 2 + 2 * s_um + 4 * w_um)
                     * (1 + root2))


# INPUT CHECKS

def _number(name, value, positive=True):
    if value is None:
        raise ConfigError(f"inductor3: {name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ConfigError(f"inductor3: {name} = {value!r} is not a finite number")
    if positive and value <= 0:
        raise ConfigError(f"inductor3: {name} = {value!r} must be above zero")
    return float(value)


def _turns(nr_r):
    if isinstance(nr_r, bool) or not isinstance(nr_r, numbers.Real) or nr_r != int(nr_r) or nr_r < 1:
        raise ConfigError(f"inductor3: nr_r = {nr_r!r} must be a whole number of turns from 1")
    return int(nr_r)


# LUMPED MODEL

def _disk(area, rho_sub):
    radius = math.sqrt(area / math.pi)
    return rho_sub / 100 / (4 * radius), 4 * radius * EPS0 * EPS_SI


def _resistivity(rsh_tm2, temp):
    return rsh_tm2 * T_TM2 * (1 + TC_TM2 * (temp - T_NOM))


@dataclass(frozen=True)
class Inductor3:
    w: float
    s: float
    d: float
    nr_r: int
    rsh_tm2: float
    rho_sub: float
    temp: float
    d_out: float
    d_avg: float
    fill: float
    length: float
    inductance: float  # LA to LB
    l_half: float
    coupling: float
    skin_depth: float
    resistance: float  # whole trace
    c_ox: float  # whole trace
    r_sub: float  # each half
    c_si: float
    r_sub_centre: float  # whole trace area, under LC
    c_si_centre: float

    def impedance(self, frequency):
        """Differential impedance LA to LB, with LC and B at AC ground."""
        frequencies = np.atleast_1d(np.asarray(frequency, dtype=float))
        values = np.array([self._impedance_at(f) for f in frequencies])
        return values if np.ndim(frequency) else values[0]

    def differential_inductance(self, frequency):
        return np.imag(self.impedance(frequency)) / (2 * np.pi * np.asarray(frequency, dtype=float))

    def series_resistance(self, frequency):
        return np.real(self.impedance(frequency))

    def q(self, frequency):
        z = self.impedance(frequency)
        return np.imag(z) / np.real(z)

    def _impedance_at(self, frequency):
        omega = 2 * math.pi * frequency
        la, lb, na, nb, sa, sb, sc = range(7)
        admittance = np.zeros((7, 7), dtype=complex)

        def branch(a, b, y):
            admittance[a, a] += y
            if b is not None:
                admittance[b, b] += y
                admittance[a, b] -= y
                admittance[b, a] -= y

        # series and coupled halves
        branch(la, na, 2 / self.resistance)
        branch(nb, lb, 2 / self.resistance)
        mutual = self.coupling * self.l_half
        inverse = np.linalg.inv(np.array([[self.l_half, mutual], [mutual, self.l_half]])) / (1j * omega)
        incidence = np.zeros((7, 2))
        incidence[na, 0] = 1  # na to LC
        incidence[nb, 1] = -1  # LC to nb
        admittance += incidence @ inverse @ incidence.T

        # oxide and substrate
        branch(la, sa, 1j * omega * self.c_ox / 4)
        branch(lb, sb, 1j * omega * self.c_ox / 4)
        branch(sc, None, 1j * omega * self.c_ox / 2)
        for node, r, c in ((sa, self.r_sub, self.c_si), (sb, self.r_sub, self.c_si),
                           (sc, self.r_sub_centre, self.c_si_centre)):
            branch(node, None, 1 / r + 1j * omega * c)

        current = np.zeros(7, dtype=complex)
        current[la], current[lb] = 1, -1
        voltage = np.linalg.solve(admittance, current)
        return voltage[la] - voltage[lb]


def inductor3(w, s, d, nr_r, rsh_tm2, rho_sub, temp):
    """Element values of the lumped inductor3 model, geometry in metres."""
    w = _number("w", w)
    s = _number("s", s)
    d = _number("d", d)
    nr_r = _turns(nr_r)
    rsh_tm2 = _number("rsh_tm2", rsh_tm2)
    rho_sub = _number("rho_sub", rho_sub)
    temp = _number("temp", temp, positive=False)

    # The PCell would draw a larger spiral than asked, so a small d is refused and never raised.
    least = minimum_diameter(w, s, nr_r)
    if d * 1e6 < least - 1e-6:
        raise RangeError(f"inductor3: d = {d * 1e6:.4g} um is below the PCell minimum of {least:.6g} um "
                         f"for w = {w * 1e6:.4g} um, s = {s * 1e6:.4g} um, nr_r = {nr_r}")

    # geometry
    d_out = d + 2 * nr_r * w + 2 * (nr_r - 1) * s
    d_avg = (d_out + d) / 2
    fill = (d_out - d) / (d_out + d)
    length = nr_r * OCTAGON * d_avg

    # inductance
    inductance = MU0 * nr_r ** 2 * d_avg * C1 / 2 * (math.log(C2 / fill) + C3 * fill + C4 * fill ** 2)
    l_half = inductance / (2 * (1 + COUPLING))

    # series resistance
    rho = _resistivity(rsh_tm2, temp)
    if rho <= 0:
        raise RangeError(f"inductor3: temp = {temp} C gives no positive TopMetal2 resistivity")
    skin_depth = math.sqrt(rho / (math.pi * F_SKIN * MU0))
    resistance = rho * length / (w * skin_depth * (1 - math.exp(-T_TM2 / skin_depth)))

    # oxide and substrate
    c_ox = EPS0 * EPS_OX * length * w / T_OX
    r_sub, c_si = _disk(length * w / 2, rho_sub)
    r_sub_centre, c_si_centre = _disk(length * w, rho_sub)

    return Inductor3(w, s, d, nr_r, rsh_tm2, rho_sub, temp, d_out, d_avg, fill, length, inductance, l_half,
                     COUPLING, skin_depth, resistance, c_ox, r_sub, c_si, r_sub_centre, c_si_centre)


# SPICE SUBCIRCUIT

TEMPLATE = """\
* Generated by `python -m valphi.inductor` (make model) from valphi/inductor.py. Do not edit.
* Lumped model of the SG13G2 inductor3 PCell, see doc/inductor_model.md.
* The corner must define .param rsh_tm2 (ohm/sq) and .param rho_sub (ohm cm).
.subckt inductor3 LA LC LB B w=5u s=2.1u d=60u nr_r=2

* GEOMETRY
.param d_out={d+2*nr_r*w+2*(nr_r-1)*s}
.param d_avg={(d_out+d)/2}
.param fill={(d_out-d)/(d_out+d)}
.param trace={nr_r*{{ octagon }}*d_avg}

* INDUCTANCE
.param l_diff={ {{- mu0 }}*nr_r*nr_r*d_avg*{{ c1 }}/2*(ln({{ c2 }}/fill)+{{ c3 }}*fill+{{ c4 }}*fill*fill)}
.param l_half={l_diff/(2*(1+{{ k }}))}

* OXIDE AND SUBSTRATE
.param c_ox={ {{- eps0 }}*{{ eps_ox }}*trace*w/{{ t_ox }}}
.param radius_half={sqrt(trace*w/2/{{ pi }})}
.param radius_centre={sqrt(trace*w/{{ pi }})}

* SERIES
R1 LA na r={ {{- r_half }}}
L1 na LC {l_half}
L2 LC nb {l_half}
K1 L1 L2 {{ k }}
R2 nb LB r={ {{- r_half }}}

* SHUNT
C1 LA sa {c_ox/4}
C2 LB sb {c_ox/4}
C3 LC sc {c_ox/2}
R3 sa B {rho_sub/100/(4*radius_half)}
C4 sa B {4*radius_half*{{ eps0 }}*{{ eps_si }}}
R4 sb B {rho_sub/100/(4*radius_half)}
C5 sb B {4*radius_half*{{ eps0 }}*{{ eps_si }}}
R5 sc B {rho_sub/100/(4*radius_centre)}
C6 sc B {4*radius_centre*{{ eps0 }}*{{ eps_si }}}
.ends inductor3
"""


def render():
    import jinja2

    def number(value):
        return repr(float(value))

    # temper is only seen in an element's own expression, so the resistivity is written out there
    rho = f"rsh_tm2*{number(T_TM2)}*(1+{number(TC_TM2)}*(temper-{number(T_NOM)}))"
    skin = f"sqrt({rho}/({number(math.pi)}*{number(F_SKIN)}*{number(MU0)}))"
    r_half = f"0.5*{rho}*trace/(w*{skin}*(1-exp(-{number(T_TM2)}/{skin})))"
    constants = dict(octagon=OCTAGON, mu0=MU0, c1=C1, c2=C2, c3=C3, c4=C4, k=COUPLING, eps0=EPS0,
                     eps_ox=EPS_OX, eps_si=EPS_SI, t_ox=T_OX, pi=math.pi)
    template = jinja2.Template(TEMPLATE, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return template.render(r_half=r_half, **{name: number(value) for name, value in constants.items()})


# CORNER TABLE

def _load(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error


def corner_table(tank_path=TANK, corners_path=CORNERS, frequency=F_SKIN):
    tank = _load(tank_path).get("inductor")
    if not tank:
        raise ConfigError(f"{tank_path}: no [inductor] table")
    rows = []
    for corner in _load(corners_path).get("corner", []):
        params = corner.get("params", {})
        model = inductor3(tank.get("w"), tank.get("s"), tank.get("d"), tank.get("nr_r"),
                          params.get("rsh_tm2"), params.get("rho_sub"), corner.get("temp"))
        rows.append((corner.get("name"), model))
    if not rows:
        raise ConfigError(f"{corners_path}: no corners")

    lines = ["| Corner | rsh_tm2 (ohm/sq) | rho_sub (ohm cm) | T (C) | L (nH) | R (ohm) | C_ox (fF) "
             "| R_sub (ohm) | C_si (fF) | L at f (nH) | R at f (ohm) | Q at f |",
             "| --- " * 12 + "|"]
    for name, model in rows:
        lines.append(f"| {name} | {model.rsh_tm2:g} | {model.rho_sub:g} | {model.temp:g} "
                     f"| {model.inductance * 1e9:.4f} | {model.resistance:.3f} | {model.c_ox * 1e15:.3f} "
                     f"| {model.r_sub:.1f} | {model.c_si * 1e15:.3f} "
                     f"| {model.differential_inductance(frequency) * 1e9:.4f} "
                     f"| {model.series_resistance(frequency):.3f} | {model.q(frequency):.2f} |")
    first = rows[0][1]
    lines.append(f"\nw = {first.w * 1e6:g} um, s = {first.s * 1e6:g} um, d = {first.d * 1e6:g} um, "
                 f"nr_r = {first.nr_r}, f = {frequency / 1e9:g} GHz; R_sub and C_si are each half's, "
                 f"the centre branch has R_sub/sqrt(2) and C_si*sqrt(2)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m valphi.inductor",
                                     description="Lumped model of the kit's inductor3 tank inductor.")
    parser.add_argument("--output", default=MODEL, help="subcircuit to write (default: %(default)s)")
    parser.add_argument("--table", action="store_true", help="print the tank's values at each corner instead")
    parser.add_argument("--tank", default=TANK, help="design file with the [inductor] table (default: %(default)s)")
    parser.add_argument("--corners", default=CORNERS, help="file with the corners (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.table:
            print(corner_table(arguments.tank, arguments.corners))
            return 0
        output = Path(arguments.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(render())
    except (ValphiError, OSError) as error:
        print(f"valphi: {error}", file=sys.stderr)
        return 2
    print(f"inductor: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
