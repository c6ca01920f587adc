import argparse
import sys
import time

from .errors import ValphiError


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
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except ValphiError as error:
        print(f"valphi: {error}", file=sys.stderr)
        return 2
    return 0
