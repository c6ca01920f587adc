"""valphi predict: frequency, core current and swing of lcvco16 at a corner, band code and tuning voltage."""

import copy

from . import bias, ring
from . import design as design_point
from . import parasitics as wiring
from .errors import ConfigError, RangeError
from .stage import corners as read_corners, stage_model
from .tables import Tables
from .tank import rhigh

STAGES = 8


def tails(design, tables, corner):
    """The tails' and the line's currents at the corner, from the ring's mirror and reference."""
    line = bias.gate_line(tables, corner.process, corner.temp, design["tail_coupling"], design["switch_coupling"],
                          design["reference"], design["coupling"], design["bias"]["ibias"], corner.vdd,
                          count=STAGES, others=[(design["tail_cross"], design["switch_cross"], design["cross"], STAGES)],
                          replica=design["switch_reference"], mirror=design["mirror"])
    coupling, cross = line["tails_a"]
    return cross, coupling, line["line_a"]


def mirrored(point, tables, corner):
    """A copy of the design point with the tails that the ring's mirror gives at the corner, and the line's current."""
    sized = copy.deepcopy(point)
    sized["bias"]["tail_cross"], sized["bias"]["tail_coupling"], line = tails(point, tables, corner)
    return sized, line


def predict(corner, band, vtune, design="design/lcvco16.toml", limits="signoff/lcvco16.limits.toml",
            tables_config="design/tables.toml", cache="build/tables", parasitics=None, tables=None):
    """f_ghz, idd_ma and swing_min_vpk of the ring; parasitics is a file of valphi parasitics, or None for the schematic."""
    point = design_point.checked(design) if isinstance(design, dict) else design_point.load(design)
    corners = read_corners(limits)
    if corner not in corners:
        raise ConfigError(f"no corner {corner} in {limits}; it has {', '.join(corners)}")
    if not 0 <= band < 2 ** point["bank"]["bits"]:
        raise RangeError(f"band code {band} lies outside 0 to {2 ** point['bank']['bits'] - 1}")
    here = corners[corner]
    if not here.vtune_lo - 1e-9 <= vtune <= here.vtune_hi + 1e-9:
        raise RangeError(f"vtune {vtune:g} V lies outside the corner's {here.vtune_lo:g} V to {here.vtune_hi:g} V")
    tables = tables or Tables(tables_config, cache)
    drawn = wiring.load(parasitics) if parasitics else None

    sized, line = mirrored(point, tables, here)
    stage, cross, coupling, _ = stage_model(sized, tables, here, band, vtune, drawn)
    forward = ring.balance(stage, STAGES, cross, coupling, ring.forward_step(STAGES))
    if not forward.exists:
        raise RangeError(f"the forward mode does not start at {corner}, band {band}, vtune {vtune:g} V")

    plate = point["plate"]
    res = here.res if here.res in ("typ", "bcs", "wcs") else "typ"
    divider = here.vdd / (rhigh(plate["w"], plate["top_l"], res) + rhigh(plate["w"], plate["bottom_l"], res))
    bias_point = point["bias"]
    current = (STAGES * (sized["bias"]["tail_cross"] + sized["bias"]["tail_coupling"]) + bias_point["ibias"]
               + 2 * line + divider)
    return {"f_ghz": forward.frequency / 1e9, "idd_ma": current * 1e3, "swing_min_vpk": forward.swing}
