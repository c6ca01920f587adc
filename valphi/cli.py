import argparse
import sys
import time

from .errors import ConfigError, ValphiError


def tables(arguments):
    from . import tables

    grid = tables.Grid(arguments.config)
    table_set = tables.TableSet(grid, arguments.cache, arguments.runs)
    started = time.perf_counter()
    runs, jobs, spent = table_set.build(jobs=arguments.jobs)
    wall = time.perf_counter() - started
    total = sum(1 for _ in grid.runs())
    print(f"tables: {total} sweeps in {table_set.folder}, {runs} run now")
    if runs:
        share = spent / (wall * min(jobs, runs))
        print(f"tables: {wall:.1f} s on {jobs} workers, {spent:.1f} s inside ngspice, {share:.0%} of the workers' time")
    if arguments.plot:
        from . import plots

        for path in plots.draw(tables.Tables(arguments.config, arguments.cache), arguments.plots):
            print(f"tables: wrote {path}")


def ring(arguments):
    from . import ring as model

    ideal = [arguments.rdiff, arguments.q, arguments.f0]
    if arguments.design:
        if any(value is not None for value in ideal + [arguments.gmx]):
            raise ConfigError("give either --design or --rdiff, --q and --f0, not both")
        return ring_design(arguments)
    if any(value is None for value in ideal):
        raise ConfigError("give --rdiff, --q and --f0 for a ring of ideal transconductors, or --design")
    if arguments.stages is None:
        raise ConfigError("give --stages")
    figures = model.hand_figures(arguments.stages, arguments.rdiff, arguments.q, arguments.f0, arguments.gmx or 0.0)
    print(f"gmc_threshold_ms = {figures['gmc_threshold_ms']:.4f}")
    print(f"offset_pct = {figures['offset_pct']:.4f}")


def ring_design(arguments):
    from . import bias, slow, start
    from . import design as design_point
    from . import parasitics as parasitic_wiring
    from . import stage as stages_model
    from .tables import Tables

    design = design_point.load(arguments.design)
    wiring = parasitic_wiring.load(arguments.parasitics)
    corners = stages_model.corners(arguments.limits)
    names = arguments.corner or list(corners)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise ConfigError(f"no corner {', '.join(unknown)} in {arguments.limits}; it has {', '.join(corners)}")
    tables = Tables(arguments.tables, arguments.cache)
    count = arguments.stages or 8
    for name in names:
        corner = corners[name]
        band = arguments.band if arguments.band is not None else design["band"][name]
        vtune = arguments.vtune if arguments.vtune is not None else (corner.vtune_lo + corner.vtune_hi) / 2
        stage, cross, coupling, figures = stages_model.stage_model(design, tables, corner, band, vtune, wiring)
        temperature = corner.temp + 273.15
        kick = None
        if arguments.kick:
            kick = start.Kick.forward(count, figures["tank"]["f0_ghz"] * 1e9, arguments.kick)
        summary = start.corner_summary(stage, count, cross, coupling, temperature, kick)
        if summary["starts"]:
            varactor = slow.Varactor.from_tables(tables, corner, design, vtune)
            summary["slow"], _ = slow.slow_modes(slow.VaractorEnvelope(stage, count, cross, coupling, varactor))
        figures["line"] = bias.gate_line(tables, corner.process, corner.temp, design["tail_coupling"],
                                         design["switch_coupling"], design["reference"], design["coupling"],
                                         design["bias"]["ibias"], corner.vdd, count=count,
                                         others=[(design["tail_cross"], design["switch_cross"], design["cross"], count)],
                                         replica=design["switch_reference"], mirror=design["mirror"])
        print_corner(name, corner, band, vtune, stage, figures, summary)


def describe_slow(modes):
    """The slowest perturbation of the forward state with the varactors' large-signal capacitance."""
    from .slow import slowest

    mode = slowest(modes)
    beat = f"beat {abs(mode.offset) / 1e9:.3f} GHz, {mode.cycles} cycle{'s' if mode.cycles != 1 else ''} around the ring"
    if mode.decays:
        return f"decays in {mode.time_constant * 1e9:.3f} ns ({mode.rate * 1e-9:.3f} /ns), {beat}"
    return f"GROWS at {mode.rate * 1e-9:.3f} /ns, {beat}"


def print_corner(name, corner, band, vtune, stage, figures, summary):
    import math

    tank = figures["tank"]
    omega = 2 * math.pi * tank["f0_ghz"] * 1e9
    print(f"corner {name}: {corner.process}, {corner.temp:g} C, band {band}, vtune {vtune:g} V")
    print(f"  tank            {tank['f0_ghz']:.3f} GHz, R_diff {tank['rdiff_ohm']:.0f} ohm, Q {tank['q']:.2f}")
    print(f"  pairs           g_mx {stage.cross.gm * 1e3:.3f} mS, g_mc {stage.coupling.gm * 1e3:.3f} mS, "
          f"tails {figures['tail_cross'] * 1e3:.3g} and {figures['tail_coupling'] * 1e3:.3g} mA")
    print(f"  lag             {figures['r_gate']:.1f} ohm, {stage.lag(omega):.2f} deg at the tank resonance")
    print(f"  discrimination  {summary['discrimination']:.3f} against the {summary['nearest']:g} deg mode "
          f"(forward threshold {summary['threshold'] * 1e3:.3f} mS)")
    if not summary["starts"]:
        print("  forward mode    does not start")
    else:
        forward = summary["forward"]
        share = summary["share"]
        persisting = [f"{step:g}" for step, mode in summary["modes"].items() if mode["persists"] and step != forward.step]
        print(f"  forward mode    {forward.frequency / 1e9:.3f} GHz, swing {forward.swing:.3f} V, "
              f"tank angle {forward.tank_angle:.2f} deg, Q_eff {forward.q_eff:.2f}")
        print(f"  phase locking   {summary['lock'] * 1e9:.3f} ns")
        print(f"  slow mode       {describe_slow(summary['slow'])}")
        print(f"  wrong modes     persist: {', '.join(persisting) or 'none'}; share of noise starts from rest "
              f"{share['total']:.3g}")
        print(f"  start-up        {summary['rise'] * 1e9:.3f} ns from {summary['thermal'] * 1e6:.0f} uV a side to 90%")
        if "kick_share" in summary:
            print(f"  with the kick   share {summary['kick_share']['total']:.3g}, start-up {summary['kick_rise'] * 1e9:.3f} ns")
        print(f"  lag resistor    noise {summary['noise']['ratio']:.2f} times the tank's, "
              f"{summary['noise']['cost_db']:.2f} dB of phase noise")
    line = figures["line"]
    print(f"  tail gate line  steps {line['step_v'] * 1e3:.1f} mV at enable (tails {line['current_step_pct']:+.1f}%), "
          f"recovers in {line['tau_s'] * 1e9:.2f} ns, within 1% after {line['settling_s'] * 1e9:.1f} ns")
    print(f"  {'mode':>7s} {'threshold':>10s} {'growth':>8s} {'f':>8s} {'swing':>7s} {'angle':>7s} {'persists':>8s}")
    print(f"  {'deg':>7s} {'mS':>10s} {'1/ns':>8s} {'GHz':>8s} {'V':>7s} {'deg':>7s} {'':>8s}")
    for step, mode in summary["modes"].items():
        point = mode["point"]
        held = point is not None and point.exists
        print(f"  {step:7.1f} {mode['threshold'] * 1e3:10.3f} {mode['sigma'] * 1e-9:8.2f} "
              f"{(point.frequency / 1e9 if held else float('nan')):8.3f} {(point.swing if held else float('nan')):7.3f} "
              f"{(point.tank_angle if held else float('nan')):7.2f} {('yes' if mode['persists'] else 'no'):>8s}")


def size(arguments):
    import time

    from . import size as sizing
    from .tables import Tables

    from . import parasitics

    began = time.perf_counter()
    tables = Tables(arguments.tables, arguments.cache)
    point, rows, choice, target = sizing.size(arguments.limits, tables, parasitics.load(arguments.parasitics))
    failures = sizing.binding_failures(rows, choice, target)
    print(sizing.report(point, rows, choice, target, time.perf_counter() - began))
    if failures:
        raise sizing.SizingError(f"no design meets {'; '.join(failures)}, so {arguments.output} is left as it was")
    if arguments.check:
        found = sizing.differences(point, arguments.check)
        if found:
            raise sizing.SizingError(f"{arguments.check} is not what valphi size writes: {'; '.join(found[:4])}"
                                     + (f"; and {len(found) - 4} more" if len(found) > 4 else ""))
        print(f"size: {arguments.check} is what valphi size writes")
        return
    sizing.write(point, arguments.output)
    print(f"size: wrote {arguments.output}")


def parasitics(arguments):
    from . import design as design_point
    from . import parasitics as wiring

    bits = design_point.load(arguments.design)["bank"]["bits"]
    values = wiring.read(arguments.netlist, bits)
    wiring.write(values, arguments.netlist, arguments.output)
    print(f"parasitics: tank nodes {values['tank_wiring'] * 1e15:.1f} fF a side, bank plates "
          f"{values['plate_fixed'] * 1e15:.1f} fF and {values['plate_per_unit'] * 1e15:.1f} fF a unit; wrote {arguments.output}")


def predict(arguments):
    from . import predict as model

    figures = model.predict(arguments.corner, arguments.band, arguments.vtune, arguments.design, arguments.limits,
                            arguments.tables, arguments.cache, arguments.parasitics)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def model_inputs(command, limits):
    """The limits file, the table grid and the table folder that valphi's models read."""
    command.add_argument("--limits", default="signoff/lcvco16.limits.toml", help=f"{limits} (default: %(default)s)")
    command.add_argument("--tables", default="design/tables.toml", help="table grid (default: %(default)s)")
    command.add_argument("--cache", default="build/tables", help="table folder (default: %(default)s)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="valphi", description="Sizing of LO-path blocks on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("tables", help="sweep gm/ID, fT and intrinsic-gain tables of the kit's devices")
    sweep.add_argument("--config", default="design/tables.toml", help="sweep grid (default: %(default)s)")
    sweep.add_argument("--cache", default="build/tables", help="table folder (default: %(default)s)")
    sweep.add_argument("--runs", default="build/sweeps", help="folder of the ngspice runs (default: %(default)s)")
    sweep.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one a core)")
    sweep.add_argument("--plot", action="store_true", help="also draw the charts")
    sweep.add_argument("--plots", default="build/plots", help="chart folder (default: %(default)s)")
    sweep.set_defaults(action=tables)

    model = commands.add_parser("ring", help="ring condition, modes, start and phase locking of an N-stage LC ring")
    model.add_argument("--stages", type=int, help="stages in the ring (8 with --design)")
    model.add_argument("--rdiff", type=float, help="differential parallel resistance of the tank, ohm")
    model.add_argument("--q", type=float, help="the tank's Q")
    model.add_argument("--f0", type=float, help="the tank's resonance, Hz")
    model.add_argument("--gmx", type=float, help="cross pair g_m per device, S (default 0)")
    model.add_argument("--design", help="design point of the real stage, such as design/lcvco16.toml")
    model_inputs(model, "corners")
    model.add_argument("--corner", action="append", help="a corner of the limits file; every one when left out")
    model.add_argument("--band", type=int, help="band code (default: the design point's for the corner)")
    model.add_argument("--vtune", type=float, help="tuning voltage (default: the middle of the corner's span)")
    model.add_argument("--kick", type=float, help="per-side step of the two-site start kick, V")
    model.add_argument("--parasitics", default="design/parasitics.toml", help="the stage's wiring (default: %(default)s)")
    model.set_defaults(action=ring)

    sizing = commands.add_parser("size", help="size lcvco16 from the specification and write its design point")
    model_inputs(sizing, "specification")
    sizing.add_argument("--output", default="design/lcvco16.toml", help="design point to write (default: %(default)s)")
    sizing.add_argument("--parasitics", default="design/parasitics.toml", help="the stage's wiring (default: %(default)s)")
    sizing.add_argument("--check", help="compare with this design point instead of writing one, and fail where it differs")
    sizing.set_defaults(action=size)

    guess = commands.add_parser("predict", help="frequency, core current and smallest swing of the ring at one point")
    guess.add_argument("--corner", required=True, help="a corner of the limits file")
    guess.add_argument("--band", type=int, required=True, help="band code")
    guess.add_argument("--vtune", type=float, required=True, help="tuning voltage, V")
    guess.add_argument("--design", default="design/lcvco16.toml", help="design point (default: %(default)s)")
    model_inputs(guess, "corners")
    guess.add_argument("--parasitics", help="the stage's wiring, for a ring built from extracted stages (default: none)")
    guess.set_defaults(action=predict)

    wiring = commands.add_parser("parasitics", help="the stage's wiring from our extracted netlist, for valphi size")
    wiring.add_argument("netlist", nargs="?", default="build/extracted/lcvco16_stage.spice")
    wiring.add_argument("--design", default="design/lcvco16.toml", help="design point the netlist was drawn from")
    wiring.add_argument("--output", default="design/parasitics.toml")
    wiring.set_defaults(action=parasitics)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except ValphiError as error:
        print(f"valphi: {error}", file=sys.stderr)
        return 2
    return 0
