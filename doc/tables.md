# Device tables

valphi sizes from tables of the kit's own models rather than from long-channel formulas. `valphi tables` sweeps `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice 45 and stores, for every corner, temperature, length, finger width and body bias of the grid in `design/tables.toml`, the drain current and the small-signal values over V_GS and V_DS.

## Sweep

Each sweep is one ngspice run of one device with its source grounded: a DC sweep of V_GS inside V_DS, with the operating-point values of the kit's PSP instance saved at every point. An NMOS gets its bulk at −V_SB, and a PMOS is swept with gate and drain taken negative, so both tables hold magnitudes and read alike.

| Grid item | Values |
|---|---|
| devices | `sg13_lv_nmos`, `sg13_lv_pmos` |
| corners | tt, ss, ff (`mos_tt`, `mos_ss`, `mos_ff` of `cornerMOSlv.lib`) |
| temperatures | 0, 27, 85 °C |
| lengths | 0.13, 0.15, 0.2, 0.25, 0.35, 0.5, 0.75, 1.0 µm |
| finger widths | 1 µm (pairs, varactors) and 2 µm (tails, enable and bank switches), 8 fingers each, so W = 8 or 16 µm |
| V_GS | 0 to 1.2 V in 25 mV steps |
| V_DS | 0.05 to 1.2 V in 50 mV steps |
| V_SB | 0, 0.2, 0.4 V (NMOS only) |
| capacitance sweeps | `sg13_lv_pmos` in 1 µm fingers with source, drain and bulk tied, V_GB from −1.2 to 1.2 V in 25 mV steps |

That is 576 sweeps of current and small-signal values (288 at each finger width) and 72 capacitance sweeps for the varactors, 648 in all. The capacitance sweeps run at the first finger width only, because the varactors are drawn in 1 µm fingers. Every run has its own folder under `build/sweeps/` and one thread, set by `set num_threads=1` in the `.spiceinit` beside it, because ngspice 45 evaluates devices in two OpenMP threads by default and does not read `OMP_NUM_THREADS`. A pool of workers, one for each core the process may use unless `--jobs` says otherwise, shares the machine. The grid is fixed and nothing is random.

The finger count matters. PSP keeps a fixed overlap term at the ends of a device besides the one per finger, so at L = 0.13 µm, V_GS = V_DS = 0.6 V the gate-source overlap is 0.63 fF for one finger alone and 0.46 fF a finger for eight, and f_T is 18.9 GHz against 24.1 GHz. The tables are therefore swept in the finger widths that the stage is drawn in, with a finger count near that of the pairs.

Wider fingers conduct more per width at short lengths. In the tables of `make tables`, 16 µm of `sg13_lv_nmos` at L = 0.13 µm, tt, 27 °C and V_GS = V_DS = 0.6 V carries 0.3378 mA in 2 µm fingers and 0.2939 mA in 1 µm fingers, 14.9% more. At g_m/I_D = 10 S/A the current density is 21.65 against 20.52 µA/µm (5.5% more), and at L = 0.5 µm and the same V_GS the current is 4.9% higher. The PMOS differs by 5% at most at the same points, and at L = 0.5 µm its 2 µm fingers conduct less. A lookup for a tail or switch must therefore name its 2 µm fingers.

## Stored quantities

| Column | Meaning |
|---|---|
| `vgs`, `vds`, `vsb` | bias magnitudes (V) |
| `id`, `id_w` | drain current (A) and current per width (A/m, the same as µA/µm) |
| `gm`, `gds`, `gmb` | transconductances and output conductance (S) |
| `cgg` | intrinsic C_gg plus both gate overlaps |
| `cgd` | intrinsic C_gd plus the gate-drain overlap |
| `cdd` | intrinsic C_dd plus the gate-drain overlap and the drain junction |
| `vth` | threshold voltage (V) |
| `gm_id`, `ft`, `gm_gds` | g_m/I_D (S/A), f_T = g_m/(2π·C_gg) and g_m/g_ds |

A capacitance table holds `vgb` (gate to the tied source, drain and bulk, signed) and `cgg` (intrinsic plus both overlaps). Extensive values belong to the swept device of 8 fingers of the table's finger width. Every column must be a finite number. Where I_D is exactly 0, `gm_id` is stored as 0; such points lie below the 10 nA/µm floor, which the g_m/I_D and I_D/W lookups never go under. A zero g_ds or C_gg fails the sweep. The overlap and junction capacitances are added because PSP reports them apart from the intrinsic ones, and f_T computed this way equals the model's own `fug` output.

## Cache

The tables sit in `build/tables/<grid key>/<device>/<corner>_<T>C_L<nm>nm_finger<nm>nm_vsb<mV>mV.csv` (capacitance tables as `cv_<corner>_<T>C_L<nm>nm_finger<nm>nm.csv`), one CSV file a sweep, where the key is a hash of the grid. A file is written to a temporary name and renamed, so an interrupted build keeps every finished sweep and the next `valphi tables` runs only what is missing. Each file starts with a comment line that names its generator, grid, total width, finger count and finger width. A file with missing rows, other columns, other bias points (V_GS, V_DS or V_SB) or any value that is not a finite number is refused as garbled and swept again, never read as zeros.

A grid that holds a device, corner, temperature, length, body bias or finger width twice is refused, because two sweeps would share one folder. Values count as equal when they give the same file name (lengths and finger widths to 1 nm, V_SB to 1 mV).

`tests/cases/tables/` holds a small set for the tests, made from `tests/cases/tables.toml` by `make test-table` and committed.

## Lookup

`valphi.tables.Tables` answers for a device, corner, temperature, length and finger width:

- `at(quantity, ..., vds, gm_id=…)`, `at(…, id_w=…)` or `at(…, vgs=…)` returns any stored quantity (or `vgs`) at that bias. Along each V_DS grid line V_GS is found by monotone (PCHIP) interpolation on the falling branch of g_m/I_D, or on log(I_D/W), and the two lines around V_DS are blended linearly. A length between grid lengths is blended linearly in the same way.
- `width_for_current` and `width_for_gm` return the width that carries a current, or gives a g_m, at a g_m/I_D.
- `extreme("least" | "greatest", quantity, …)` returns the corner and temperature where a quantity is smallest or largest.
- `capacitance(device, corner, temp, length, vgb, width=…)` returns the gate capacitance of a varactor device at a grid length.

Each of these, and `sheet`, takes `finger=` (m), the finger width of the device the lookup is for. Without it the grid's first finger width (1 µm) is read, which is right for the pairs and the varactors. Widths are scaled against the swept device of the same finger width. `capacitance` accepts the first finger width only.

A request outside the grid (length, V_DS, temperature, corner, V_SB, finger width) or outside the g_m/I_D or I_D/W span of a grid line is an error that names the span. Nothing is extrapolated. Below 10 nA/µm the tables are not used for lookups.

## Errors

`valphi tables` reports a failure of its grid, folders or ngspice in one line on stderr and exits with 2. ngspice is the one on PATH, even where spicelib would prefer `/usr/local/bin/ngspice`, so that the tables and the tests run the same program. ngspice and the two folders are checked before the first sweep, and only when a sweep is missing.

| Condition | Message |
|---|---|
| `--jobs 0` or `--jobs -1` | `valphi: jobs must be a whole number from 1, not -1` |
| table or run folder that can't be written | `valphi: cannot write in build/tables/<grid key>: Not a directory` (the reason is the OS's) |
| table file that can't be written during a build | `valphi: cannot write <file>: <reason>`, after the running sweeps end |
| no ngspice on PATH | `valphi: ngspice is not on PATH` |
| ngspice that can't be started or fails | `valphi: <n> of <m> sweeps failed; the first: ngspice could not run <sweep> in <folder>: <reason>` (or `ngspice failed on <sweep> …` with its exit code and log) |
| a grid value given twice | `valphi: design/tables.toml: lengths holds 1.3e-07 twice` |

## Figures

From `make tables` on this machine (8 cores):

| Device (tt, 27 °C, V_DS = 0.6 V, g_m/I_D = 10 S/A) | f_T (GHz) | g_m/g_ds | I_D/W (µA/µm) |
|---|---|---|---|
| `sg13_lv_nmos`, L = 0.13 µm | 25.8 | 17.6 | 20.5 |
| `sg13_lv_nmos`, L = 0.5 µm | 3.89 | 26.7 | 9.52 |
| `sg13_lv_pmos`, L = 0.13 µm | 13.9 | 17.3 | 10.4 |
| `sg13_lv_pmos`, L = 0.5 µm | 1.09 | 90.1 | 2.86 |

At L = 0.13 µm and V_GS = V_DS = 0.6 V the NMOS table gives g_m/I_D = 10.367 S/A and f_T = 24.116 GHz. A single ngspice operating point of the same 8 µm device gives g_m/I_D = 1.5235 mS / 146.95 µA = 10.367 S/A and f_T = 24.116 GHz (PSP's `fug` prints the same). In 2 µm fingers the table gives I_D = 337.77 µA, g_m/I_D = 10.084 S/A and f_T = 26.912 GHz for 16 µm, and an operating point of 16 µm in 8 fingers of 2 µm prints the same. `tests/test_tables.py` makes both comparisons on the small set on every run.

`make bench-tables` builds the whole set from nothing. On this machine (8 cores) the 648 sweeps took:

| Run | Workers | Wall time | Inside ngspice | Share of the workers' time |
|---|---|---|---|---|
| `make bench-tables` | 8 | 38.5 s | 176.7 s | 57% |
| `make bench-tables JOBS=2` | 2 | 80.8 s | 137.3 s | 85% |
| `taskset -c 0,1 make bench-tables` | 2 | 79.8 s | 149.9 s | 94% |

The last is the case of CI on 2 cores. The rest is Python start-up, raw-file reading and CSV writing. Before the runs were held to one thread, a build of the earlier 360-sweep set on 2 cores with 8 workers had not passed 36 sweeps after 11 minutes, because the threads of different runs spun against each other.

The charts below were drawn by `valphi tables --plot` and copied from `build/plots/`.

![gm/ID against current density, NMOS](tables_nmos_gm_id.png)

![fT against gm/ID, NMOS](tables_nmos_ft.png)
