import math
from pathlib import Path

import numpy

FREQUENCY = 19.2e9
AMPLITUDE = 0.4
EN_TIME = 0.1e-9
RISE = 0.3e-9
STEP = 1e-12
LEVEL = 0.9                  # common-mode level of every output

CELLS = """* a small ring for the tests
.subckt lcvco16 vdd vss ibias en vtune band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
XM1 ph0 ph8 tail vss sg13_lv_nmos w=1u l=0.13u
XM2 ph8 ph0 tail vss sg13_lv_nmos w=1u l=0.13u
XS1 tail en vss vss sg13_lv_nmos w=1u l=0.13u
XV1 vtune ph0 vtune vtune sg13_lv_pmos w=1u l=0.5u
XC1 ph0 vss cap_cmim w=1u l=1u
.ends
"""


def write_table(path, columns):
    """A file as the deck's wrdata writes it: one time column, a header of vector names, a space before each end of line."""
    names = list(columns)
    data = numpy.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .9e}" for value in row) for row in data]
    Path(path).write_text(" \n".join(lines) + " \n")


def envelope(time, rise=RISE):
    return numpy.where(time > EN_TIME, 1 - numpy.exp(-numpy.clip(time - EN_TIME, 0, None) / rise), 0.0)


def phases(time, lags, amplitudes=None, shape=None):
    """ph0 to ph15 at the common-mode level, each lagging ph0 by its lag in degrees."""
    amplitudes = [AMPLITUDE] * 16 if amplitudes is None else amplitudes
    shape = envelope(time) if shape is None else shape
    return {f"v(ph{k})": LEVEL + amplitudes[k] * shape * numpy.cos(2 * math.pi * FREQUENCY * time - math.radians(lags[k]))
            for k in range(16)}


def forward_lags():
    return [22.5 * k for k in range(16)]


def backward_lags():
    return [(-22.5 * k) % 360 for k in range(16)]


def upper_lags():
    """The 247.5 degree mode, whose outputs are still 22.5 degrees apart when sorted."""
    return [(247.5 * k) % 360 for k in range(16)]


def settings(time, code=1, vtune=0.6):
    columns = {"v(en)": numpy.where(time >= EN_TIME, 1.2, 0.0), "v(vtune)": numpy.full_like(time, vtune)}
    for bit in range(3):
        columns[f"v(band{bit})"] = numpy.full_like(time, 1.2 * (code >> bit & 1))
    return columns
