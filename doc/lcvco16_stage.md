# lcvco16_stage

`lcvco16_stage` is one of the eight stages of the ring `lcvco16`: a cross-coupled NMOS pair and a coupling NMOS pair on one LC tank, each pair with its own tail mirror and enable switch, a three-bit MIM bank, two PMOS varactors and a p+ guard ring around the tank inductor. Every size comes from `design/lcvco16.toml`, which is a first pass written by hand from the plan's current and tank budget until `valphi size` writes it.

## Circuit

| Device | Kind | Size (per device) | Connection |
|---|---|---|---|
| MX1, MX2 | `sg13_lv_nmos` | 12 µm / 0.13 µm, 12 fingers in two halves | cross pair, drains on `outp`/`outn`, gates crossed |
| MC1, MC2 | `sg13_lv_nmos` | 12 µm / 0.13 µm, 12 fingers in two halves | coupling pair, gates from `inp`/`inn` through RP, RN |
| RP, RN | `rppd` | 2 µm × 0.5 µm (about 100 Ω) | lag element in each coupling gate |
| MTX, MTC | `sg13_lv_nmos` | 30 µm / 0.5 µm, 15 fingers | tails, gates on `nbias` |
| MSX, MSC | `sg13_lv_nmos` | 30 µm / 0.13 µm, 15 fingers | enable switches in the tail sources, gates on `en` |
| L1 | `inductor3` | w 5 µm, s 2.1 µm, d 60 µm, two turns | tank, centre tap on `vdd` |
| CBP*k*, CBN*k* | `cap_cmim` | 2^k units of 5 µm × 5 µm | bank bit *k*, top plate on the tank node |
| MBP*k*, MBN*k* | `sg13_lv_nmos` | 2^k × 10 µm / 0.13 µm | bank switches to `vss`, gates on `band`*k* |
| MVP, MVN | `sg13_lv_pmos` | 6 µm / 0.5 µm, 6 fingers | varactors, gate on the tank node, source, drain and well on `vtune` |

The lag element is the series gate resistor. A capacitor from the coupling gate to its drain joins two tanks and loads the forward and backward modes alike, so it gives no start direction (the second review's case 1, in `doc/review_cases.md`).

The tails mirror a reference branch in the ring that holds one 2 µm finger of the tail and one of the enable switch with its gate on `vdd`, so the ratio of 15 is set by finger count and the switch drop is replicated. An operating point of the schematic with an ideal stand-in for the inductor (`doc/studies/stage_op.sp`, tt, 27 °C) gave 1.40 mA per tail, 6.5% below the 1.5 mA of the design point. The tail sees 0.39 V across it against 0.69 V in the reference, and drain-induced barrier lowering takes the rest. The core current of the ring at this point is 8 × 2.8 mA plus 0.1 mA, about 22.5 mA against the 30 mA limit.

## Ports

| Pin | Layer in the layout | Function |
|---|---|---|
| `vdd` | TopMetal2 | inductor centre tap |
| `vss` | Metal1 (guard ring) | ground and substrate |
| `nbias` | Metal3 | tail gate line from the ring's reference branch |
| `en` | Metal3 | tail switches, high on |
| `vtune` | Metal3 | varactor control |
| `band0` to `band2` | Metal3 | bank code |
| `inp`, `inn` | Metal3 | previous stage's tank nodes |
| `outp`, `outn` | TopMetal1 | this stage's tank nodes (`LA`, `LB` of the inductor) |

## Layout

`layout/lcvco16_stage.py` draws the stage with the kit's SG13_dev PCells and its own wiring. The inductor sits on top with its ports at the bottom edge of its keep-out. `LA` and `LB` continue down on TopMetal1 as the tank nodes and `LC` on TopMetal2 as `vdd`. The circuit lies below the keep-out:

- The two pairs are each a row of six devices, D A B B A D, in which every device is split into two halves on a common centroid and the dummies at the ends have gate, drain and source on the row's source bar. The tank nodes reach the rows on Metal4 trunks under the TopMetal1 leads and are spread on Metal3 buses.
- The tails and the enable switches sit below the pairs, with a substrate tap row under the switches.
- The bank caps hang from TopMetal1 straps off the leads, left for `outp` and right for `outn`, with their switches below them. The varactors sit in their own n-wells with an n+ tap each.

The guard ring is a 1 µm p+ ring that follows the octagonal keep-out (layer IND) 2 µm outside it, drawn from its own corner points so that its 45° edges stay on the 5 nm grid. Its Metal1 strap is cut for 1 µm at the top, far from the leads, so that the strap does not form a shorted turn around the coil. The p+ ring itself stays closed, as the guard-ring rule requires. Metal2 straps tie the substrate tap rows of the circuit to the ring's bottom edge.

`make check-guard` runs our guard-ring rule (`layout/guard_ring.py`) on the stage. It passes only where every IND region is enclosed by a closed p+ ring connected to `vss`, outside the keep-out and no more than 10 µm beyond it.

## Tank

`valphi/tank.py` predicts the stage's tank from the inductor model (`doc/inductor_model.md`), the MIM bank, the varactor's capacitance table and the parasitics of the biased pairs from the device tables (`doc/tables.md`), with the wiring capacitance of the two tank nodes taken from the extracted netlist. The stage bench (`xschem/lcvco16_stage_tank.sch`, run by `make bench-stage` through `benches/stage_tank.py`) drives the extracted stage with a differential AC current at tt, 27 °C, band 3 and `vtune` = 0.6 V, with the pairs biased from a 100 µA reference and the ring input at rest on `vdd`. Two controlled sources in the testbench take out the cross pair's transconductance at its operating point, so the bench sees the tank with every loss of the biased stage, as the plan defines R_diff.

| Figure (tt, band 3, mid tuning) | `valphi.tank` | Stage bench, extracted stage |
|---|---|---|
| resonance | 20.59 GHz | 20.27 GHz |
| differential capacitance | 109.9 fF | 114.0 fF |
| R_diff | 259 Ω | 280 Ω |
| Q | 3.68 | 4.06 |
| cross-pair g_m per side | | 4.66 mS |
| supply current (two tails and the reference) | | 2.89 mA |

`tests/test_tank.py` holds the prediction within 5% of the bench in resonance, 10% in capacitance and 25% in R_diff and Q. The prediction is low in capacitance by about 4 fF, and its bank switches conduct 14% less than the drawn ones, because the tables are swept in 1 µm fingers and the switches are drawn in 2 µm fingers.

The tank's Q of about 4 at band 3 is set by the bank, not by the inductor (Q of 12.6 at 19.2 GHz, tt). The least significant bit has 38 fF in series with about 67 Ω of switch, so its own Q is about 3. With a cross-pair g_m of 4.66 mS per side against G_se = 2/R_diff = 7.1 mS, the coupling pair (4.66 mS) still clears the ring's threshold of (G_se − g_mx)/cos 22.5° = 2.7 mS at this point, but the margin is thin and the bank switches are the first thing that valphi's sizing must widen.

## Sign-off state

From `signoff run signoff/lcvco16.toml` on this machine:

| Item | Result |
|---|---|
| DRC (kit's KLayout deck) | no violation, 6 s to 9 s |
| LVS (kit's KLayout deck, because of the inductor) | 25 devices and 12 ports match, 5 s to 12 s |
| pex (our extraction, `doc/extraction.md`) | pass, 216.2 fF of wiring against 221.3 fF in Magic's own run |
| area | 150.44 µm × 200.44 µm, 30154 µm² |
| guard-ring rule | pass; the `no_guard_ring` fault is caught |

The four dummies are shorted devices, so LVS drops them from the count.

## Known weak points

- The bank switches limit the tank's Q (see above).
- The gate pads of every device sit on its left, so the two sides of the stage are not mirror images. The tank-node symmetry check of the ring will measure what that costs.
- The tail current is 6.5% below its target at tt (see above). valphi will size the reference and the tails from the tables.
- The p+ ring is a closed loop around the coil with the resistance of salicided active only. Its effect on L and Q belongs in the inductor model and the coupling study of the ring.
