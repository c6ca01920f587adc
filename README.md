# valphi

valphi sizes the LO-path phase-shifting blocks of a 24 GHz phased-array receiver on IHP SG13G2. It sweeps gm/ID, fT and intrinsic-gain tables of `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice 45 and sizes real blocks that are drawn, extracted and signed off here. The first block is `lcvco16`, an eight-stage differential LC ring VCO near 19.2 GHz whose sixteen tank nodes give the sixteen LO phases.

So far the repository holds valphi's device tables (`doc/tables.md`), the lumped model of the kit's tank inductor (`doc/inductor_model.md`), valphi's tank model, valphi's ring model (`doc/ring_model.md`), valphi's sizing of the ring (`doc/size.md`), the ring's stage cell `lcvco16_stage` (one stage with its tank, bank, varactors and guard ring, `doc/lcvco16_stage.md`) drawn from the sized design point, with our own extraction of it (`doc/extraction.md`), and the schematic of the ring `lcvco16` with its `ring`, `start` and `stress` benches (`doc/lcvco16.md`). The ring's layout, its tune and noise benches and the hand-over views follow.

## Set-up

```
make size
make test
```

`make size` installs the Python dependencies in `.venv`, builds the device tables and sizes the ring. It writes the design point `design/lcvco16.toml`, from which every view is built, and prints a margin table for every target at every corner. `make test` runs the tests. `make signoff` builds every view from source (xschem netlists, KLayout layout, our extraction) and runs the sign-off.

Sizes come only from `valphi size`. After a change of the stage's layout, `make parasitics` takes the extracted stage's wiring into `design/parasitics.toml`, from which `make size` sizes again. `make check-size` sizes afresh and fails where the committed design point differs.

## Views

Single views have targets of their own:

| Target | Builds or runs |
|---|---|
| `make size` | the design point `design/lcvco16.toml` |
| `make parasitics` | the stage's wiring for the sizing, from our extraction |
| `make check-size` | a fresh sizing compared with the committed design point |
| `make tables` | the device tables in `build/tables/` |
| `make model` | `models/inductor3.spice` from `valphi/inductor.py` |
| `make netlist`, `make benches` | netlists of the cells and testbenches |
| `make layout` | `build/gds/lcvco16_stage.gds` |
| `make extract` | our extracted netlist of the stage |
| `make check-guard` | the guard-ring rule on the stage |
| `make bench-stage` | the stage's tank at tt, band 3, mid tuning |
| `make bench-tables` | the table build from nothing, with its time |
| `make study-inductor` | the inductor LVS study (about 6 minutes) |
| `make test-ring` | valphi's ring tests alone (about half a minute on 2 cores) |
| `signoff sim signoff/lcvco16.toml ring --schematic --corner tt` | one corner of the `ring` bench on the schematic (under a minute on one core) |
| `signoff sim signoff/lcvco16.toml start --schematic --corner tt` | the eight starts from rest and the recovery run at one corner |
| `signoff sim signoff/lcvco16.toml stress --schematic --corner tt` | the two stress points at one corner |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, specification rows and faults |
| xschem | schematics and netlists, with the kit's symbols |
| KLayout | layout generators with the kit's SG13_dev PCells, and the guard-ring rule |
| ngspice 45 | simulation, with the kit's OSDI models |
| Python 3.11 | valphi (numpy, scipy, pandas, jinja2, spicelib, klayout, and matplotlib for the charts) |

The IHP SG13G2 kit must be installed under `PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2` for xschem, ngspice and Magic, and points `KLAYOUT_PATH` at the kit's KLayout folder.

`valphi ring --stages 8 --rdiff 543 --q 10 --f0 19.2e9` prints the forward threshold and frequency offset of a ring of ideal transconductors, and `valphi ring --design design/lcvco16.toml` prints the discrimination, every mode's large-signal figures, the wrong modes that persist, the share of noise starts from rest that end in them, the phase-locking time constant, the slowest perturbation of the forward state with the varactors at their large-signal capacitance (`doc/ring_model.md`, *Slow modes*), the start-up time and the tail gate line at each corner.

`valphi predict --corner tt --band 1 --vtune 0.6` prints the frequency, core current and smallest differential swing of the ring as drawn, from the models that sized it, and `--parasitics design/parasitics.toml` adds the stage's extracted wiring.

`signoff run signoff/lcvco16.toml` judges what is built. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending` with its reason. That list also names every part of the specification that is not built yet, and no release is made while it holds a row.

## Layout

| Folder | Contents |
|---|---|
| `valphi/` | the Python package and its `valphi` command |
| `design/` | the design point that `valphi size` writes, the wiring it sizes with, and the grid of the device tables |
| `xschem/` | schematics and symbols |
| `layout/` | KLayout Python generators and the guard-ring rule |
| `benches/` | post scripts of the benches |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `doc/` | design notes, the review table and the inductor study |
| `tests/` | tests; `cases/` holds inputs written here, `fixtures/` files from elsewhere, `faults/` the fault patches |

Built views go to `build/` and are never committed.
