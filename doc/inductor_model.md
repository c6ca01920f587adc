# Lumped model of the inductor3 tank inductor

The tank inductor of `lcvco16` is the kit's `inductor3` PCell, a symmetric octagonal spiral on TopMetal2 with a centre tap. We have no field solver, so the inductor is described by a lumped model whose values follow from the drawn geometry, the corner's TopMetal2 sheet resistance and substrate resistivity, and the temperature. `valphi/inductor.py` computes the values in Python, and `make model` (`python -m valphi.inductor`) writes the same formulas as the SPICE subcircuit `models/inductor3.spice`. Both take their constants from one place in the module, so they cannot drift apart.

## Ports and parameters

| Name | Kind | Meaning |
| --- | --- | --- |
| LA, LB | pin | outer ends of the spiral |
| LC | pin | centre tap |
| B | pin | substrate |
| w, s, d | instance parameter | trace width, spacing and inner diameter across flats (m) |
| nr_r | instance parameter | turns |
| rsh_tm2 | global `.param` | TopMetal2 sheet resistance at 27 °C (ohm/sq) |
| rho_sub | global `.param` | substrate resistivity (ohm cm) |

The subcircuit gives no default to `rsh_tm2` or `rho_sub`. The corner must define both as `.param`, and ngspice stops with `Undefined parameter` when one is missing. The Python function raises `ConfigError` in the same case. The temperature enters the subcircuit through `temper`.

## Topology

Each half runs from its outer pin through half the series resistance and one coupled half-inductor to LC. Half of each half's oxide capacitance is placed at each of its ends, and every oxide capacitor reaches B through its own substrate branch.

| Element | Nodes | Value |
| --- | --- | --- |
| R1, R2 | LA to na, nb to LB | R/2 |
| L1, L2 | na to LC, LC to nb | L_half |
| K1 | L1, L2 | k = 0.5 |
| C1, C2 | LA to sa, LB to sb | C_ox/4 |
| C3 | LC to sc | C_ox/2 |
| R3 with C4, R4 with C5 | sa to B, sb to B | R_sub and C_si of one half (area l·w/2), in parallel |
| R5 with C6 | sc to B | R_sub and C_si of the whole trace (area l·w), in parallel |

The dots of L1 and L2 are set so that a differential current from LA to LB sees L = 2·L_half·(1 + k).

## Geometry

With n = nr_r turns and d_in = d, we use

- d_out = d + 2·n·w + 2·(n − 1)·s
- d_avg = (d_out + d_in)/2
- ρ_fill = (d_out − d_in)/(d_out + d_in)
- trace length l = n·8·d_avg·tan(22.5°), the octagon perimeter at d_avg for each turn

The crossovers and the leads are not counted in l.

## Inductance

The differential inductance LA to LB is the current-sheet expression for an octagon, from Mohan, del Mar Hershenson, Boyd and Lee, *Simple Accurate Expressions for Planar Spiral Inductances* (IEEE JSSC, 1999), section on the current-sheet approximation and its table of coefficients:

L = μ0·n²·d_avg·c1/2·(ln(c2/ρ_fill) + c3·ρ_fill + c4·ρ_fill²), with c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19.

L is split into two equal halves coupled with k = 0.5. The coupling is an assumption of ours. It sets only the common-mode inductance and leaves the differential L unchanged.

## Series resistance

The TopMetal2 thickness is t = 3.0 µm (SG13G2 Process Specification, section 2.16). The resistivity follows the temperature T in °C with the temperature coefficient of 3800 ppm/K (SG13G2 Process Specification, section 2.13):

ρ(T) = rsh_tm2·t·(1 + 3800·10⁻⁶·(T − 27))

The resistance of the whole trace is taken from Yue and Wong, *Physical Modeling of Spiral Inductors on Silicon* (IEEE Transactions on Electron Devices, 2000), section on the series resistance:

R = ρ(T)·l/(w·δ·(1 − exp(−t/δ))), with δ = sqrt(ρ(T)/(π·f·μ0))

The skin depth follows the resistivity at the temperature, but f is fixed at 19.2 GHz. R therefore keeps its 19.2 GHz value at every simulated frequency.

## Oxide capacitance

C_ox = ε0·3.9·l·w/t_ox, with ε_r = 3.9 for SiO2. The oxide thickness t_ox = 10.83 µm is the sum of the isolator and metal layers between Activ and the bottom of TopMetal2 in the SG13G2 Process Specification, section 2.16 (TILD0 640 nm, TMET1 420 nm, TILD1 540 nm, TMET2 490 nm, TILD2 540 nm, TMET3 490 nm, TILD3 540 nm, TMET4 490 nm, TILD4 540 nm, TMET5 490 nm, TILDTM1 850 nm, TTM1 2000 nm, TILTM2 2800 nm). The shallow trench under the spiral is not in that table and is left out, so C_ox comes out slightly high.

## Substrate

The shadow of each half (area A = l·w/2) is treated as a disk of equal area, radius a = sqrt(A/π), on a thick substrate. Its spreading resistance and, from the same geometry, its capacitance are

- R_sub = ρ_sub/(4·a), with ρ_sub in ohm m = rho_sub/100
- C_si = 4·a·ε0·11.9

so that R_sub·C_si = ρ_sub·ε_si. The branch under LC uses the disk of the whole trace area l·w, which gives R_sub/√2 and C_si·√2. The substrate has no temperature dependence in the model.

## Minimum diameter

The PCell raises d without a message to the kit's `inductor_minD(w, s, nr_r)`, which rounds on the kit's 5 nm grid. `valphi/inductor.py` repeats that arithmetic and refuses a smaller d with a `RangeError` that names the minimum, because a silently larger spiral would no longer match the model. For the tank (w = 5 µm, s = 2.1 µm, nr_r = 2) the minimum is 50.585 µm.

## Values of the tank

The first-pass tank has w = 5 µm, s = 2.1 µm, d = 60 µm and nr_r = 2 (`design/lcvco16.toml`), and the corners are those of `signoff/lcvco16.limits.toml`. Q is Im(Z)/Re(Z) of the model's differential impedance Z from LA to LB, with LC and B at AC ground. The columns "at 19.2 GHz" are Im(Z)/ω and Re(Z) of the same impedance. R_sub and C_si are the values of one half.

Every figure in this table was printed by `python -m valphi.inductor --table`.

| Corner | rsh_tm2 (ohm/sq) | rho_sub (ohm cm) | T (°C) | L (nH) | R (ohm) | C_ox (fF) | R_sub (ohm) | C_si (fF) | L at 19.2 GHz (nH) | R at 19.2 GHz (ohm) | Q at 19.2 GHz |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.011 | 50 | 27 | 0.5078 | 4.831 | 7.618 | 6410.3 | 8.218 | 0.5107 | 4.897 | 12.58 |
| ss | 0.0145 | 37.5 | 85 | 0.5078 | 6.235 | 7.618 | 4807.7 | 8.218 | 0.5106 | 6.321 | 9.75 |
| ff | 0.0075 | 62.5 | 0 | 0.5078 | 3.750 | 7.618 | 8012.8 | 8.218 | 0.5107 | 3.802 | 16.21 |

Most of the loss is in the TopMetal2 trace. The oxide and substrate branches raise the resistance seen at 19.2 GHz only a little above R.

## Checks

`tests/test_inductor.py` runs in `make test`. It contains

- the inductance of one geometry and the resistance at 85 °C, both written out by hand
- an ngspice AC run of `models/inductor3.spice` for three geometries and corners, which must match the Python model within 1 % in L and R at 1 GHz and within 10⁻⁶ in the complex Z at 19.2 GHz
- a comparison of the committed subcircuit with what the generator writes now
- the kit's minimum diameter for several geometries, a d at the minimum that passes and one 0.01 µm below it that fails
- a missing or garbled corner value in Python, and an ngspice run without `rsh_tm2` or `rho_sub`, which must both fail

## Left out

- the crossovers and leads in the trace length, and any capacitance between turns or across the underpass
- the shallow trench under the spiral (C_ox is slightly high)
- the frequency dependence of the skin effect, and current crowding between turns
- any temperature dependence of the substrate
