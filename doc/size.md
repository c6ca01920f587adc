# Sizing lcvco16

`valphi size` (`make size`) writes the design point `design/lcvco16.toml`, from which the schematic, the layout and every bench of `lcvco16` are built. It reads the limits and corners of the specification from `signoff/lcvco16.limits.toml`, the device tables of `design/tables.toml`, and the stage's wiring as last extracted from `design/parasitics.toml`. It prints why each part has its size and a margin table for every target at every corner. A target that no design meets is an error that names it, and the design point is then left as it was.

Every figure below was printed by `valphi size` on this machine with the wiring of the stage drawn from the point itself. `make check-size` sizes afresh and fails where the committed point differs, so no size is edited by hand.

## Order of the sizing

1. Pairs. Both pairs run at L = 0.13 µm in 1 µm fingers, at the g_m/I_D where f_T at ss (85 °C) is 2.5 times 19.2 GHz. That is 5.06 S/A and 81 µA/µm. A pair at f_T/2.5 still switches quasi-statically, which the describing functions of the ring model assume.
2. Tank. The coil is the one of largest parallel resistance at ss (two turns, w of 6, 8 or 10 µm, s = 2.1 µm, outer diameter at most 120 µm, never below the PCell's least d) whose tank leaves room for a tuning plan. The plan works in side capacitance at every corner at 0 °C, 85 °C and its own temperature. At each condition a code of the bank must span the ring's 19.2 GHz times and over 1.03 with its varactor from `vtune_lo` to `vtune_hi`, and it must still do so with 5 fF more or less of wiring than the extraction gave. The bank unit's switch is as wide as a unit Q of 30 at ss asks, and the varactor is the smallest that lets the plan close with the typical corner's code two codes from either end.
3. Band codes. Each corner's code is the one whose ring, not bare tank, runs nearest 19.2 GHz at mid tuning. The ring runs 2.1% to 2.6% below the tank's resonance, because the coupling devices' C_gd sees an antiphase gate. These codes are valphi's. On the ring with the extracted stage, 19.2 GHz lies above the span of each corner's code at every temperature from 0 °C to 85 °C. Code 0 reaches it at every corner, and code 1 at ff only (`doc/lcvco16.md`, *Figures*).
4. Lag. The lag resistor is the least that holds the discrimination at 1.12 or more at every corner. The start kick sets the start direction, and every ohm of lag costs sin²θ/R of tank loss.
5. Currents. For each ratio I_x/I_c the coupling tail is the least that swings the ss operating point to 0.72 V (0.6 V and 20% margin). It then grows until the phases lock within 0.9 ns at every corner. The ratio of least total current is kept.
6. Plates. The off bank switches' plates sit at the highest level that keeps the off switch's gate oxide within 1.65 V at the ff stress point. The plate resistors (`rhigh`, 0.5 µm wide) are as long as keeps their loss, with every bit off, within 2% of the tank's loss at ff, where `rhigh` is lowest. The passes from step 2 repeat until the coil, the bank, the varactor and the tails stop moving.
7. Bias. Tails and line diode run at L = 0.5 µm in 2 µm fingers near g_m/I_D = 10. The line current is 15 times `ibias`, through an NMOS and PMOS mirror, so that the tail gate line settles within 1.5 ns after enable. The enable switches drop 40 mV, and the line diode takes its current through a replica of the coupling tail's switch scaled by the width ratio. The mirror's copies sit at other drain voltages than their diodes, so the line carries 3% more than 15 times `ibias` at tt. The tails' widths are set from the tables at their real drain voltages with the line that the mirror gives at tt.
8. Kick. The kick capacitor is the least cmim that steps a tank's differential half by 10 mV when only its `p` side is driven, and the second kick follows the first by about a quarter of the forward travel. The delay MIM on the second buffer puts the geometric mean of the shortest and longest corner's delay on that of the window in which the two kicks favour the forward mode (0.5 to 1.5 times the quarter, 6.5 ps to 19.5 ps), so that both ends keep equal ratios to its edges. Each buffer is four inverters, the logic's and then the first chain of a list, by total width, whose edge at ss in the buffer model, times 1.19 (ngspice's edge over the model's, on the mean of eight chains), is faster than 1/ω at 19.2 GHz: 6, 12 and 10 times the logic inverter (`doc/lcvco16.md`, *The kick's edge*).
9. Verification. Every corner at its code and mid tuning with the full ring model, and every tuning condition with the full tank model.
10. Common source and slow modes. A cmim from the coupling pair's common source to `vss` damps the ring's second mode (`doc/lcvco16.md`, *The common-source capacitor*). Its susceptance at twice 19.2 GHz is 40 times the coupling device's g_m at ff, as in the schematic run of 800 fF that put the mode down at 0.47 /ns; at 20 times (the 400 fF run) the ff step still moved by 0.18° after 6 ns with the kick buffers of four inverters, close to the 0.2° allowed. The report prints valphi's slowest perturbation of the forward state (`doc/ring_model.md`, *Slow modes*) at every corner, band codes 0 and 7 and `vtune_lo`, mid span and `vtune_hi`, against the −0.32 /ns at which a mode starting at 2.7% of the swing at 0.5 ns moves a step by 0.2° at 6 ns (`size.slow_rate_needed`), and the lag's angle at ff against the 18.2° of the schematic run in which the lag damped the mode at a cost in swing. Neither sizes anything: the model lies 0.58 /ns to 1.29 /ns more damped than the ring and leaves the capacitor out.

## The sized point

| Part | Size |
|---|---|
| coil | w = 8 µm, d = 82 µm, two turns |
| cross pair | two halves of 2 µm, L = 0.13 µm, tail 0.322 mA |
| coupling pair | two halves of 8 µm, L = 0.13 µm, tail 1.288 mA |
| lag resistor | rppd 4 µm × 0.81 µm (74.9 Ω at ss) |
| bank | three bits of 3.24 µm square units, 28 µm of switch a unit, rhigh 0.5 µm × 17 µm, plates off at 1.11 V |
| varactor | 12 µm / 0.5 µm in 1 µm fingers |
| kick | cmim 1.34 µm square; buffers of 1, 6, 12 and 10 logic inverters; delay MIM 1.69 µm square, 11.0 ps at tt (16.0 ps at ss, 7.8 ps at ff); edges 5.7, 6.9 and 4.7 ps as one pole in the model |
| common source | cmim 23.85 µm square, 855 fF |
| line | 1.5 mA (mirror ratio 15) |
| band codes | tt 1, ss 1, ff 2 by valphi's models (step 3); stress point code 0 at 1.0 V |
| symmetry threshold | 0.257 fF |

## Margins

`make size` printed (4 passes, 9.6 s):

| Corner | Code | f (GHz) | R_diff (Ω) | Q | Swing (V) | Discrimination | Phase locking (ns) | Start-up with kick (ns) | Share from noise | Lag noise (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 19.317 | 987 | 11.48 | 0.846 | 1.127 | 0.715 | 0.753 | 2.1e-2 | 0.84 |
| ss | 1 | 19.094 | 837 | 9.84 | 0.722 | 1.130 | 0.637 | 0.871 | 1.4e-2 | 0.78 |
| ff | 2 | 19.170 | 1100 | 12.90 | 0.936 | 1.122 | 0.793 | 0.744 | 2.6e-2 | 0.85 |

| Target | Limit | Worst | Margin |
|---|---|---|---|
| swing | ≥ 0.72 V | 0.722 V | 0.002 V |
| discrimination | ≥ 1.10 | 1.12 | 0.02 |
| phase locking | ≤ 0.9 ns | 0.79 ns | 0.11 ns |
| start-up with the kick at ss | ≤ 3 ns | 0.87 ns | 2.1 ns |
| wrong-mode share with the kick, over its spread | < 1e-6 | below 1e-16 | |
| core current | ≤ 30 mA | 16.0 mA | 14 mA |
| 19.2 GHz inside a code's span | ≥ 3% | 4.11% | 1.11% |
| largest device stress at ff (stretch) | ≤ 1.65 V | 1.60 V | 0.05 V |
| wrong-mode share from noise alone (reported) | < 1e-6 | 2.6e-2 | unmet without the kick |

The reach of 19.2 GHz inside a code's span is valphi's figure, from its tank model with the best code at each condition. On the ring with the extracted stage that code is code 0, and it holds 19.2 GHz by less than 3% (`doc/lcvco16.md`, *Figures*).

The swing sits on its floor, as step 5 sizes it, so the 20% above the 0.6 V limit is the only margin the swing has.

For the committed point (`make size`, 2026-12-20, 4 passes in 19.2 s): common-source cmim 855 fF; lag 70 Ω at tt, 9.9° at ff; the model's slowest mode −0.72 /ns at ff, code 0, vtune 0.6 V.

## What the sizing cannot see yet

- The second mode at ff: its damping by the common-source capacitor is sized from ring runs, because valphi's slow-mode model does not agree with the ring (`valphi:slow_mode_model`).

- The stage bench on the extracted stage gives 11% less R_diff than valphi's tank (1091 Ω against 1220 Ω at tt, band 3, with the next stage's gate left out as the bench has none). If the ring shows the same, the ss swing falls to about 0.64 V, which still meets the 0.6 V limit but spends the margin. The ring bench will measure it.
- The series R and L of the tank leads and stage links are not extracted (`extract:lead_rl`). They lower the frequency by about 2%, and no code is left to take that back. Code 0, the code of highest frequency, is already the only code that reaches 19.2 GHz at tt and ss on the ring with the extracted stage, and at ss and 85 °C it holds 19.2 GHz by less than that shift (`doc/lcvco16.md`, *Figures*).
- The kit's PSP model gives the varactor a Q above 1000 at 19.2 GHz, so neither valphi nor the simulations see the well resistance of a real varactor.
- The pair devices are drawn as one multi-finger device a side, not common-centroid, so their mismatch is not helped by the layout. valphi does not predict the step spread from mismatch yet (DR-12).
- `make size` took 9.6 s with the tables cached when first measured, and 19.4 s to 20.9 s on 2026-12-20 with the slow-mode line (which adds about 1.5 s for 18 conditions) on this machine; the 10 s it must stay within is the task of the sizing's speed issue.
