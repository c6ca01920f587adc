"""The design point of lcvco16: its keys, and their check on every read."""

import math
import numbers
import sys
import tomllib

from .errors import ConfigError
from .inductor import minimum_diameter

GRID = 10e-9            # the kit's PCells need finger widths on 10 nm below 0.3 um, and we keep every size on it
CMIM_LEAST = 1.14e-6
RHIGH_WIDTH, RHIGH_LENGTH = 0.5e-6, 0.96e-6
RPPD_WIDTH = 0.5e-6
LENGTH = (0.13e-6, 10e-6)
WIDTH = (0.15e-6, 2e-3)


# KEYS
# Each leaf is (kind, least, most); a float may be given as an integer in the file.

def device(length=LENGTH):
    return {"w": (float, *WIDTH), "l": (float, *length), "ng": (int, 1, 400)}


def pair():
    return {**device(), "m": (int, 1, 16)}


# The stage's schematic holds three bank bits, so the schema takes no other count.
SCHEMA = {
    "origin": (str, None, None),
    "bias": {"ibias": (float, 1e-6, 1e-3), "tail_cross": (float, 1e-6, 10e-3), "tail_coupling": (float, 1e-6, 10e-3),
             "line_current": (float, 1e-6, 10e-3)},
    "cross": pair(),
    "coupling": pair(),
    "lag": {"w": (float, RPPD_WIDTH, 20e-6), "l": (float, 0.5e-6, 100e-6)},
    "tail_cross": device(),
    "tail_coupling": device(),
    "switch_cross": device(),
    "switch_coupling": device(),
    "reference": device(),
    "switch_reference": device(),
    "mirror": {"w": (float, *WIDTH), "l": (float, *LENGTH), "ng": (int, 1, 400), "pw": (float, *WIDTH),
               "pl": (float, *LENGTH), "png": (int, 1, 400), "ratio": (int, 1, 100)},
    "inductor": {"w": (float, 2e-6, 30e-6), "s": (float, 2.1e-6, 20e-6), "d": (float, 15e-6, 400e-6), "nr_r": (int, 1, 4)},
    "bank": {"bits": (int, 3, 3), "cap_w": (float, CMIM_LEAST, 100e-6), "cap_l": (float, CMIM_LEAST, 100e-6),
             "switch_w": (float, *WIDTH), "switch_l": (float, *LENGTH), "switch_ng": (int, 1, 400),
             "resistor_w": (float, RHIGH_WIDTH, 10e-6), "resistor_l": (float, RHIGH_LENGTH, 200e-6),
             "plate_v": (float, 0.3, 1.2)},
    "varactor": device(),
    "kick": {"cap_w": (float, CMIM_LEAST, 20e-6), "cap_l": (float, CMIM_LEAST, 20e-6), "delay": (float, 1e-12, 100e-12),
             "delay_w": (float, CMIM_LEAST, 20e-6), "delay_l": (float, CMIM_LEAST, 20e-6), "chain1": (int, 1, 32),
             "chain2": (int, 1, 32), "chain3": (int, 1, 32)},
    "band": {"tt": (int, 0, 63), "ss": (int, 0, 63), "ff": (int, 0, 63)},
    "stress": {"band": (int, 0, 63), "vtune": (float, 0.0, 1.2)},
    "symmetry": {"threshold": (float, 1e-18, 10e-15)},
    "logic": {"n_w": (float, *WIDTH), "p_w": (float, *WIDTH), "l": (float, *LENGTH)},
    "source": {"cap_w": (float, CMIM_LEAST, 40e-6), "cap_l": (float, CMIM_LEAST, 40e-6)},
    "plate": {"w": (float, RHIGH_WIDTH, 10e-6), "top_l": (float, RHIGH_LENGTH, 500e-6),
              "bottom_l": (float, RHIGH_LENGTH, 500e-6)},
}


def value_error(path, key, value, kind, least, most):
    if kind is str:
        if not isinstance(value, str) or not value:
            return f"{path}: {key} must be a non-empty string, not {value!r}"
        return None
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        return f"{path}: {key} must be a number, not {value!r}"
    if kind is int and value != int(value):
        return f"{path}: {key} must be a whole number, not {value!r}"
    if least is not None and value < least:
        return f"{path}: {key} = {value!r} lies below {least:g}"
    if most is not None and value > most:
        return f"{path}: {key} = {value!r} lies above {most:g}"
    return None


def checked(design, path="design point"):
    """The design point with every key present, of its kind and in its range; raises ConfigError in one line."""
    if not isinstance(design, dict):
        raise ConfigError(f"{path} is not a table of sections")
    unknown = sorted(set(design) - set(SCHEMA))
    if unknown:
        raise ConfigError(f"{path}: unknown section or key {', '.join(unknown)}")
    result = {}
    for section, keys in SCHEMA.items():
        if section not in design:
            raise ConfigError(f"{path}: no {section}")
        if isinstance(keys, tuple):
            message = value_error(path, section, design[section], *keys)
            if message:
                raise ConfigError(message)
            result[section] = design[section]
            continue
        table = design[section]
        if not isinstance(table, dict):
            raise ConfigError(f"{path}: {section} must be a table, not {table!r}")
        extra = sorted(set(table) - set(keys))
        if extra:
            raise ConfigError(f"{path}: unknown key {section}.{', '.join(extra)}")
        result[section] = {}
        for key, rule in keys.items():
            if key not in table:
                raise ConfigError(f"{path}: no {section}.{key}")
            message = value_error(path, f"{section}.{key}", table[key], *rule)
            if message:
                raise ConfigError(message)
            kind = rule[0]
            result[section][key] = kind(table[key]) if kind in (int, float) else table[key]
    related(result, path)
    return result


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def related(design, path):
    """Rules between keys: finger widths on the grid, the coil at or above the PCell's least diameter, codes in range."""
    for section, keys in SCHEMA.items():
        if isinstance(keys, dict) and {"w", "ng"} <= set(keys):
            finger = design[section]["w"] / design[section]["ng"]
            if finger < WIDTH[0] - 1e-15 or not on_grid(finger):
                raise ConfigError(f"{path}: {section} has fingers of {finger * 1e6:.4g} um, which must be 0.15 um or more "
                                  "and on a 10 nm grid")
    bank = design["bank"]
    finger = bank["switch_w"] / bank["switch_ng"]
    if finger < WIDTH[0] - 1e-15 or not on_grid(finger):
        raise ConfigError(f"{path}: bank switch fingers of {finger * 1e6:.4g} um must be 0.15 um or more and on a 10 nm grid")
    coil = design["inductor"]
    least = minimum_diameter(coil["w"], coil["s"], coil["nr_r"])
    if coil["d"] * 1e6 < least - 1e-6:
        raise ConfigError(f"{path}: inductor.d = {coil['d'] * 1e6:.4g} um lies below the PCell's least "
                          f"{least:.6g} um for its w, s and nr_r")
    codes = 2 ** bank["bits"]
    for section, entries in (("band", design["band"]), ("stress", {"band": design["stress"]["band"]})):
        for name, code in entries.items():
            if code >= codes:
                raise ConfigError(f"{path}: {section}.{name} = {code} needs more than {bank['bits']} bank bits")


def load(path):
    try:
        with open(path, "rb") as file:
            return checked(tomllib.load(file), str(path))
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} is not valid TOML: {error}") from None


def main(argv=None):
    """Checks a design point and exits 2 with one line when it fails, for the Makefile's views."""
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python -m valphi.design DESIGN", file=sys.stderr)
        return 2
    try:
        load(arguments[0])
    except ConfigError as error:
        print(f"valphi: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
