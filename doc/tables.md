# Device tables

valphi sizes from tables of the kit's own models rather than from long-channel formulas. `valphi tables` sweeps `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice 45 and stores, for every corner, temperature, length and body bias of the grid in `design/tables.toml`, the drain current and the small-signal values over V_GS and V_DS.

## Sweep

Each sweep is one ngspice run of one device with its source grounded: a DC sweep of V_GS inside V_DS, with the operating-point values of the kit's PSP instance saved at every point. An NMOS gets its bulk at −V_SB, and a PMOS is swept with gate and drain taken negative, so both tables hold magnitudes and read alike.

| Grid item | Values |
|---|---|
| devices | `sg13_lv_nmos`, `sg13_lv_pmos` |
| corners | tt, ss, ff (`mos_tt`, `mos_ss`, `mos_ff` of `cornerMOSlv.lib`) |
| temperatures | 0, 27, 85 °C |
| lengths | 0.13, 0.15, 0.2, 0.25, 0.35, 0.5, 0.75, 1.0 µm |
| device | W = 8 µm in 8 fingers of 1 µm |
| V_GS | 0 to 1.2 V in 25 mV steps |
| V_DS | 0.05 to 1.2 V in 50 mV steps |
| V_SB | 0, 0.2, 0.4 V (NMOS only) |
| capacitance sweeps | `sg13_lv_pmos` with source, drain and bulk tied, V_GB from −1.2 to 1.2 V in 25 mV steps |

That is 288 sweeps of current and small-signal values and 72 capacitance sweeps for the varactors, 360 in all. Every run has its own folder under `build/sweeps/` and one thread, set by `set num_threads=1` in the `.spiceinit` beside it, because ngspice 45 evaluates devices in two OpenMP threads by default and does not read `OMP_NUM_THREADS`. A pool of workers, one for each core the process may use unless `--jobs` says otherwise, shares the machine. The grid is fixed and nothing is random.

The finger count matters. PSP keeps a fixed overlap term at the ends of a device besides the one per finger, so at L = 0.13 µm, V_GS = V_DS = 0.6 V the gate-source overlap is 0.63 fF for one finger alone and 0.46 fF a finger for eight, and f_T is 18.9 GHz against 24.1 GHz. The tables are therefore swept in the pairs' own finger width and a finger count near theirs. Devices with 2 µm fingers (tails, switches) will need a grid of their own.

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

A capacitance table holds `vgb` (gate to the tied source, drain and bulk, signed) and `cgg` (intrinsic plus both overlaps). Extensive values belong to the swept 8 µm device. The overlap and junction capacitances are added because PSP reports them apart from the intrinsic ones, and f_T computed this way equals the model's own `fug` output.

## Cache

The tables sit in `build/tables/<grid key>/<device>/<corner>_<T>C_L<nm>nm_vsb<mV>mV.csv`, one CSV file a sweep, where the key is a hash of the grid. A file is written to a temporary name and renamed, so an interrupted build keeps every finished sweep and the next `valphi tables` runs only what is missing. Each file starts with a comment line that names its generator and grid. A file with missing rows, other columns, other bias points or values that are not numbers is refused as garbled, never read as zeros.

`tests/cases/tables/` holds a small set for the tests, made from `tests/cases/tables.toml` by `make test-table` and committed.

## Lookup

`valphi.tables.Tables` answers for a device, corner, temperature and length:

- `at(quantity, ..., vds, gm_id=…)`, `at(…, id_w=…)` or `at(…, vgs=…)` returns any stored quantity (or `vgs`) at that bias. Along each V_DS grid line V_GS is found by monotone (PCHIP) interpolation on the falling branch of g_m/I_D, or on log(I_D/W), and the two lines around V_DS are blended linearly. A length between grid lengths is blended linearly in the same way.
- `width_for_current` and `width_for_gm` return the width that carries a current, or gives a g_m, at a g_m/I_D.
- `extreme("least" | "greatest", quantity, …)` returns the corner and temperature where a quantity is smallest or largest.
- `capacitance(device, corner, temp, length, vgb, width=…)` returns the gate capacitance of a varactor device at a grid length.

A request outside the grid (length, V_DS, temperature, corner, V_SB) or outside the g_m/I_D or I_D/W span of a grid line is an error that names the span. Nothing is extrapolated. Below 10 nA/µm the tables are not used for lookups.

## Figures

From `make tables` on this machine (8 cores):

| Device (tt, 27 °C, V_DS = 0.6 V, g_m/I_D = 10 S/A) | f_T (GHz) | g_m/g_ds | I_D/W (µA/µm) |
|---|---|---|---|
| `sg13_lv_nmos`, L = 0.13 µm | 25.8 | 17.6 | 20.5 |
| `sg13_lv_nmos`, L = 0.5 µm | 3.89 | 26.7 | 9.52 |
| `sg13_lv_pmos`, L = 0.13 µm | 13.9 | 17.3 | 10.4 |
| `sg13_lv_pmos`, L = 0.5 µm | 1.09 | 90.1 | 2.86 |

At L = 0.13 µm and V_GS = V_DS = 0.6 V the NMOS table gives g_m/I_D = 10.367 S/A and f_T = 24.116 GHz. A single ngspice operating point of the same 8 µm device gives g_m/I_D = 1.5235 mS / 146.95 µA = 10.367 S/A and f_T = 24.116 GHz (PSP's `fug` prints the same). `tests/test_tables.py` makes this comparison on the small set on every run.

`make bench-tables` builds the whole set from nothing. It took 15.4 s on 8 workers with 78.1 s inside ngspice (63% of the workers' time), and 38.8 s on 2 cores (`taskset -c 0,1 make bench-tables`) with 72.7 s inside ngspice (94%). The rest is Python start-up, raw-file reading and CSV writing. Before the runs were held to one thread, the same build on 2 cores with 8 workers had not passed 36 of 360 sweeps after 11 minutes, because the threads of different runs spun against each other.

The charts below were drawn by `valphi tables --plot` and copied from `build/plots/`.

![gm/ID against current density, NMOS](tables_nmos_gm_id.png)

![fT against gm/ID, NMOS](tables_nmos_ft.png)
