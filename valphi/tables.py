"""gm/ID, fT and intrinsic-gain tables of the kit's MOS devices, swept in ngspice and looked up by interpolation."""

import concurrent.futures
import hashlib
import json
import math
import os
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy
import pandas
from scipy.interpolate import PchipInterpolator
from spicelib import RawRead
from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .errors import CacheError, ConfigError, RangeError, SimulationError
from .kit import Kit

KEYS = {"kit": str, "devices": list, "corners": list, "temperatures": list, "lengths": list,
        "finger_widths": list, "fingers": int, "vgs": list, "vds": list, "vsb": list, "cv_devices": list, "vgb": list}
COLUMNS = ["vgs", "vds", "vsb", "id", "id_w", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "vth", "gm_id", "ft", "gm_gds"]
CV_COLUMNS = ["vgb", "cgg"]
EXTENSIVE = {"id", "gm", "gds", "gmb", "cgg", "cgd", "cdd"}  # scale with width
FLOOR_ID_W = 1e-2  # A/m; below 10 nA/um gm/ID is no longer worth looking up
OP = ["ids", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth"]

# The sweep runs the device from a grounded source: an NMOS with its bulk at -vsb, a PMOS with
# gate and drain taken negative. The table holds magnitudes, so both read alike.
DECK = jinja2.Template("""\
valphi table {{ device }} {{ corner }} {{ temp }} C L={{ length }} W={{ width }} ng={{ fingers }}
.lib {{ library }} {{ section }}
.temp {{ temp }}
Vg g 0 0
Vd d 0 0
Vb b 0 {{ bulk }}
Xm d g 0 b {{ device }} w={{ width }} l={{ length }} ng={{ fingers }}
.save {% for name in op %}@n.xm.{{ instance }}[{{ name }}] {% endfor %}
.dc Vg {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }} Vd {{ vds_start }} {{ vds_stop }} {{ vds_step }}
.end
""")

# A varactor: source, drain and bulk together, the gate swept against them.
DECK_CV = jinja2.Template("""\
valphi capacitance table {{ device }} {{ corner }} {{ temp }} C L={{ length }} W={{ width }} ng={{ fingers }}
.lib {{ library }} {{ section }}
.temp {{ temp }}
Vg g 0 0
Xm 0 g 0 0 {{ device }} w={{ width }} l={{ length }} ng={{ fingers }}
.save {% for name in op %}@n.xm.{{ instance }}[{{ name }}] {% endfor %}
.dc Vg {{ start }} {{ stop }} {{ step }}
.end
""")
CV_OP = ["cgg", "cgsol", "cgdol"]


class Ngspice(NGspiceSimulator):
    """ngspice in its own behaviour, which is the one the kit's model libraries are written for."""

    # spicelib prefers /usr/local/bin/ngspice to the one on PATH; the tables use the one on PATH, like the tests.
    spice_exe = ["ngspice"]
    process_name = "ngspice"
    _compatibility_mode = None


def nanometres(value):
    return round(value * 1e9)


def points(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return numpy.round(start + step * numpy.arange(count), 9)


# GRID

@dataclass(frozen=True)
class Run:
    device: str
    corner: str
    temp: float
    length: float
    vsb: float
    finger: float
    kind: str = "iv"

    @property
    def name(self):
        place = f"{self.corner}_{self.temp:g}C_L{nanometres(self.length)}nm_finger{nanometres(self.finger)}nm"
        if self.kind == "cv":
            return f"{self.device}/cv_{place}"
        return f"{self.device}/{place}_vsb{round(self.vsb * 1000)}mV"


# Grid values that give the same file name are duplicates, because their sweeps would share one folder.
NAMED = {"devices": str, "corners": str, "cv_devices": str, "temperatures": lambda value: f"{value:g}",
         "lengths": nanometres, "finger_widths": nanometres, "vsb": lambda value: round(value * 1000)}


class Grid:
    """The sweep grid of one table set, read from a TOML file."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with open(self.path, "rb") as file:
                config = tomllib.load(file)
        except FileNotFoundError:
            raise ConfigError(f"no table configuration {self.path}") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise ConfigError(f"{self.path} is not valid TOML: {error}") from None
        self.config = self._checked(config)
        self.devices, self.corners = config["devices"], config["corners"]
        self.temperatures, self.lengths = config["temperatures"], config["lengths"]
        self.finger_widths = [float(value) for value in config["finger_widths"]]
        self.fingers, self.vsb = config["fingers"], config["vsb"]
        self.cv_devices = config["cv_devices"]
        self.kit = Kit(config["kit"])
        for device in self.devices + self.cv_devices:
            self.kit.device(device)
        for corner in self.corners:
            self.kit.section(corner)
        self.vgs = points(*config["vgs"])
        self.vds = points(*config["vds"])
        self.vgb = points(*config["vgb"])
        canonical = json.dumps(self.config, sort_keys=True)
        self.key = hashlib.sha1(canonical.encode()).hexdigest()[:10]

    def _checked(self, config):
        unknown = sorted(set(config) - set(KEYS))
        missing = sorted(set(KEYS) - set(config))
        if unknown or missing:
            raise ConfigError(f"{self.path}: " + "; ".join(
                part for part in (unknown and f"unknown keys {', '.join(unknown)}", missing and f"missing keys {', '.join(missing)}") if part))
        for key, kind in KEYS.items():
            value = config[key]
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = config[key] = float(value)
            if isinstance(value, bool) or not isinstance(value, kind) or (kind is list and not value):
                raise ConfigError(f"{self.path}: {key} must be a non-empty {kind.__name__}")
        for key in ("temperatures", "lengths", "finger_widths", "vgs", "vds", "vsb", "vgb"):
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in config[key]):
                raise ConfigError(f"{self.path}: {key} must hold numbers only")
        for key in ("vgs", "vds"):
            values = config[key]
            if len(values) != 3 or not (0 <= values[0] < values[1] and values[2] > 0):
                raise ConfigError(f"{self.path}: {key} must be [start, stop, step] with 0 <= start < stop and step > 0")
        values = config["vgb"]
        if len(values) != 3 or not (values[0] < values[1] and values[2] > 0):
            raise ConfigError(f"{self.path}: vgb must be [start, stop, step] with start < stop and step > 0")
        if sorted(config["lengths"]) != config["lengths"] or config["lengths"][0] <= 0:
            raise ConfigError(f"{self.path}: lengths must be positive and ascending")
        if any(value <= 0 for value in config["finger_widths"]) or config["fingers"] < 1 or any(value < 0 for value in config["vsb"]):
            raise ConfigError(f"{self.path}: finger_widths and fingers must be positive and vsb not negative")
        for key, name in NAMED.items():
            seen = set()
            for value in config[key]:
                if name(value) in seen:
                    raise ConfigError(f"{self.path}: {key} holds {value if isinstance(value, str) else f'{value:g}'} twice")
                seen.add(name(value))
        return config

    def width(self, finger):
        return finger * self.fingers

    def runs(self):
        for device in self.devices:
            body = self.vsb if self.kit.device(device)["polarity"] > 0 else [0.0]
            for corner in self.corners:
                for temp in self.temperatures:
                    for length in self.lengths:
                        for finger in self.finger_widths:
                            for vsb in body:
                                yield Run(device, corner, float(temp), float(length), float(vsb), finger)

        # The capacitance sweeps run at the first finger width only.
        for device in self.cv_devices:
            for corner in self.corners:
                for temp in self.temperatures:
                    for length in self.lengths:
                        yield Run(device, corner, float(temp), float(length), 0.0, self.finger_widths[0], "cv")

    def deck(self, run):
        device = self.kit.device(run.device)
        if run.kind == "cv":
            start, stop, step = self.config["vgb"]
            return DECK_CV.render(device=run.device, corner=run.corner, temp=f"{run.temp:g}", length=f"{run.length:.4g}",
                                  library=self.kit.library, section=self.kit.section(run.corner), width=f"{self.width(run.finger):.4g}",
                                  fingers=self.fingers, instance=device["instance"], op=CV_OP, start=start, stop=stop, step=step)
        sign = device["polarity"]
        vgs, vds = self.config["vgs"], self.config["vds"]
        return DECK.render(device=run.device, corner=run.corner, temp=f"{run.temp:g}", length=f"{run.length:.4g}",
                           library=self.kit.library, section=self.kit.section(run.corner), width=f"{self.width(run.finger):.4g}", fingers=self.fingers,
                           bulk=f"{-sign * run.vsb:g}", instance=device["instance"], op=OP,
                           vgs_start=sign * vgs[0], vgs_stop=sign * vgs[1], vgs_step=sign * vgs[2],
                           vds_start=sign * vds[0], vds_stop=sign * vds[1], vds_step=sign * vds[2])


# SWEEP

def simulate(grid, run, folder):
    """Runs one sweep in its own folder and returns its table; raises SimulationError when ngspice fails."""
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        grid.kit.write_spiceinit(folder)
        deck = folder / "sweep.sp"
        deck.write_text(grid.deck(run))
        started = time.perf_counter()
        code = Ngspice.run(deck.name, cwd=folder, exe_log=True)
        elapsed = time.perf_counter() - started
    except (OSError, SpiceSimulatorError) as error:
        raise SimulationError(f"ngspice could not run {run.name} in {folder}: {error}") from None
    raw = folder / "sweep.raw"
    if code != 0 or not raw.is_file():
        log = (folder / "sweep.log").read_text(errors="replace").strip().splitlines() if (folder / "sweep.log").exists() else []
        raise SimulationError(f"ngspice failed on {run.name} (exit {code}) in {folder}: " + " | ".join(log[-3:]))
    table = read_raw(grid, run, raw)
    raw.unlink()
    return table, elapsed


def read_raw(grid, run, path):
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as error:
        raise SimulationError(f"unreadable ngspice output for {run.name}: {error}") from None
    names = {name.lower(): name for name in raw.get_trace_names()}
    values = {}
    for quantity in CV_OP if run.kind == "cv" else OP:
        found = [name for lower, name in names.items() if lower.rstrip(")").endswith(f"[{quantity}]")]
        if len(found) != 1:
            raise SimulationError(f"ngspice output for {run.name} has no single trace for {quantity}")
        values[quantity] = numpy.asarray(raw.get_trace(found[0]).get_wave(), dtype=float)
    return tabulate(grid, run, values)


def tabulate(grid, run, values):
    """The table of one sweep from the operating-point values that ngspice saved at its points."""
    count = len(grid.vgb) if run.kind == "cv" else len(grid.vgs) * len(grid.vds)
    if any(len(wave) != count for wave in values.values()):
        raise SimulationError(f"ngspice output for {run.name} has {len(values['cgg'])} points, the grid {count}")
    if run.kind == "cv":
        table = pandas.DataFrame({"vgb": grid.vgb, "cgg": numpy.abs(values["cgg"]) + values["cgsol"] + values["cgdol"]})
    else:
        # The dc sweep steps vgs inside vds.
        table = pandas.DataFrame({"vgs": numpy.tile(grid.vgs, len(grid.vds)), "vds": numpy.repeat(grid.vds, len(grid.vgs))})
        table["vsb"] = run.vsb
        table["id"] = numpy.abs(values["ids"])
        table["id_w"] = table["id"] / grid.width(run.finger)
        table["gm"] = numpy.abs(values["gm"])
        table["gds"] = numpy.abs(values["gds"])
        table["gmb"] = numpy.abs(values["gmb"])

        # Overlap and junction capacitances are kept apart from the intrinsic ones in PSP.
        table["cgg"] = numpy.abs(values["cgg"]) + values["cgsol"] + values["cgdol"]
        table["cgd"] = numpy.abs(values["cgd"]) + values["cgdol"]
        table["cdd"] = numpy.abs(values["cdd"]) + values["cgdol"] + values["cjd"]
        table["vth"] = numpy.abs(values["vth"])

        # gm/ID is stored as 0 where ID is exactly 0, so that every column is finite. Such points lie
        # below FLOOR_ID_W, where the lookups by gm/ID and ID/W never go. A zero gds or cgg is a failure.
        with numpy.errstate(divide="ignore", invalid="ignore"):
            table["gm_id"] = numpy.where(table["id"] > 0, table["gm"] / table["id"], 0.0)
            table["ft"] = table["gm"] / (2 * math.pi * table["cgg"])
            table["gm_gds"] = table["gm"] / table["gds"]
        table = table[COLUMNS]
    bad = unfinite(table)
    if bad:
        raise SimulationError(f"ngspice output for {run.name} holds values that are not finite in {', '.join(bad)}")
    return table


def unfinite(table):
    """The columns that hold a value that is not a finite number."""
    return [name for name in table.columns if not numpy.isfinite(table[name].to_numpy(dtype=float)).all()]


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.partial")
    partial.write_text(text)
    os.replace(partial, path)


def writable(folder, error):
    """Makes a folder and writes a file in it, so that a folder that can't be written fails before the first sweep."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / f".probe.{os.getpid()}"
        probe.write_text("")
        probe.unlink()
    except OSError as failure:
        raise error(f"cannot write in {folder}: {failure.strerror or failure}") from None


class TableSet:
    """The cached tables of one grid, under cache/<grid key>/; each sweep runs in its own folder under runs/<grid key>/."""

    def __init__(self, grid, cache="build/tables", runs="build/sweeps"):
        self.grid = grid
        self.folder = Path(cache) / grid.key
        self.runs = Path(runs) / grid.key

    def path(self, run):
        return self.folder / f"{run.name}.csv"

    def header(self, run):
        return (f"# generated by valphi tables from {self.grid.path.as_posix()} (grid {self.grid.key}); "
                f"{run.device} {run.corner} {run.temp:g} C L={run.length:.4g} W={self.grid.width(run.finger):.4g} "
                f"ng={self.grid.fingers} finger={run.finger:.4g} vsb={run.vsb:g}\n")

    def build(self, jobs=None, progress=True):
        """Sweeps every run that has no valid table yet. Returns the number of sweeps run, the workers and the seconds spent in ngspice."""
        if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
            raise ConfigError(f"jobs must be a whole number from 1, not {jobs}")
        missing = []
        for run in self.grid.runs():
            try:
                self.read(run)
            except CacheError:
                missing.append(run)
        total = sum(1 for _ in self.grid.runs())
        done, spent, failures = total - len(missing), 0.0, []
        jobs = jobs or len(os.sched_getaffinity(0))

        # Tools and folders
        if missing:
            if shutil.which(Ngspice.spice_exe[0]) is None:
                raise SimulationError(f"{Ngspice.spice_exe[0]} is not on PATH")
            writable(self.folder, CacheError)
            writable(self.runs, SimulationError)

        started = time.perf_counter()
        os.environ["PDK"] = self.grid.kit.name
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(simulate, self.grid, run, self.runs / run.name): run for run in missing}
            for future in concurrent.futures.as_completed(futures):
                run = futures[future]
                try:
                    table, elapsed = future.result()
                except SimulationError as error:
                    failures.append(str(error))
                    continue
                try:
                    write_atomic(self.path(run), self.header(run) + table.to_csv(index=False, float_format="%.7g"))
                except OSError as error:
                    for pending in futures:
                        pending.cancel()
                    raise CacheError(f"cannot write {self.path(run)}: {error.strerror or error}") from None
                done += 1
                spent += elapsed
                if progress:
                    report(done, total, time.perf_counter() - started)
        if progress and missing and sys.stderr.isatty():
            print(file=sys.stderr)
        if failures:
            raise SimulationError(f"{len(failures)} of {len(missing)} sweeps failed; the first: {failures[0]}")
        return len(missing), jobs, spent

    def read(self, run):
        path = self.path(run)
        if not path.is_file():
            raise CacheError(f"no table for {run.name} in {self.folder} (run valphi tables)")
        try:
            table = pandas.read_csv(path, comment="#")
        except Exception as error:
            raise CacheError(f"garbled table {path}: {str(error).strip().splitlines()[0]}") from None
        if run.kind == "cv":
            columns, count = CV_COLUMNS, len(self.grid.vgb)
            bias = {"vgb": self.grid.vgb}
        else:
            columns, count = COLUMNS, len(self.grid.vgs) * len(self.grid.vds)
            bias = {"vgs": numpy.tile(self.grid.vgs, len(self.grid.vds)), "vds": numpy.repeat(self.grid.vds, len(self.grid.vgs)),
                    "vsb": numpy.full(count, run.vsb)}
        if list(table.columns) != columns:
            raise CacheError(f"garbled table {path}: its columns are not {', '.join(columns)}")
        if len(table) != count:
            raise CacheError(f"garbled table {path}: {len(table)} rows where the grid has {count}")
        table = table.apply(pandas.to_numeric, errors="coerce")
        bad = unfinite(table)
        if bad:
            raise CacheError(f"garbled table {path}: values that are not finite numbers in {', '.join(bad)}")
        if not all(numpy.allclose(table[name], values) for name, values in bias.items()):
            raise CacheError(f"garbled table {path}: its bias points are not the grid's")
        return table


def report(done, total, seconds):
    line = f"tables: {done}/{total} sweeps, {seconds:.0f} s"
    if sys.stderr.isatty():
        print("\r" + line, end="", file=sys.stderr, flush=True)
    elif done == total or done % max(1, total // 10) == 0:
        print(line, file=sys.stderr, flush=True)


# LOOKUP

class Sheet:
    """One device at one corner, temperature, length and vsb: every quantity on the (vds, vgs) grid."""

    def __init__(self, table, vgs, vds, label):
        self.vgs, self.vds, self.label = vgs, vds, label
        self.data = {name: table[name].to_numpy(dtype=float).reshape(len(vds), len(vgs)) for name in COLUMNS[3:]}
        self.interpolators = {}

    def interpolator(self, key, x, y):
        """A monotone cubic through one line of the sheet, built once; key names the line and its axes."""
        if key not in self.interpolators:
            self.interpolators[key] = PchipInterpolator(x, y)
        return self.interpolators[key]

    def _falling(self, row, kept):
        """Grid indices from the peak of gm/ID up in VGS, as far as gm/ID keeps falling."""
        ratio = self.data["gm_id"][row]
        peak = kept[numpy.argmax(ratio[kept])]
        branch = numpy.arange(peak, len(self.vgs))
        rising = numpy.nonzero(numpy.diff(ratio[branch]) >= 0)[0]
        return branch[:rising[0] + 1] if len(rising) else branch

    def gm_id_range(self, vds):
        """The lowest and highest gm/ID that a lookup on the grid line at vds accepts."""
        row = int(numpy.argmin(numpy.abs(self.vds - vds)))
        if not math.isclose(self.vds[row], vds, abs_tol=1e-9):
            raise RangeError(f"VDS {vds:g} V is no grid line of {self.label}")
        branch = self._falling(row, numpy.nonzero(self.data["id_w"][row] >= FLOOR_ID_W)[0])
        return float(self.data["gm_id"][row][branch[-1]]), float(self.data["gm_id"][row][branch[0]])

    def _line(self, quantity, row, gm_id=None, id_w=None, vgs=None):
        """quantity on one vds line at the bias that one of gm_id, id_w or vgs gives."""
        current = self.data["id_w"][row]
        if vgs is not None:
            if not self.vgs[0] <= vgs <= self.vgs[-1]:
                raise RangeError(f"VGS {vgs:g} V lies outside {self.vgs[0]:g} to {self.vgs[-1]:g} V for {self.label}")
            bias = vgs
        else:
            kept = numpy.nonzero(current >= FLOOR_ID_W)[0]
            if len(kept) < 3:
                raise RangeError(f"{self.label} carries no current worth a lookup at VDS {self.vds[row]:g} V")
            if gm_id is not None:
                ratio = self.data["gm_id"][row]
                branch = self._falling(row, kept)
                low, high = ratio[branch[-1]], ratio[branch[0]]
                if not low <= gm_id <= high:
                    raise RangeError(f"gm/ID {gm_id:g} S/A lies outside {low:.5g} to {high:.5g} S/A for {self.label} at VDS {self.vds[row]:g} V")
                bias = self.interpolator(("vgs from gm_id", row), ratio[branch][::-1], self.vgs[branch][::-1])(gm_id)
            else:
                low, high = current[kept[0]], current[-1]
                if not low <= id_w <= high:
                    raise RangeError(f"ID/W {id_w:g} A/m lies outside {low:.3g} to {high:.3g} A/m for {self.label} at VDS {self.vds[row]:g} V")
                bias = self.interpolator(("vgs from id_w", row), numpy.log(current[kept]), self.vgs[kept])(math.log(id_w))
        if quantity == "vgs":
            return float(bias)
        return float(self.interpolator((quantity, row), self.vgs, self.data[quantity][row])(bias))

    def at(self, quantity, vds, gm_id=None, id_w=None, vgs=None):
        if quantity not in self.data and quantity != "vgs":
            raise RangeError(f"no quantity {quantity}; the tables hold {', '.join(['vgs'] + COLUMNS[3:])}")
        if sum(value is not None for value in (gm_id, id_w, vgs)) != 1:
            raise RangeError("give exactly one of gm_id, id_w and vgs")
        if not self.vds[0] <= vds <= self.vds[-1]:
            raise RangeError(f"VDS {vds:g} V lies outside {self.vds[0]:g} to {self.vds[-1]:g} V for {self.label}")
        upper = min(int(numpy.searchsorted(self.vds, vds)), len(self.vds) - 1)
        lower = max(upper - 1, 0) if self.vds[upper] > vds else upper
        values = [self._line(quantity, row, gm_id, id_w, vgs) for row in sorted({lower, upper})]
        if len(values) == 1:
            return values[0]
        weight = (vds - self.vds[lower]) / (self.vds[upper] - self.vds[lower])
        return values[0] + weight * (values[1] - values[0])


class Tables:
    """Lookups on a built table set: any quantity of a device at a bias, by length, finger width, corner and temperature."""

    def __init__(self, config="design/tables.toml", cache="build/tables"):
        self.grid = Grid(config)
        self.set = TableSet(self.grid, cache)
        self.sheets = {}

    def finger_width(self, finger=None):
        """The grid's finger width that a lookup for fingers of this width reads; None gives the grid's first."""
        if finger is None:
            return self.grid.finger_widths[0]
        for value in self.grid.finger_widths:
            if math.isclose(finger, value, rel_tol=1e-9):
                return value
        raise RangeError(f"the tables hold fingers of {', '.join(f'{value * 1e6:g}' for value in self.grid.finger_widths)} um, "
                         f"not {finger * 1e6:g} um")

    def sheet(self, device, corner, temp, length, vsb=0.0, finger=None):
        self.grid.kit.device(device)
        if device not in self.grid.devices or corner not in self.grid.corners:
            raise RangeError(f"the tables hold {', '.join(self.grid.devices)} at {', '.join(self.grid.corners)}, not {device} at {corner}")
        if temp not in self.grid.temperatures:
            raise RangeError(f"the tables hold {', '.join(f'{value:g}' for value in self.grid.temperatures)} C, not {temp:g} C")
        body = self.grid.vsb if self.grid.kit.device(device)["polarity"] > 0 else [0.0]
        if not any(math.isclose(vsb, value, abs_tol=1e-9) for value in body):
            raise RangeError(f"the tables hold {device} at VSB {', '.join(f'{value:g}' for value in body)} V, not {vsb:g} V")
        finger = self.finger_width(finger)
        run = Run(device, corner, float(temp), float(length), float(vsb), finger)
        if run not in self.sheets:
            label = f"{device} {corner} {temp:g} C L={length * 1e6:g} um in {finger * 1e6:g} um fingers"
            self.sheets[run] = Sheet(self.set.read(run), self.grid.vgs, self.grid.vds, label)
        return self.sheets[run]

    def at(self, quantity, device, corner, temp, length, vds, gm_id=None, id_w=None, vgs=None, vsb=0.0, width=None, finger=None):
        """quantity at the bias given by one of gm_id, id_w or vgs; extensive quantities scaled to width when given."""
        lengths = self.grid.lengths
        if not lengths[0] - 1e-15 <= length <= lengths[-1] + 1e-15:
            raise RangeError(f"L {length * 1e6:g} um lies outside {lengths[0] * 1e6:g} to {lengths[-1] * 1e6:g} um")
        finger = self.finger_width(finger)
        upper = min(int(numpy.searchsorted(lengths, length - 1e-15)), len(lengths) - 1)
        lower = upper if math.isclose(lengths[upper], length, rel_tol=1e-9) else upper - 1
        values = [self.sheet(device, corner, temp, lengths[index], vsb, finger).at(quantity, vds, gm_id, id_w, vgs)
                  for index in sorted({lower, upper})]
        value = values[0]
        if len(values) == 2:
            value += (length - lengths[lower]) / (lengths[upper] - lengths[lower]) * (values[1] - values[0])
        if width is not None and quantity in EXTENSIVE:
            value *= width / self.grid.width(finger)
        return value

    def capacitance(self, device, corner, temp, length, vgb, width=None, finger=None):
        """Gate capacitance of a device with source, drain and bulk together, at a gate-to-bulk voltage."""
        if not self.grid.vgb[0] <= vgb <= self.grid.vgb[-1]:
            raise RangeError(f"VGB {vgb:g} V lies outside {self.grid.vgb[0]:g} to {self.grid.vgb[-1]:g} V")
        return float(self.capacitance_curve(device, corner, temp, length, width, finger)(vgb))

    def capacitance_curve(self, device, corner, temp, length, width=None, finger=None):
        """The gate capacitance against V_GB as an interpolator over the swept range."""
        if device not in self.grid.cv_devices:
            raise RangeError(f"the tables hold capacitance sweeps of {', '.join(self.grid.cv_devices) or 'no device'}, not {device}")
        swept = self.grid.finger_widths[0]
        if finger is not None and not math.isclose(finger, swept, rel_tol=1e-9):
            raise RangeError(f"the capacitance tables hold fingers of {swept * 1e6:g} um only, not {finger * 1e6:g} um")
        lengths = self.grid.lengths
        if not any(math.isclose(length, value, rel_tol=1e-9) for value in lengths):
            raise RangeError(f"the capacitance tables hold L {', '.join(f'{value * 1e6:g}' for value in lengths)} um, not {length * 1e6:g} um")
        self.sheet(device, corner, temp, length)
        table = self.set.read(Run(device, corner, float(temp), float(length), 0.0, swept, "cv"))
        scale = width / self.grid.width(swept) if width is not None else 1.0
        return PchipInterpolator(table["vgb"].to_numpy(), table["cgg"].to_numpy() * scale)

    def width_for_current(self, current, device, corner, temp, length, vds, gm_id, vsb=0.0, finger=None):
        """The width that carries current at gm_id."""
        return current / self.at("id_w", device, corner, temp, length, vds, gm_id=gm_id, vsb=vsb, finger=finger)

    def width_for_gm(self, gm, device, corner, temp, length, vds, gm_id, vsb=0.0, finger=None):
        """The width that gives gm at gm_id; its current is gm / gm_id."""
        return self.width_for_current(gm / gm_id, device, corner, temp, length, vds, gm_id, vsb, finger)

    def extreme(self, pick, quantity, device, length, vds, gm_id=None, id_w=None, vsb=0.0, corners=None, temps=None, finger=None):
        """The least or greatest quantity over corners and temperatures, as (corner, temp, value)."""
        found = {(corner, temp): self.at(quantity, device, corner, temp, length, vds, gm_id, id_w, vsb=vsb, finger=finger)
                 for corner in corners or self.grid.corners for temp in temps or self.grid.temperatures}
        return choose(found, pick)


def choose(values, pick):
    """The key and value of the least or greatest value; the first key wins a tie."""
    if pick not in ("least", "greatest"):
        raise ValueError(f"pick is least or greatest, not {pick}")
    if not values:
        raise RangeError("nothing to choose from")
    sign = 1 if pick == "least" else -1
    key = min(values, key=lambda name: sign * values[name])
    return (*key, values[key]) if isinstance(key, tuple) else (key, values[key])
