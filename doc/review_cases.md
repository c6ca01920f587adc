# Second review of the lcvco16 plan: five cases

A second review of the plan raised five cases by reading, with nothing simulated. We checked each with the shortest run that could show it. Only `lcvco16_stage` is being built, so case 1 bears on a choice made now and cases 2 to 5 become rules for later parts. Every figure below was printed by the command named with it or is worked out in the text. The commands run from the repository root with Python 3 and numpy (`OPENBLAS_NUM_THREADS=1` keeps each study on one core).

| Case | Holds for the plan | Resolution | Pending key |
|---|---|---|---|
| 1. Gate-drain capacitor gives no forward preference | yes | fixed | none (rule goes to `valphi:ring`) |
| 2. Discrimination of 1.10 does not set the start direction | yes | not built yet | `ring:start_direction` |
| 3. Magnetic coupling between tanks spends the step budget | yes | not built yet | `extract:mutual_inductance` |
| 4. Lead inductance and resistance missing from extraction | yes | not built yet | `extract:lead_rl` |
| 5. Varactor gate stress hidden at mid tuning | yes | not built yet | `ring:vgs_at_tuning_ends` |

## Case 1: lag element

`doc/studies/lag_element.py` builds the linearised eight-stage ring from per-device nodal equations. Every capacitor is stamped at both of its ends, each pair has its own source node with 20 fF of tail capacitance, and stage 7 drives stage 0 crossed. The eigenvalues of the state matrix give the modes. A differential mode is forward when every stage's `p` side lags the previous one by 202.5° and backward at 157.5°. Discrimination is the backward threshold of g_mc divided by the forward one, found by bisection, which is the form the plan uses (the lcvco16 plan, section Ring condition). The growth rates at g_mc = 8 mS are printed beside it.

The inputs are the stage's first pass: L_diff = 0.5 nH, 270 fF per side in total, tank Q of 8, C_gs = 12 fF and C_gd = 3 fF on both pairs. The cross pair is set to leave 1 mS of net loss per side, so that both thresholds are positive.

`python3 doc/studies/lag_element.py` printed:

| Lag element | g_th forward (mS) | g_th backward (mS) | Discrimination | f forward (GHz) | σ forward at 8 mS (1/ns) | σ backward at 8 mS (1/ns) |
|---|---|---|---|---|---|---|
| hand case, Q = 10, no cross pair | 3.987 | 3.987 | 1.000 | 19.60 | 6.32 | 5.82 |
| no lag element (ideal devices) | 1.082 | 1.082 | 1.000 | 19.49 | 12.39 | 11.28 |
| C_gd alone | 1.082 | 1.082 | 1.000 | 19.51 | 12.41 | 11.30 |
| gate-drain MIM 10 fF | 1.082 | 1.082 | 1.000 | 19.57 | 12.48 | 11.36 |
| series gate resistor 100 Ω | 1.529 | 1.756 | 1.149 | 19.49 | 11.46 | 8.93 |
| 100 Ω with 10 fF across it | 1.543 | 1.766 | 1.144 | 19.51 | 11.20 | 8.82 |
| lead: 100 fF series, 300 Ω bias to ground | 4.903 | 4.013 | 0.818 | 20.05 | 4.07 | 5.81 |

- The hand case gives 3.987 mS, the value of the plan (G_se/cos 22.5°).
- C_gd and a 10 fF gate-drain MIM give exactly 1.000, as the case says. A capacitor between two tanks is reciprocal and loads both modes alike, so it moves the frequency and nothing else.
- The series resistor gives 1.149. The hand formula with θ = atan(ω·R·C_gs) = 8.24° gives 1.128, and the rest comes from the Miller part of C_gd on the internal gate node (with C_gd set to zero the same ring lands close to the hand value). The resistor also raises both thresholds (1.08 to 1.53 mS), because the RC branch loads the previous tank and attenuates the gate.
- A capacitor across the resistor lowers the discrimination to 1.144, and an AC-coupled gate with a bias resistor, which is a true lead, gives 0.818, so the backward mode wins.
- Note that at 8 mS the forward mode grows about 10% faster even with no lag element, because it lies above the tank resonance. This does not appear at threshold.

The case holds for the plan. Resolution: **fixed**. The stage uses the series `rppd` gate resistor (about 100 Ω) and no gate-drain MIM, and the C_gd credit of 1.04 to 1.05 is dropped. The rule for valphi's ring model (under `valphi:ring`) is that discrimination comes from the eigenvalues of the full nodal ring with every capacitor stamped at both ends, with no credit to C_gd or to any capacitor between tanks. Its tests take the rows above: a MIM case at 1.000, the resistor above 1.10, and the lead network below 1. At these estimates the resistor leaves little margin over 1.10, so valphi must size it at ff, where θ is smallest.

## Case 2: start direction from noise

`doc/studies/start_direction.py` is a behavioural half-circuit ring: tanh current steering for both pairs with 1.5 mA tails, a single-pole RC lag on every coupling gate, and the case's numbers (g_mc = 8 mS, 1 mS net loss, C_node = 300 fF, tank Q of 8). It is started 400 times per lag from independent thermal states (kT/C on every side and kT/L in every inductor). The same draws are also added to the backward mode at 0.5 V peak per side, to see whether a backward ring recovers. Mode amplitudes are read by projecting the sixteen tank phasors onto the two mode patterns.

`OPENBLAS_NUM_THREADS=1 python3 doc/studies/start_direction.py` (about 40 s) printed:

| Lag (°) | Discrimination | Forward leads at 0.2 V | Forward at 6 ns | Forward at 6 ns from backward state | Backward amplitude left (V) |
|---|---|---|---|---|---|
| 0.0 | 1.000 | 0.807 | 0.807 | 0.000 | 0.368 |
| 6.6 | 1.101 | 0.973 | 0.975 | 0.000 | 0.356 |
| 9.5 | 1.149 | 0.995 | 0.998 | 0.000 | 0.349 |
| 12.0 | 1.193 | 0.993 | 0.993 | 0.000 | 0.343 |

- At a discrimination of 1.10, 10 of 400 starts end backward (2.5%). This is fewer than the case's 15%, because the stronger mode also suppresses the weaker one while both compress, but it is not zero at any lag we tried.
- A ring in the backward mode at full swing stays there at every lag up to 12°. The backward mode is stable at limiting, so a backward start is never corrected.
- The case's estimate is right in form. With independent Rayleigh amplitudes and a lead ratio r at limiting, the backward share is 1/(1 + r²). One start in a million would need r ≈ 1000, so Δσ·t = 6.9 with t ≈ 0.7 ns, a difference of growth rates as large as the growth rate itself. No lag element gives that.
- A `ring` bench with one fixed noise draw shows one outcome only, so all 43 runs can pass with this fault present.

The case holds for the plan. Resolution: **not built yet**. Rule for the ring: the ring carries a start circuit that sets the direction when `en` rises (for example a forward-ordered kick into adjacent tanks), and valphi reports the backward share that the lag element alone would leave. The start rows run at least eight independent noise seeds at every corner (on the schematic ring, to hold the run-time budget), and one run per corner begins with a backward-mode residual of 10 mV on the tanks as `en` rises, which must end forward.

Pending key `ring:start_direction`: the lag element alone leaves a few percent of noise starts backward and the backward mode is stable at full swing, so the ring needs a start circuit and tests over several seeds.

## Case 3: magnetic coupling between tanks

`doc/studies/tank_coupling.py` models each tank coil as two circular turns (radii 34.75 µm and 40.25 µm, 75 µm mean diameter), finds the mutual inductance of every pair of coils by the Neumann integral, and applies the forward-mode currents. Each tank sees its neighbours as a change of its own inductance, and the spread of that change over the eight tanks is turned into a step error by the plan's sensitivity 2·Q_eff·δω/ω (the lcvco16 plan, section Tank and tuning). Three floorplans at 200 µm pitch were tried: the eight tanks on a circle, a straight line, and two rows of four with stage 7 below stage 0.

`OPENBLAS_NUM_THREADS=1 python3 doc/studies/tank_coupling.py` printed a self inductance of 496 pH and k = −0.00217 at 200 µm, and:

| Floorplan | Worst δω/ω | In units of k | Step error at Q_eff 10 (°) | Step error at Q_eff 17 (°) |
|---|---|---|---|---|
| circle | 1.40e-3 | 0.65 | 1.61 | 2.73 |
| line | 7.10e-4 | 0.33 | 0.81 | 1.38 |
| folded (two rows) | 1.27e-3 | 0.59 | 1.45 | 2.47 |

A dipole estimate of the coupling, μ0·N²·π·a⁴/(4d³), gives 0.98 pH and k = 0.00197, close to the integral:

```
python3 -c "
import numpy as np
a=37.5e-6; d=200e-6
m=4e-7*np.pi*4*np.pi*a**4/(4*d**3)
print(f'dipole M {m*1e12:.2f} pH, k {m/496e-12:.5f}')"
```

Any floorplan that puts stage 7 next to stage 0, which equal link lengths require, spends the whole 2° on coupling at Q_eff = 17. The line halves it but lengthens the crossed link.

The case holds for the plan. Resolution: **not built yet**. Rule for our extraction: the mutual inductance between every pair of tank inductors is computed from the drawn turns (Neumann integral over the turn centre lines) and written as coupling elements between the `inductor3` instances of the extracted ring. valphi's step prediction uses the same matrix, and the predicted step error from coupling is reported next to the tank-node capacitance spread. Pitch, stage order and winding sense are chosen from that prediction. The guard ring around each tank is a closed p+ loop (its Metal1 strap is cut at the top), so it belongs in the same computation.

Pending key `extract:mutual_inductance`: coupling between tank coils at 200 µm pitch can move a phase step by up to 2.7°, and no model holds it yet.

## Case 4: lead inductance and resistance

`doc/studies/lead_inductance.py` takes a pair of TopMetal2 leads 30 µm long (4 µm wide, 3 µm thick, 11 mΩ/sq) and finds their loop inductance from the partial self inductance of each bar and the mutual inductance of the pair. The AC resistance assumes that current flows within one skin depth of the perimeter.

`OPENBLAS_NUM_THREADS=1 python3 doc/studies/lead_inductance.py` printed a hand-case L_diff of 450 pH, a skin depth of 0.66 µm, 0.214 Ω for the pair at 19.2 GHz, and:

| Lead centres (µm) | Self (pH) | Mutual (pH) | Loop (pH) | ΔL (%) | Δf (%) | Δf (GHz) | Lead share of tank loss (%) |
|---|---|---|---|---|---|---|---|
| 6 | 16.2 | 9.0 | 14.5 | 3.2 | −1.57 | −0.30 | 3.6 |
| 10 | 16.2 | 6.6 | 19.2 | 4.3 | −2.07 | −0.40 | 3.5 |
| 20 | 16.2 | 4.0 | 24.5 | 5.4 | −2.61 | −0.50 | 3.4 |

By hand at 10 µm, μ0·l/(2π) = 6.0 pH, the self term is 6.0 pH × (ln(60/7) + 0.5 + 0.05) = 16.2 pH, the mutual term is 6.0 pH × (ln(3 + √10) − √(10/9) + 1/3) = 6.6 pH, and the loop is 2 × (16.2 − 6.6) = 19.2 pH. The case's 20 pH and 0.4 GHz are right. An AC simulation of the extracted stage cannot show this, because valphi's tank and the extracted netlist would both leave the leads out.

The case holds for the plan. Resolution: **not built yet**. Rule for our extraction and valphi's tank: series R and L are added for every tank lead and stage link from the drawn geometry (partial self and mutual inductance of each segment, AC resistance from the corner's `rsh_tm2` with skin effect), the same values enter valphi's tank model, and the test of the extraction checks one lead against the hand figures above.

Pending key `extract:lead_rl`: a 30 µm lead pair adds about 19 pH to a 450 pH tank and moves the frequency by 0.4 GHz, and the extraction does not model it yet.

## Case 5: varactor gate stress at the tuning ends

The varactor gates sit on the tank nodes, centred on 1.2 V, and their sources on `vtune`, so the peak gate-source magnitude is the larger of 1.2 V + A − vtune and vtune − 1.2 V + A, with A half the differential peak.

```
python3 -c "
for swing in (1.2, 1.3, 1.4):
    a = swing / 2
    print(swing, [round(max(1.2 + a - v, v - 1.2 + a), 2) for v in (0.2, 0.6, 1.0)])
"
```

| Differential peak (V) | At vtune 0.2 V | At vtune 0.6 V | At vtune 1.0 V |
|---|---|---|---|
| 1.2 | 1.60 | 1.20 | 0.80 |
| 1.3 | 1.65 | 1.25 | 0.85 |
| 1.4 | 1.70 | 1.30 | 0.90 |

Above 1.3 V of differential peak, the varactor passes the 1.65 V limit at `vtune_lo` while a run at mid tuning reads at most 1.30 V. With both tails at 1.5 mA the plan's swing expression (the lcvco16 plan, section Start-up, swing and current) needs R_diff = 708 Ω for 1.3 V, a tank Q of 11.7 at 0.5 nH:

```
python3 -c "
import numpy as np
i = 1.5e-3 * (1 + np.exp(1j * np.radians(22.5)))
phi = np.angle(i)
fundamental = 2 / np.pi * abs(i)
r = 1.3 / (fundamental * np.cos(phi))
print(f'fundamental {fundamental*1e3:.3f} mA, tank phase {np.degrees(phi):.2f} deg, R_diff for 1.3 V {r:.0f} ohm, Q at 0.5 nH {r / (2*np.pi*19.2e9*0.5e-9):.1f}')
"
```

It printed a fundamental of 1.873 mA, a tank phase of 11.25°, 708 Ω and 11.7. The ff corner at 0 °C, with the lowest TopMetal2 sheet resistance, can reach that Q.

The case holds for the plan. Resolution: **not built yet**. Rule for the ring bench and valphi: `vgs_max_v` is the worst of `ring` runs at `vtune_lo` and `vtune_hi` at every corner, and valphi's stress prediction takes the varactor at `vtune_lo` and clips the predicted swing there. The two extra runs per corner must fit the run-time budget.

Pending key `ring:vgs_at_tuning_ends`: at 1.4 V differential peak the varactor sees 1.70 V at the low tuning end, which a mid-tuning run cannot show.
