# lcvco16

`lcvco16` is the eight-stage differential LC ring VCO near 19.2 GHz whose sixteen tank nodes are the sixteen LO phases. Eight `lcvco16_stage` cells (`doc/lcvco16_stage.md`) form a ring with a crossed closure. Around them sit the mirror that makes the tails' gate line, the divider that makes the plates' off level with the inverters that make the band complements at that level, and the two-site start kick. Every size comes from the design point that `valphi size` writes (`design/lcvco16.toml`, `doc/size.md`), which xschem reads through `build/design/lcvco16.tcl`. `make netlist` writes the schematic `xschem/lcvco16.sch` to `build/netlist/lcvco16.spice` as the subcircuit `lcvco16`, followed by the stage's subcircuit.

## Circuit

| Block | Devices | Size (sized point) | From | Connection |
|---|---|---|---|---|
| stages | X0 to X7, `lcvco16_stage` | see `doc/lcvco16_stage.md` | | stage *k* takes `inp`/`inn` from stage *k*−1's `outp`/`outn`, stage 0 takes them from stage 7's `outn`/`outp` |
| input diode | MN0, `sg13_lv_nmos` | 10 µm / 0.5 µm, 5 fingers | `[mirror] w, l, ng` | drain and gate on `ibias` |
| line mirror | MN1, `sg13_lv_nmos` | 150 µm / 0.5 µm, 75 fingers | `[mirror] w, ng` times `ratio` (15) | gate on `ibias`, drain on `pbias` |
| PMOS mirror | MP0, MP1, `sg13_lv_pmos` | 178 µm / 0.5 µm, 89 fingers | `[mirror] pw, pl, png` | MP0 diode on `pbias`, MP1 from `vdd` to `nbias`, wells on `vdd` |
| reference | MREF, `sg13_lv_nmos` | 156 µm / 0.5 µm, 78 fingers | `[reference]` | gate on `nbias`, drain on `nref` |
| replica switch | MSR, `sg13_lv_nmos` | 98 µm / 0.13 µm, 49 fingers | `[switch_reference]` | from `nbias` to `nref`, gate on `vdd` |
| plate divider | RT, RB, `rhigh` | 0.5 µm × 1.41 µm and 0.5 µm × 18.66 µm | `[plate]` | RT from `vdd` to `vplate`, RB from `vplate` to `vss` |
| band complements | MPB*k*, MNB*k* (*k* = 0 to 2) | PMOS 2 µm, NMOS 1 µm, L = 0.13 µm | `[logic]` | inverter from `band`*k* to `bandb`*k*, PMOS source on `vplate`, well on `vdd` |
| kick buffers | MPK1 to MPK8, MNK1 to MNK8 | first inverter PMOS 2 µm, NMOS 1 µm; then 6, 12 and 10 times that in fingers of it; L = 0.13 µm | `[logic]`, `[kick] chain1` to `chain3` | on `vdd`, two buffers of four inverters each, `en` to `kick0b`, `kick0c`, `kick0d` and `kick0`, and `en` to `kick4b`, `kick4c`, `kick4d` and `kick4` |
| kick delay | CKD, `cap_cmim` | 1.79 µm × 1.79 µm | `[kick] delay_w, delay_l` | from `kick4b` to `vss` |

`kick0` drives `kp` of stage 0 and `kick4` drives `kp` of stage 4. Every other `kp`, and every `kn`, is tied to `vss`. Every stage shares `nbias`, `en`, `vtune`, `band0` to `band2` and `bandb0` to `bandb2`.

The schematic names the stage's symbol as `lcvco16_stage.sym`, which xschem finds because `make netlist` adds `xschem/` to `XSCHEM_LIBRARY_PATH`. The expressions for MN1 (`[mirror] w` and `ng` times `ratio`) are evaluated by xschem, so the netlist holds numbers.

## Ports

| Pin | Direction | Function |
|---|---|---|
| `vdd` | inout | 1.2 V supply, coil centre taps |
| `vss` | inout | ground and substrate |
| `ibias` | in | bias current into the pin, 100 µA (`[bias] ibias`) |
| `en` | in | enable, high runs the ring, its rising edge fires the kick. It carries about 1.0 pF of gate, mostly the stages' enable switches |
| `vtune` | in | varactor control of every stage |
| `band0` to `band2` | in | bank code, 1.2 V logic, high joins the plates of a bit |
| `ph0` to `ph15` | out | tank nodes, `ph`*i* lags `ph0` by *i* × 22.5° in the forward mode |

The ports are in the order `vdd vss ibias en vtune band0 band1 band2 ph0 ... ph15`, in the symbol and in the subcircuit.

## Phase map

In the forward mode each stage lags the one before it by 202.5°, so the `outp` of stage *k* lags `ph0` by *k* × 202.5° modulo 360°. The pins are assigned so that `ph`*i* lags `ph0` by *i* × 22.5°.

| Stage | `inp` | `inn` | `outp` | `outn` | Lag of `outp` |
|---|---|---|---|---|---|
| 0 | `ph7` | `ph15` | `ph0` | `ph8` | 0° |
| 1 | `ph0` | `ph8` | `ph9` | `ph1` | 202.5° |
| 2 | `ph9` | `ph1` | `ph2` | `ph10` | 45° |
| 3 | `ph2` | `ph10` | `ph11` | `ph3` | 247.5° |
| 4 | `ph11` | `ph3` | `ph4` | `ph12` | 90° |
| 5 | `ph4` | `ph12` | `ph13` | `ph5` | 292.5° |
| 6 | `ph13` | `ph5` | `ph6` | `ph14` | 135° |
| 7 | `ph6` | `ph14` | `ph15` | `ph7` | 337.5° |

## Operation

The tails of all eight stages hang on one gate line:

- `ibias` flows into the diode MN0, and MN1 copies it 15 times (`[mirror] ratio`, 1.5 mA, `[bias] line_current`) out of the PMOS diode MP0.
- MP1 mirrors that current into MREF, whose gate is `nbias`, the line to the sixteen tails.
- MREF takes its current through MSR, a copy of the coupling tail's enable switch scaled by 156/130 and held on, so its drain sits below its gate by a switch drop as a tail's drain sits below its pair.
- Each stage's tails mirror MREF in the ratio of their widths, 32 µm and 130 µm against 156 µm.

The mirror is never switched off, and the stages' enable switches sit on the tails' drain side, so `nbias` stays biased while `en` is low. A start does not wait for the line to charge. The line is only disturbed by the tails' drains as they are switched.

With `band`*k* high, its inverter holds `bandb`*k* at `vss`, and the on switch of bit *k* has both plates at 0 V. With `band`*k* low, the PMOS pulls `bandb`*k* to `vplate`, which holds both plates of the off bit at the plates' level (`[bank] plate_v`, 1.11 V) through the stage's `rhigh` resistors. The PMOS takes its source from `vplate`, so its high level is the plates' level, and its well is on `vdd`. The divider carries about 20 µA. Nothing else draws DC current from `vplate`, so its level is the divider's.

While `en` is low, the enable switches open every tail's path, the tanks rest at `vdd` through their coils, and `kick0` and `kick4` are low. When `en` rises, the tails of every stage conduct at once. A ring that starts from noise alone can end in the backward mode (`doc/ring_model.md`), so the same edge kicks two tanks. Two equal buffers of four inverters are driven from `en` side by side, each inverter after the first several times wider than the one before, so that the kick leaves its buffer as a sharp step. `kick0` steps `outp` of stage 0 through its kick cap, and `kick4` steps `outp` of stage 4 through its own. The MIM CKD loads the middle node of the second buffer and sets the difference between the two edges, which is aimed near 13 ps (`[kick] delay`, a quarter of the forward travel, since 4 × 202.5° is 90° modulo 360°). At that delay the two kicks add in the forward mode and cancel in the backward one. The ring model keeps the forward lead at 2.4 times or more while the delay lies between half and one and a half times the aim (6.5 ps to 19.5 ps). `valphi size` chose CKD from a time-domain model of the buffers on the kit's tables so that the corners' delays sit geometrically centred in that window, and the buffers' widths so that their edges are faster than 1/ω (`doc/size.md`). A difference of two equal buffers, rather than a chain, keeps the inverters' own delay and its spread over corners out of the kick's timing.

## Start-up

`en` must stay low for at least 2 ns before it rises again. The tanks fall from their swing of about 0.45 V a side to the thermal level of about 0.16 mV (√(kT/C) on the 169 fF of a side) in eight time constants of 2Q/ω, which is 2 ns at the 0.25 ns of a tank Q of 13, and this is longer than the 1.4 ns that the tail gate line needs to recover.

## Figures

Every run below used ngspice 45 with the kit's models, the kit's `.spiceinit` with `set num_threads=1`, and `models/inductor3.spice` with the corner's `rsh_tm2` and `rho_sub` from `signoff/lcvco16.limits.toml`. The testbench fed `ibias` with 100 µA from `vdd`, so the supply current includes it. Runs marked "extracted" replace xschem's stage subcircuit with `build/extracted/lcvco16_stage.spice`, as `benches/stage_tank.py` does. The others use the netlist as drawn, whose stage has no wiring.

Operating point of `build/netlist/lcvco16.spice` at tt, 27 °C, `vdd` = 1.2 V, `vtune` = 0.6 V, band code 1, against `valphi predict --corner tt --band 1 --vtune 0.6` and the tail currents of its bias model:

| Figure | `en` high | `en` low | valphi |
|---|---|---|---|
| supply current | 16.10 mA | 3.21 mA | 16.12 mA |
| `nbias` | 0.4567 V | 0.4567 V | |
| `nref` | 0.4190 V | | |
| `vplate` | 1.1107 V | 1.1107 V | 1.11 V |
| `bandb0`, `bandb1`, `bandb2` | 0 V, 1.1107 V, 1.1107 V | same | |
| cross tail, each stage | 0.3186 mA | 0 | 0.3188 mA |
| coupling tail, each stage | 1.2936 mA | 0 | 1.2944 mA |
| MN1, MREF | 1.5396 mA, 1.5475 mA | same | MREF 1.5474 mA |

The line runs 3% above the 1.5 mA of `[bias] line_current`, because MN1 and MP1 see larger drain voltages than their diodes (0.52 V against 0.46 V, and 0.74 V against 0.68 V). valphi's bias model reads each copy of the mirror at its own drain voltage and MREF at the drain that MSR leaves it, and `valphi size` sets the tails' widths with that line. The cross tail carries 1% less than its 0.322 mA because its width is a whole number of 2 µm fingers.

Kick delay and edges, the whole ring with `en` rising from 0 to 1.2 V in 10 ps at 0.1 ns, 400 ps at 0.2 ps maximum step, each corner at its band code and `vtune` = 0.6 V (ss at 85 °C with `mos_ss`, `res_wcs`, `cap_wcs`, ff at 0 °C with `mos_ff`, `res_bcs`, `cap_bcs`), from the 50% point of `kick0` to that of `kick4`, and each output's 10% to 90% rise as one pole (over ln 9) (`tests/test_kick.py`; `doc/studies/kick_edge.py build/studies/kick_edge5`, 2026-12-20):

| Figure | tt | ss | ff | aim |
|---|---|---|---|---|
| `kick0` to `kick4`, as drawn | 11.0 ps | 16.1 ps | 7.8 ps | inside 6.5 ps to 19.5 ps, geometrically centred |
| valphi's buffer model | 11.0 ps | 16.0 ps | 7.8 ps | |
| `kick0`, `kick4` 10% to 90%, as drawn | 13.3 ps, 13.4 ps | 16.3 ps, 16.4 ps | 11.1 ps, 11.2 ps | |
| as one pole, as drawn | 6.1 ps, 6.1 ps | 7.4 ps, 7.5 ps | 5.1 ps, 5.1 ps | below 1/ω (8.29 ps at 19.2 GHz) |
| as one pole, valphi's model with 3 fF of wiring | 5.7 ps | 6.9 ps | 4.7 ps | |

The shortest and longest delays lie 1.20 and 1.21 times inside the window's edges. The tests hold each drawn delay inside the window and within 35% of valphi's figure, their geometric mean within 5% of the window's, each edge below 1/ω at 19.2 GHz, and the model's edge at tt within 0% to 30% of ngspice's.

**The kick's edge.** RV4-2 asks for a kick edge faster than 1/ω. The buffers of two inverters that the ring had before (`[logic]` widths, 1.79 µm delay MIM) gave time constants of 10.5 ps and 12.2 ps at tt, 13.8 ps and 15.6 ps at ss and 8.1 ps and 9.3 ps at ff (`doc/studies/kick_edge.py build/studies/kick_edge`, 2026-12-20), and making their second inverter wider did not help in valphi's model: the second inverter switched on the slow ramp of the first node, which carries the delay MIM. Two more inverters sharpen that ramp. With the kick cap alone as load, the drawn ring (the deck of `tests/test_kick.py` on copies of the netlist with the second to fourth inverters set to each chain, `doc/studies/kick_chains.py build/studies/kick_chains`, 2026-12-20, with the delay MIM of the design point) gave, `kick0` and `kick4` alike within 0.1 ps:

| Second to fourth inverter, in logic inverters | one pole at tt | at ss | valphi's model at tt, ss (no wiring) |
|---|---|---|---|
| 2, 4, 8 | 8.2 ps | 10.1 ps | 6.6 ps, 8.2 ps |
| 1, 2, 3 | 8.6 ps | 10.7 ps | 6.9 ps, 8.5 ps |
| 2, 3, 4 | 7.4 ps | 9.1 ps | 6.3 ps, 7.6 ps |
| 2, 4, 4 | 6.9 ps | 8.6 ps | 6.0 ps, 7.3 ps |
| 2, 4, 3 | 7.0 ps | 8.7 ps | 5.9 ps, 7.4 ps |
| 3, 6, 4 | 6.3 ps | 7.8 ps | 5.6 ps, 6.8 ps |
| 3, 6, 6 | 6.5 ps | 8.0 ps | 5.6 ps, 6.9 ps |
| 4, 8, 6 | 6.1 ps | 7.5 ps | 5.4 ps, 6.6 ps |
| 6, 12, 10 (drawn) | 6.1 ps | 7.4 ps | 5.3 ps, 6.5 ps |

A last inverter wider than the one before it mostly loads itself: the kick cap is a few femtofarads. Over the first eight chains, which were first run from edited copies of the netlist and then by the script, with the same results within 0.1 ps, ngspice's edge lies 12% to 26% above the model's, 19% on the mean, and the model ranks the chains as ngspice does. `valphi size` takes the first chain of its list (by total width) whose model edge at ss, times 1.19, is below 1/ω at 19.2 GHz, with 3 fF of kick wiring that the schematic does not have: 6, 12 and 10, whose drawn edges are in the table above.

With the stronger buffers the kicked stages also lost most of the step error that the schematic ring had kept at tt and ss: the ring bench gave 0.049° at tt and 0.067° at ss, against 0.275° and 0.336° with the buffers of two inverters, both with the common-source capacitor at 427 fF (`signoff sim ... ring --schematic`, 2026-12-20). A kick cap on a weak driver is a load on stages 0 and 4 that the other stages, whose kick caps sit on still lines, do not have.

A stop of the ring with the extracted stage put in by hand, at tt with the design point before the replica switch and before the tails were resized for the mirror, had `en` high from 0.1 ns to 2.1 ns and 5 ns in all. The tanks decayed with a time constant of 180 ps and reached 0.2 mV 1.54 ns after `en` fell. `nbias` dropped to 0.389 V as `en` fell and was back within 1% of 0.455 V 1.5 ns later. The same run started forward at 19.57 GHz, against 21.48 GHz for the ring as drawn, which carries none of the 25 fF a side of tank-node wiring.

**Band codes on the ring with the extracted stage.** The `ring` deck that `signoff sim signoff/lcvco16.toml ring --schematic --corner ss` wrote on 2026-12-21 at commit 26a27a7 was run extracted, with the corner's model sections, temperature, `rsh_tm2` and `rho_sub` set for each condition, the band bits and `vtune` from ideal sources, and 4.5 ns from rest at a 1 ps maximum step. The frequency is read from the rising zero crossings of `ph0` − `ph8` over the last 1.2 ns, and those of `ph5` alone agree within 0.03%. The decks were written by a script outside the repository, which is not kept. Each code's span from `vtune_lo` to `vtune_hi` (0.2 V and 1.0 V):

| Condition | Code 0 (GHz) | Code 1 (GHz) | Code 2 (GHz) | Corner's code |
|---|---|---|---|---|
| tt, 0 °C | 18.060 to 19.557 | 17.755 to 19.181 | 17.442 to 18.797 | 1 |
| tt, 27 °C | 18.050 to 19.552 | 17.748 to 19.178 | 17.438 to 18.797 | 1 |
| tt, 85 °C | 18.023 to 19.523 | 17.726 to 19.157 | 17.421 to 18.783 | 1 |
| ss, 0 °C | 18.069 to 19.517 | 17.718 to 19.086 | 17.362 to 18.651 | 1 |
| ss, 85 °C | 18.006 to 19.478 | 17.664 to 19.058 | 17.319 to 18.633 | 1 |
| ff, 0 °C | 17.979 to 19.556 | 17.718 to 19.237 | 17.450 to 18.907 | 2 |
| ff, 85 °C | 17.971 to 19.512 | 17.717 to 19.203 | 17.455 to 18.882 | 2 |

19.2 GHz lies above the span of the corner's own code at every condition. The top of that span lies 0.10% to 0.22% below 19.2 GHz at tt, 0.59% and 0.74% below at ss and 1.52% and 1.66% below at ff. Code 0 holds it at every condition, 1.45% (ss, 85 °C) to 1.86% (tt, 0 °C) inside its span by the measure of `valphi size` (the smaller of 19.2 GHz over the low end and the high end over 19.2 GHz, less one), against the 3% that the sizing aims at. Code 1 holds it at ff only, by 0.19% at 0 °C and 0.01% at 85 °C. At a 0.5 ps step the top of each corner's code and of code 1 at ff rose by 0.06% to 0.08%. Two of them were also run at 0.25 ps and rose by 0.02% more: the top of code 1 then lies 0.02% below 19.2 GHz at tt and 0 °C, and 0.11% above it at ff and 85 °C. No verdict above changes with the step.

Runs made the same way at each corner's code and `vtune` = 0.6 V gave 18.670, 18.559 and 18.358 GHz at tt (27 °C), ss (85 °C) and ff (0 °C), where `valphi predict --corner C --band B --vtune 0.6 --parasitics design/parasitics.toml` gives 19.318, 19.098 and 19.166 GHz. valphi lies 2.9% to 4.4% high, inside the 10% of `accuracy_f`, but enough that no corner's code reaches 19.2 GHz.

## Benches

Three benches run the whole ring, each from its own testbench, and each is a `[[bench]]` of `signoff/lcvco16.toml`. `make benches` netlists the testbenches to `build/benches/`, and each bench's post script turns what its deck writes into figures of the specification.

| Bench | Testbench | Post script | Runs at | Rows |
|---|---|---|---|---|
| `ring` | `xschem/lcvco16_ring_tb.sch` | `benches/ring.py` | the corners and the 40 mismatch samples | `phase_step`, `phase_step_mc`, `start_mode_mc`, `start_time`, `start_time_mc`, `swing`, `core_current`, the three accuracy rows |
| `start` | `xschem/lcvco16_start_tb.sch` | `benches/start.py` | the corners | `start_mode` |
| `stress` | `xschem/lcvco16_stress_tb.sch` | `benches/stress.py` | the corners | `stress_vgs`, `stress_vds` |

Every testbench feeds `vdd` from the corner's supply and drives 100 µA from `vdd` into `ibias`, so the supply current includes the bias branch. `en` rises at 0.1 ns in 10 ps, and each phase output carries `cload`. No corner name reaches a deck, so the `ring` and `start` decks pick the corner's band code from the design point's `[band]` table by the coil's sheet resistance (`rsh_tm2` above 12.75 mΩ/sq is ss, below 9.25 mΩ/sq is ff, tt between), with `vtune` at the middle of `vtune_lo` and `vtune_hi`. Their post scripts check the code that ran against `[band]` for the corner that signoff names, so a new corner cannot pass with a wrong code. Every run starts from rest with the kick, writes the points that ngspice computed (no output grid), and steps at most the step that the accuracy study under *Run time* chose.

### ring

One transient of 6 ns from rest, after an operating point. A pair of identical NMOS diodes at `vdd`/2 carries exactly equal currents at a corner and unequal ones in a mismatch sample, so the deck tells the two apart after the operating point and steps at most 1 ps at a corner and 2.5 ps in a sample. The window carries no noise source: a sample's start is set by its mismatch and the kick, and the `start` bench holds the noise starts.

| Figure | Definition |
|---|---|
| `forward` | 1 where the lags of `ph0` to `ph15` behind `ph0` rise in pin order from 0 to below 360° and every output swings 50 mV or more |
| `order_margin_deg` | smallest of the sixteen steps in pin order, the step from `ph15` back to `ph0` + 360° included |
| `step_err_deg` | largest deviation of those steps from 22.5° |
| `t90_ns` | from the 50% point of `en` until every output's envelope (half its peak-to-peak over one period) stays above 90% of its mean over 5 ns to 6 ns |
| `swing_min_vpk` | smallest fitted amplitude of `ph`*k* − `ph`*k*+8 |
| `idd_ma` | mean supply current over the fit's periods |
| `f_ghz` | fitted frequency |
| `pred_err_f_pct`, `pred_err_idd_pct`, `pred_err_swing_pct` | 100 · \|predicted − simulated\| / simulated, with `valphi.predict.predict` at the corner, band code and `vtune` of the window |

Phases, frequency, swing and current come from a least-squares fit of one frequency to all sixteen outputs over the last ten periods before 6 ns. Where a step moves more than 0.5° between the fit that ends at 5 ns and the one that ends at 6 ns, the phases have not settled. The script then prints neither `step_err_deg` nor `order_margin_deg` and says why in its log, and signoff fails `phase_step` for the missing figure. The other figures stand, because the order, the envelope, the swing and the current do not rest on settled steps.

### start

At each corner, eight starts from rest with independent thermal states, then one recovery from the backward mode, each at a 2.5 ps step. `forward` is printed for each of the nine runs, with the definition above over the last ten periods of the run.

| Run | Length | Written to |
|---|---|---|
| operating point (the rest state) | | `start_op.txt` |
| start *k* from rest, *k* = 1 to 8 | 1.5 ns | `start1.txt` to `start8.txt` |
| recovery from the backward mode | 6.1 ns | `start_recovery.txt` |

- The thermal noise is a random thermal state of the tanks at the enable edge, not seeded noise sources. Each tank node takes two triangular charge impulses 13 ps apart (a quarter period) that end 23 ps before `en` rises, with charges of σ = √(kT·C) at 300 K and C = 166 fF, the capacitance of a tank side behind valphi's thermal amplitude at tt (158 µV). Every tank then holds a random state of kT on average, the state of a tank that has rested with `en` low. The 256 normal draws of the eight starts are taken from one fixed seed (`rndseed` = 11) before the first `reset`, which would reseed the stream.
- The state costs 6 breakpoints a start. Seeded sources held each 1 ps cost a breakpoint every picosecond and about twice the time points of a run without them (see *Run time*), and the state at the edge decides the start in the same way: after the edge every mode grows from what the tanks hold, and noise injected later is amplified less. The former all-in-one deck's noise starts (sources held 1 ps for the whole start) were forward at every corner, as these are.
- Each start begins with `reset`, which restores the operating point from rest. The post script fails a start whose outputs do not begin within 1 mV of that operating point, a start whose tank nodes lie within 10 µV of rest 10 ps before the middle of the `en` edge (no draw taken), and two starts whose states before the edge lie within 1 µV of each other.
- The recovery run drives 2 mA pulses into the sixteen outputs in the backward order at 19.2 GHz for 20 periods from 0.3 ns, with `en` already high. The post script requires the backward mode over the ten periods before `en` falls at 2.1 ns. `en` then stays low for the 2 ns of the start-up rule above, rises at 4.1 ns, and the ring must end forward at 6.1 ns. In the eight starts the pulses sit after the run's end, because their edges cut the time step even at zero current.

### stress

At each corner, two runs of 4 ns from rest at a 1.5 ps step at the band code that `valphi size` names as worst for device stress (`[stress] band`), the first at `vtune_lo` and the second at `vtune_hi`. After a band step the plates take up to about 110 ns to return to their levels (*The second mode at ff*), so each point starts from rest at its own setting.

| Figure | Definition |
|---|---|
| `vgs_max_v` | largest gate voltage against either end of the channel, over every MOS device of the ring and both runs |
| `vds_max_v` | largest drain-source voltage, over every MOS device of the ring and both runs |

ngspice cannot pick vectors by pattern, and an extracted cell names its inner nets after their place. At the end of the deck, `benches/stress.py --nets` lists every drain, gate and source net of every MOS device under `x1` from the netlist that the run used (`cells.spice`) and writes the `wrdata` commands that the deck then sources (`stress1_nets.txt`, `stress2_nets.txt`). A cell inside the ring that is neither a MOS device, a known passive nor a subcircuit of the netlist fails the run, so no device is missed. The gate is taken against both ends of the channel because netlists order drain and source as they please, and each extreme is refined by a parabola through the samples next to it.

### Failures

Each post script fails the run, with a one-line reason and no figures, for a missing, empty or truncated file, a file that ends before its run's stop time, a line that does not parse and a value that is not finite. Besides:

- `ring` fails an envelope that moves more than 2% over the last nanosecond of the window, a window at another band code than the design point's, a matched pair that disagrees with signoff's seed, and a missing or failing `valphi.predict`.
- `start` fails a start away from rest, a start without its draw, two starts with the same draw, a recovery run that was not backward before `en` fell, a run at another band code, and a mismatch sample.
- `stress` fails a run whose device voltages still move more than 5 mV between its last two half nanoseconds, a run at another band code or more than 1 mV from its end of the tuning range, unknown `vtune_lo` or `vtune_hi`, and a mismatch sample.

## Results on the schematic

Runs: the `signoff run signoff/lcvco16.toml` inside `.ci/run` of commit 755d0c8 on a clean clone with an empty HOME on two cores, on 2026-12-20 (`build/signoff/lcvco16/spec/ring`, `start` and `stress`). Until the ring is laid out, `signoff run` runs the schematic, as `signoff sim signoff/lcvco16.toml BENCH --schematic --corner C` does. ngspice runs the netlist as drawn, whose stages carry no wiring, so the ring runs 0.6 GHz to 1.1 GHz above 19.2 GHz (`f_ghz`). With the extracted stage it runs lower, and no corner's code reaches 19.2 GHz (*Figures*).

| Figure | Bench | tt | ss | ff | Row |
|---|---|---|---|---|---|
| `forward`, window | `ring` | 1 | 1 | 1 | |
| `forward`, eight starts and recovery | `start` | 1 in all nine | 1 in all nine | 1 in all nine | at least 1 |
| `order_margin_deg` | `ring` | 22.45 | 22.45 | 22.32 | |
| `step_err_deg` | `ring` | 0.047 | 0.066 | 0.184 | at most 2 |
| `t90_ns` | `ring` | 0.707 | 0.963 | 0.610 | at most 5 |
| `swing_min_vpk` | `ring` | 0.952 V | 0.821 V | 1.050 V | at least 0.6 V |
| `idd_ma` | `ring` | 16.49 | 15.64 | 17.60 | at most 30 |
| `f_ghz` | `ring` | 20.316 | 20.241 | 19.834 | |
| `pred_err_f_pct` | `ring` | 2.76 | 1.91 | 3.88 | at most 10 |
| `pred_err_idd_pct` | `ring` | 2.24 | 2.16 | 1.84 | at most 10 |
| `pred_err_swing_pct` | `ring` | 9.11 | **12.88** | 4.33 | at most 10 |
| `vgs_max_v` | `stress` | 1.447 | 1.392 | 1.508 | at most 1.65 (stretch) |
| `vds_max_v` | `stress` | 1.289 | 1.295 | 1.278 | at most 2.0 (stretch) |

`accuracy_swing` misses at ss and stands in `signoff/pending` with this figure. Every other row is met at all three corners, `phase_step` with it: the common-source capacitor damps the second mode that kept ff from settling before (*The second mode at ff*), and the kick buffers of four inverters took most of the step error at tt and ss (*The kick's edge*). Against the commit before those two changes (01f9bf2 and 3853f0b: 0.332° and 0.410° at tt and ss and no figure at ff; `t90_ns` 0.535, 0.797 and 0.461 ns; `swing_min_vpk` 0.933, 0.804 and 1.027 V), the capacitor on the common source slows the start by 0.15 ns to 0.17 ns, because it charges through the tail at enable, and the swing rose by 1% to 2%.

The same `signoff run` ran the 40 mismatch samples at tt. All 40 were forward, with the smallest step at least 21.60°. `step_err_deg` ran from 0.31° to 1.19°, mean 0.649° and standard deviation 0.203°, so mean plus three sigma is 1.257° against the 4° of `phase_step_mc`. `t90_ns` ran from 0.710 ns to 0.758 ns, `swing_min_vpk` from 0.936 V to 0.977 V and `idd_ma` from 16.00 mA to 17.01 mA. No sample failed the phase settling test.

The device voltages by device, read from the same runs' `stress1_nets.txt` and `stress2_nets.txt` with `stress_by_device` of `benches/stress.py`:

- The largest gate voltage is on a varactor at the stress point at `vtune_lo` at every corner (1.446 V, 1.391 V and 1.508 V at tt, ss and ff). valphi put its worst point at code 0 and `vtune_hi` with 1.60 V (`[stress]`); that run gave 1.401 V, 1.374 V and 1.425 V, on an off bank switch.
- The largest drain-source voltage, 1.28 V to 1.29 V, is on the PMOS of the last inverter of the buffer that drives `kick0`: the tank's swing reaches that buffer's output through the kick capacitor. With the weaker buffers before, the NMOS of that buffer saw 1.41 V to 1.42 V.

valphi's stress model holds the varactor, bank switch and pair devices, not the kick buffers.

The tail gate line `x1.nbias`, read from `stress1_nets.txt` of the runs of commit 01f9bf2 (a start from rest at the stress band code), rose 90.1, 95.0 and 90.2 mV above its level before `en` within 13 ps of the edge and was back within 1% of that level for good 1.20, 1.43 and 1.12 ns after the edge's 50% point (tt, ss, ff), against valphi's 82.9, 87.2 and 83.5 mV and 1.1, 1.3 and 1.1 ns (`valphi ring --design design/lcvco16.toml --parasitics design/parasitics.toml`).

### valphi predict against the schematic ring

`valphi predict --corner C --band B --vtune 0.6` with each corner's code (1, 1, 2). The bench's post script makes the same call and prints the errors above.

| Figure | tt: valphi | tt: ring | ss: valphi | ss: ring | ff: valphi | ff: ring |
|---|---|---|---|---|---|---|
| frequency | 20.876 GHz | 20.345 GHz | 20.628 GHz | 20.266 GHz | 20.604 GHz | 19.860 GHz |
| core current | 16.12 mA | 16.48 mA | 15.30 mA | 15.63 mA | 17.28 mA | 17.61 mA |
| smallest swing | 0.865 V | 0.933 V | 0.715 V | 0.804 V | 1.004 V | 1.027 V |

valphi predicts the frequency 2% to 4% high and the current 2% low at every corner. It predicts the swing low by 7% at tt and 11% at ss, but by only 2.2% at ff. About 2.5 points of the swing error come from the current: the tails carry more while the ring oscillates (16.48 mA against 16.10 mA at rest at tt) and valphi's balance holds the tails at their rest current. The rest is not found. It is largest where the tank loss is highest (ss), which points at the loss model, as does `valphi:tank_loss`.

## Comparisons

The comparisons below read the tt run of `signoff sim signoff/lcvco16.toml ring --schematic --samples 4` on 2026-12-20 (copied to `build/studies/steps_source`), whose figures were 20.345 GHz, `step_err_deg` 0.332, `t90_ns` 0.535, `swing_min_vpk` 0.9327 V and `idd_ma` 16.479, and the stress points of the same day's accuracy study at the bench's 1.5 ps step (`build/studies/steps/stress/C/1.5p`).

**Sine fit against crossings.** `doc/studies/ring_measures.py build/studies/steps_source/lcvco16.sim.ring/spec/ring/tt` reruns that run's deck to 3 ns at a 0.05 ps step and output grid, and reads each output's lag behind `ph0` from its upward crossings of its own mean over the last ten periods:

| Reading at 3 ns | Frequency | Step error by the fit | Step error by crossings |
|---|---|---|---|
| 0.05 ps run | 20.3588 GHz | 0.586° | 0.775° |
| bench's window (1 ps step) | 20.3437 GHz | 0.555° | 0.735° |

The fit and the crossings differ by 0.330° at most on one output, at the 0.05 ps step. The crossings see the second harmonic, which the fit of one frequency leaves out, so the bench keeps the fit. The bench's step moves a fitted lag by 0.068° at most and a crossing by 0.109° at most. At 3 ns the phases are still settling (0.332° at 6 ns).

**`t90_ns` by hand.** The same study prints the extrema of the slowest output, `ph5`, whose peaks over 5 ns to 6 ns lie between 1.6015 V and 1.6029 V and whose troughs lie between 0.6238 V and 0.6261 V. Its final half swing is (1.6022 − 0.6250)/2 = 0.4886 V, and 90% of it is 0.4398 V. Half the peak-to-peak of consecutive extrema is 0.4326 V for the trough at 618 ps and the peak at 646 ps (centred at 632 ps) and 0.4692 V for that peak and the trough at 666 ps (centred at 656 ps). A straight line between them reaches 0.4398 V at 637 ps, which is 0.532 ns after the 50% point of `en` at 0.105 ns. The script gave 0.535 ns.

**`swing_min_vpk` by hand.** The smallest tank is `ph4` − `ph12`. Its peaks over the last four periods of the window lie between 0.9267 V and 0.9278 V, and its troughs between −0.9293 V and −0.9289 V, so 0.928 V by hand. The fit gave 0.9327 V. The fit is the fundamental, which lies 0.5% above the peak of the wave with its harmonics.

**`vgs_max_v` by hand.** The worst device at tt and ff is a varactor at the stress point at `vtune_lo` (0.2 V), whose gate is a tank node and whose channel ends are both `vtune`. The highest tank node sample in `stress1_nets.txt` is 1.6321 V at tt and 1.6973 V at ff, so 1.4321 V and 1.4973 V by hand, against the figures' 1.4337 V and 1.4973 V, which the script takes from a parabola through the samples around the peak. At `vtune_hi` the worst device at tt is the NMOS of the kick buffer that drives `kick0` (1.408 V from drain to source), and at ff an off bank switch (1.438 V from gate to drain).

**`idd_ma` against the operating point.** The operating point with `en` high gives 16.10 mA (see *Figures*), and the window's mean is 16.48 mA at tt. The 2.4% between them is the tails' rise while the ring oscillates, which is also in the swing error above.

**`pred_err_*` by hand.** At tt, |20.876 − 20.345| / 20.345 = 2.61%, |16.12 − 16.479| / 16.479 = 2.18% and |0.8654 − 0.9327| / 0.9327 = 7.22%, as the post script of this commit prints from that run's files (2.609, 2.178 and 7.221; the run itself printed 2.180 before the supply current became a mean over time).

## The second mode at ff

The ff corner run fails the bench's phase settling test, while tt and ss pass it. The cause is a second oscillation: at ff the 247.5° mode, 6.3% above the forward mode in frequency, is not put down by the forward mode and runs beside it. Its beat with the forward mode is the pattern of one cycle around the ring that the phase steps showed, and the growth of the step error is its growth. The plan took it for a slow mode of the bank plates; the runs below show that the plates' DC levels take no part.

The stage now carries a capacitor on the coupling pair's common source, which damps the mode at every corner, code and tuning voltage run (*The common-source capacitor* and *The sized point with it*, below). The runs before it were made on the stage without it.

**How it was read.** `doc/studies/slow_mode.py` reruns a corner run's deck of the ring bench for longer with every stage's tank nodes and plates kept, on a copy of the stage changed by its options, at the bench's 1 ps step. Its `read` fits two modes and their products over 2 ns every 2 ns, and prints the frequency, amplitude (the mean over the sixteen outputs, a side) and step of the mode above the forward one, and its growth rate from a line through the log of its amplitude between 4 ns and 12 ns. A second reading of the as-sized run by the method of `valphi.slow` (the stages' pattern of the mode, a band around the forward frequency, 1 ns windows) gave +0.075 /ns against the fit's +0.078 /ns. The runs were made on 2026-12-20 from the corner runs of `signoff sim signoff/lcvco16.toml ring --schematic --corner C --samples 0`, copied to `build/studies/runs/C`:

    .venv/bin/python doc/studies/slow_mode.py ring build/studies/runs/ff build/studies/plates/ff_sized 40
    .venv/bin/python doc/studies/slow_mode.py ring build/studies/runs/ff build/studies/plates/ff_holdoff 20 --hold-off
    .venv/bin/python doc/studies/slow_mode.py read build/studies/plates/ff_sized --from 4 --to 12

and so on for each line of the table, with the option it names.

| Run (ff, band code 2, vtune 0.6 V unless named) | Second mode: growth, 4 to 12 ns | its amplitude, first fit to last | step error at 6 ns, 20 ns (40 ns) |
|---|---|---|---|
| as sized, 40 ns | +0.078 /ns | 18.0 mV at 4 ns to 58.0 mV at 40 ns | 1.98°, 4.20° (4.82°) |
| off bits' plates held at their DC level (`--hold-off`) | +0.078 /ns | 18.0 to 48.5 mV | 2.03°, 4.18° |
| on bit's plates held at their DC level (`--hold-on`) | +0.078 /ns | 18.0 to 48.7 mV | 1.98°, 4.14° |
| on bit's plate resistors ten times shorter | +0.074 /ns | 17.8 to 46.6 mV | 1.90°, 3.98° |
| off bits' plate resistors ten times shorter | +0.001 /ns | 13.9 to 14.1 mV | 1.29°, 1.32° |
| off bits' plate resistors ten times longer, 40 ns | −0.008 /ns | 14.6 to 11.6 mV | 1.34°, 1.29° (1.13°) |
| off bits' plate loss ten times, DC path as drawn (`--loss-off 10`) | −0.023 /ns | 13.0 to 9.1 mV | 1.14°, 0.86° |
| varactors replaced by linear 34.34 fF (`--varactor`) | −0.32 /ns | 0.53 to 0.02 mV | 0.195°, 0.206° |
| lag resistors half as long | +0.109 /ns | 53.5 to 135.4 mV | 8.66°, 12.13° |
| lag resistors 1.5 times as long | −0.254 /ns | 5.68 to 0.10 mV | 0.411°, 0.189° |
| lag resistors twice as long | −0.562 /ns | 1.86 to 0.01 mV | 0.185°, 0.181° |
| 100 fF more on each pair's common source | −0.210 /ns | 7.73 to 0.27 mV | 0.475°, 0.205° |
| bias current 0.9 times | +0.091 /ns | 17.9 to 52.7 mV | 2.23°, 4.96° |
| bias current 1.1 times | +0.044 /ns | 17.1 to 32.0 mV | 1.48°, 2.47° |
| vtune 0.2 V | −0.152 /ns | 9.01 to 0.80 mV | 0.584°, 0.169° |
| vtune 1.0 V | −0.41 /ns | 0.90 to 0.02 mV | 0.230°, 0.230° |
| band code 0, the code with the most bits off, 40 ns | −0.003 /ns | 12.9 mV at 4 ns to 11.8 mV at 40 ns | 0.962°, 0.968° (0.947°) |
| tt, as sized, 40 ns | −0.47 /ns | 3.0 mV at 4 ns to 0.07 mV at 12 ns | 0.321°, 0.276° (0.309°) |
| ss, as sized, 40 ns | below 0.1 mV by 8 ns | 2.4 mV at 4 ns | 0.376°, 0.388° (0.396°) |
| tt, band code 0 | −0.61 /ns | 2.7 mV at 4 ns to 0.06 mV at 10 ns | 0.336°, 0.289° |
| ss, band code 0 | below 0.1 mV by 8 ns | 2.3 mV at 4 ns | 0.443°, 0.450° |

With the lag resistors twice as long, the same reading at the other conditions tried (20 ns each):

| Run, lag resistors twice as long | Second mode | step error at 6 ns, 20 ns | forward amplitude a side (as sized) |
|---|---|---|---|
| ff, band code 2, vtune 0.6 V | below 0.1 mV by 10 ns | 0.185°, 0.181° | 0.459 V (0.510 V) |
| ff, vtune 0.2 V | below 0.1 mV by 8 ns | 0.124°, 0.144° | 0.438 V (0.484 V) |
| ff, vtune 1.0 V | below 0.1 mV by 6 ns | 0.159°, 0.164° | 0.475 V (0.566 V) |
| ff, band code 0 | below 0.1 mV by 8 ns | 0.174°, 0.170° | 0.464 V (0.526 V) |
| ff, band code 7 | below 0.1 mV by 10 ns | 0.244°, 0.208° | 0.465 V |
| tt, band code 1 | below 0.1 mV by 8 ns | 0.228°, 0.229° | 0.410 V (0.471 V) |
| ss, band code 1 | below 0.1 mV by 6 ns | 0.309°, 0.324° | 0.336 V (0.407 V) |

Twice the lag puts the mode down at every condition tried, and the step error moves by at most 0.04° between 6 ns and 20 ns. It costs 10% to 17% of the swing, which at ss takes the differential swing to about 0.67 V, below the 0.72 V that the sizing holds, so the tails would have to grow by about a fifth.

A rate near zero is a mode that neither dies nor grows within the run. Where the mode falls to the fit's floor (0.01 mV to 0.1 mV) the line through its amplitude is not a rate, so the table gives the time it took.

- The second mode's step is 67.5° per output against the forward mode's 22.5° in every run where it lives, so it is the 247.5° mode of `valphi ring` (20.30 GHz against 19.17 GHz there, 21.12 GHz against 19.88 GHz in the ring). Its product with the forward mode's second harmonic lies at 18.64 GHz with a step of −22.5°. At 58 mV against 510 mV a side it moves each output's phase by up to 6.5° and a step by 4.8°, as measured.
- Holding the plates' DC levels changes nothing, for the off bits or for the on bit. The plates do not take part through their DC levels.
- The off bits' plate resistors act through their loss at the carrier: ten times their loss with the DC path as drawn does what ten times shorter resistors do. Ten times longer resistors, with a tenth of the loss, also leave the mode at 12 mV to 15 mV and decaying slowly; no run here explains that, and it stays open. None of the plate changes kills the mode: each leaves 9 mV to 14 mV of it, and the 0.9° to 1.3° of step error that these runs leave at ff, which the fourth review took for a residual of the schematic (RV4-3), is that remnant.
- The varactors carry it. Replaced by linear capacitors of their large-signal capacitance at the ff swing, they leave no second mode, and the step error at ff falls to 0.2°, below tt's. Driven alone between ideal sines (the deck of `tests/test_slow.py`), the two varactors of a stage present 34.34 fF a side at 0.515 V and 34.49 fF at 0.525 V: their capacitance rises by about 15 fF per volt of swing, which turns every change of a stage's amplitude into a change of its phase. With the bank beside them (`slow_mode.py bank`) the stage's capacitance rose by the same 0.16 fF for the same step. At vtune 0.2 V and 1.0 V the varactor sits elsewhere on its curve, and the mode dies.
- More lag in the coupling path, or more capacitance on the pairs' common sources, also kills it. With the lag resistors 1.5 times as long the step error at ff is 0.19° at 20 ns (but moves 0.22° between 6 ns and 20 ns); twice as long, it is 0.18° at 6 ns and stays. The forward swing at ff drops by 4% and 10%.
- tt and ss put the mode down at their band codes and at code 0, below 0.1 mV by 8 ns to 12 ns.

**After a band step.** A band step is not part of the specification, but a band calibration must wait for the plates. `slow_mode.py ring ... 150 --band-step CODE@3 --step 2.5` steps the code 3 ns into the run, and `read` prints when every plate's mean over ten periods last left 1 mV of its level at the run's end:

| Step | Plates settled within 1 mV | Last plate |
|---|---|---|
| ff, code 2 to 0 (bit 1 turns off) | 112 ns after the step | `ap2` of stage 2 |
| tt, code 1 to 3 (bit 1 turns on) | 44 ns after the step | `an1` of stage 7 |

A bit that turns off is slowest. Its plates start from 0 V, are pulled down to −0.5 V by the gate edge through the switch's own capacitance, and charge up through their `rhigh` resistors from the `bandb` line, which the divider feeds. While they charge, the divider's level sags and every other off plate follows it (down to 0.84 V at ff, 9 ns after the step), and all of them come back together with a time constant of about 18 ns. After the step to code 0 at ff the second mode decayed: at the bench's 1 ps step (40 ns, `--band-step 0@3`) the step error fell from 0.83° at 6 ns to 0.42° at 40 ns, and at 2.5 ps it was gone by 10 ns. The same code started from rest kept 12 mV of the mode after 40 ns. Near its threshold the mode's fate depends on the path and on the step, so these runs give no single verdict for code 0.

**What the plates do.** The `bank` run (`slow_mode.py bank build/studies/runs/ff build/studies/bank_ff`) holds the plates' mean levels over ten periods: a 2% step of the swing moves them by less than 0.5 mV (the fits' own spread), and a 10 mV step of every `bandb` line moves the stage's capacitance by −0.03 fF. From swing to plate to capacitance the plates give less than 0.15 fF per volt of swing, against the varactors' 15 fF. valphi's slow-mode model therefore holds no plate states (`doc/ring_model.md`, *Slow modes*).

**The model against these runs.** `valphi ring --design design/lcvco16.toml` prints the slowest perturbation of the forward state for each corner. For the schematic's conditions (the mirror's tails and no wiring, `valphi.slow.schematic_model`), against the runs above:

| Case at ff | valphi: slowest mode | ring: second mode | model less ring |
|---|---|---|---|
| as sized | −0.832 /ns | +0.078 /ns | −0.91 /ns |
| lag resistors 1.5 times as long | −1.162 /ns | −0.254 /ns | −0.91 /ns |
| lag resistors twice as long | −1.447 /ns | −0.562 /ns | −0.89 /ns |
| vtune 1.0 V | −1.063 /ns | −0.41 /ns | −0.65 /ns |
| band code 0 | −0.762 /ns | −0.003 /ns | −0.76 /ns |

The model moves with the lag as the ring does (−0.33 /ns and −0.61 /ns against −0.33 /ns and −0.64 /ns) but lies about 0.9 /ns more damped than the ring. It predicts the growth at ff as a decay, so the comparison that the plan asks for in *Slow dynamics of the ring* (within a factor of 1.5 in the issue that built it) fails. The comparison of the model with its own ingredients in the time domain holds within 4% (`doc/ring_model.md`). The attempts so far, the two runs added since (vtune 0.2 V and half the lag, which widen the gap to 1.29 /ns) and what is left are in `doc/ring_model.md`, *Slow modes*.

**A trial point with the second mode damped.** A sizing rule tried on 2026-12-20 and not landed (`doc/ring_model.md`, *Slow modes*) had `valphi size` write a point with the lag at 2 × 0.51 µm (101 Ω at tt, 21.3° at the ff tank's resonance on the schematic's stage model against 10.8° as sized) and the tails 42% up (0.458 mA and 1.832 mA, 22.4 mA of core current by valphi), on the wiring of the stage as then drawn. Against the design point of that day it had the cross pair at two halves of 3 µm in 3 fingers and the coupling pair at two halves of 11 µm in 11 fingers, tails of 46 µm and 184 µm, enable switches of 30 µm and 118 µm, the bank at 2.54 µm units with 18 µm of switch a unit and plates at 1.17 V and 9.5 µm of `rhigh`, a 2 mA line and band codes 2, 1 and 3. The code that wrote it did not land, so the point is not kept as a file; it is recorded here only. Its schematic ring, netlisted from it in a copy of the checkout, ran `signoff sim signoff/lcvco16.toml ring --schematic --corner C --samples 0` and, at ff, `slow_mode.py ring` from that run:

| Run of the trial point | `step_err_deg` (ring bench) | Second mode | step error at 6 ns, 20 ns (40 ns) | `swing_min_vpk`, `idd_ma` |
|---|---|---|---|---|
| tt, code 2 | 0.272° | | | 0.941 V, 23.08 mA |
| ss, code 1 | 0.268° | | | 0.823 V, 21.86 mA |
| ff, code 3, 40 ns | 0.183° | 1.35 mV at 4 ns, below 0.06 mV by 6 ns | 0.167°, 0.166° (0.182°) | 1.043 V, 24.66 mA |
| ff, code 0, 40 ns | | 1.51 mV at 4 ns, below 0.05 mV by 6 ns | 0.168°, 0.168° (0.182°) | |
| ff, vtune 0.2 V, 20 ns | | 0.70 mV at 4 ns, below 0.05 mV by 6 ns | 0.143°, 0.157° | |
| ff, vtune 1.0 V, 20 ns | | 0.59 mV at 4 ns, below 0.02 mV by 6 ns | 0.105°, 0.121° | |

Every corner settles, and at ff the step moves by at most 0.02° between 6 ns and 40 ns. The cost is 40% more current than the sized point, and valphi predicts the trial ring's swing 18% to 20% low (`pred_err_swing_pct` 19.9, 18.5 and 18.4), so `accuracy_swing` misses at every corner there: most of valphi's missing swing grows with the lag and the coupling pair, as the coupling gate's loss behind its lag does (`doc/lcvco16_stage.md`, *The coupling gate at the swing*). With the gate at the swing (`doc/studies/gate_capacitance.py build/studies/gate_trial POINT`, with the trial point written to a file), valphi's swing for the trial point was 0.833 V, 0.730 V and 0.954 V, 11.5%, 11.3% and 8.5% low, against 0.754 V, 0.671 V and 0.851 V with the gate at rest.

**The common-source capacitor.** A capacitor from the coupling pair's common source (`sc`) to `vss` damps the mode with the swing unchanged. `slow_mode.py ring build/studies/runs/ff build/studies/cs/NAME 12 --stage-line "Ccsc sc 0 400f"` and so on, on 2026-12-20, from the ff run of the design point as it then was (no such capacitor; band code 2, vtune 0.6 V unless named):

| Added (ideal capacitors) | Second mode: growth, 4 to 12 ns | its amplitude at 4 ns, 12 ns | step error at 6 ns, 12 ns | forward amplitude a side |
|---|---|---|---|---|
| none (as sized, above) | +0.078 /ns | 18.0 mV, growing to 58.0 mV at 40 ns | 1.98° at 6 ns, 4.20° at 20 ns | 0.510 V |
| 200 fF on `sx` (cross pair) | +0.060 /ns | 14.95 mV, 24.07 mV | 1.63°, 2.11° | 0.517 V |
| 200 fF on `sc` | −0.314 /ns | 5.99 mV, 0.48 mV | 0.336°, 0.204° | 0.523 V |
| 200 fF on each | −0.326 /ns | 5.03 mV, 0.37 mV | 0.306°, 0.208° | 0.523 V |
| 400 fF on `sc` | −0.416 /ns | 4.34 mV, 0.16 mV | 0.243°, 0.182° | 0.524 V |
| 800 fF on `sc` | −0.474 /ns | 3.33 mV, 0.08 mV | 0.215°, 0.195° | 0.524 V |
| 400 fF on `sc`, band code 0 | −0.411 /ns | 3.26 mV, 0.12 mV | 0.228°, 0.195° | 0.531 V |
| 400 fF on `sc`, band code 7 | −0.617 /ns | 3.22 mV, 0.03 mV | 0.224°, 0.197° | 0.522 V |
| lag 1.5 times and 100 fF on each | −0.539 /ns | 2.65 mV, 0.04 mV | 0.212°, 0.212° | 0.491 V |

The cross pair's common source does nothing; the coupling pair's does it all, and past 400 fF it gains little. The forward amplitude rises by 2.7% with 400 fF, where the lag costs 4% to 10% (`valphi ring` does not see the capacitor: in the linear ring `sc` is a common-mode node). `valphi size` now draws the capacitor on `sc` (CSC in `doc/lcvco16_stage.md`): its susceptance at twice the carrier is 40 times the coupling device's g_m at ff, which the 800 fF run had (38.6), so 855 fF, a cmim 23.85 µm square. It first drew 20 times (427 fF, as the 400 fF run had); with the kick buffers of four inverters that left the ff step moving by 0.18° after 6 ns, close to the 0.2° allowed (ff, code 2: 8.12 mV of the mode at 4 ns, step error 0.207° at 6 ns and 0.027° at 20 ns), so the ratio was doubled.

**The sized point with it.** With the capacitor at 855 fF and the kick buffers of four inverters (*The kick's edge*), the ring bench on the schematic gave `step_err_deg` 0.047° at tt, 0.066° at ss and 0.184° at ff, each with its settling test passed, from `signoff sim signoff/lcvco16.toml ring --schematic --corner C --samples 0` on 2026-12-20, copied to `build/studies/runs_final/C`. From those runs, `slow_mode.py ring build/studies/runs_final/C build/studies/final3/NAME STOP [--band N] [--vtune V]` and `read --from 4 --to 12`:

| Run (stop) | Second mode at 4 ns, 6 ns | its growth, 4 to 12 ns | step error at 6 ns, 20 ns (40 ns) |
|---|---|---|---|
| ff, band code 2 (40 ns) | 7.06 mV, 2.75 mV; below 0.03 mV by 20 ns | −0.47 /ns | 0.162°, 0.027° (0.031°) |
| ff, band code 0 (40 ns) | 7.30 mV, 3.05 mV | −0.43 /ns | 0.147°, 0.034° (0.042°) |
| ff, band code 7 (20 ns) | 3.91 mV, 0.64 mV | −0.63 /ns | 0.048°, 0.028° |
| ff, vtune 0.2 V (20 ns) | 4.65 mV, 1.33 mV | −0.61 /ns | 0.081°, 0.038° |
| ff, vtune 1.0 V (20 ns) | 1.16 mV, 0.05 mV | below the fit's floor by 6 ns | 0.030°, 0.035° |
| tt, band code 1 (40 ns) | 1.75 mV, 0.14 mV | −0.58 /ns | 0.038°, 0.029° (0.043°) |
| ss, band code 1 (40 ns) | 1.34 mV, 0.07 mV | −0.63 /ns | 0.036°, 0.035° (0.052°) |

The mode decays at every condition run, and no step moves by more than 0.14° after 6 ns (ff, code 2: 0.162° to 0.027°), inside the 0.2° that the plan sets in *Slow dynamics of the ring*; by 20 ns every step error is below 0.04°. The step error at 40 ns lies 0.004° to 0.017° above that at 20 ns in every run, as the fit's last window ends at the run's end. With 427 fF the same ff run moved by 0.18° after 6 ns, and with the buffers of two inverters and the 1.79 µm delay MIM by 0.076° (4.42 mV of the mode at 4 ns): the stronger, centred kick leaves more of the mode at the start.

**The kick's delay centred.** `valphi size` now chooses the delay MIM that puts the geometric mean of the shortest and longest corner's delay on the window's own (11.26 ps). With the buffers of two inverters that was 1.64 µm, where the drawn ring gave 11.3 ps at tt, 15.6 ps at ss and 7.6 ps at ff (`doc/studies/kick_edge.py build/studies/kick_edge2`, 2026-12-20); the 1.79 µm drawn before gave 9.0, 13.3 and 18.5 ps, 1.05 times inside the upper edge at ss. With the buffers of four inverters it is 1.69 µm (above). The centred kick leaves more of the second mode at the start: with the common-source capacitor and the buffers of two inverters, the ff run above started at 4.42 mV with the 1.79 µm MIM and its step moved by 0.076° after 6 ns; with the centred MIM, 6.85 mV and 0.138°. Without the capacitor, the centred MIM made the ff window fail its envelope test (`ph2` moved 2.62% over the last nanosecond, against 1.89% with 1.79 µm).

## Run time

The rows are split over three decks so that no run carries more than its rows need, and so that a `[[fault]]` entry with `fails = "spec:ROW"`, which reruns its row's bench at every corner, reruns only the 6 ns window of `ring` for rows 2 to 5. Thermal noise is in the `start` runs only, and there as a state at the enable edge (see *start*).

**Where a run's time goes.** `rusage all` after one sample's 6 ns window of the former deck, which ran a sample without noise sources and with its backward pulses after the run's end, at a 1 ps step (tt, sample 1, quiet core) gave 34.2 s of analysis, of which 28.5 s was the loading of the devices, 2.3 s the factoring and 0.75 s the solving of the matrix, for 6014 time points and 22544 Newton iterations (3.75 a point). The run was bound by its maximum step, with no rejected point, so the tolerances move nothing and the time follows the number of points. KLU in place of Sparse 1.3 gave the same time on the same window at 2.5 ps. Each breakpoint of a source (a noise sample held 1 ps, a pulse edge) adds about one time point: the same sample's window in the former deck, with its noise sources and idle backward pulses, took 13264 time points at a 1 ps step, 2.2 times as many.

**Accuracy of the steps.** `doc/studies/bench_steps.py` reran every run of `signoff sim` for the three benches (`ring` at the three corners and four tt samples, `start` and `stress` at the three corners) at several maximum steps, six runs at a time on one thread each, and read each run with the bench's own post script:

    signoff sim signoff/lcvco16.toml ring --schematic --samples 4
    signoff sim signoff/lcvco16.toml start --schematic --samples 0
    signoff sim signoff/lcvco16.toml stress --schematic --samples 0
    .venv/bin/python doc/studies/bench_steps.py accuracy build/studies/steps_source build/studies/steps --jobs 6

(`build/studies/steps_source` is a copy of `build/signoff` after the three `signoff sim` runs.) The references are 0.05 ps for the ring's phases and frequency, and for every other figure the step that the benches used before the split (0.5 ps in a corner's window, 1 ps in a sample's window, in the starts and in the stress points). We stated these tolerances before the runs. A phase figure may move by 5% of its row's limit, which is 0.1° at a corner and 0.2° in a sample. The frequency may move 0.1%, swing and current 0.5%, `t90_ns` 5%, the stress figures 10 mV, and `forward` not at all.

| Figure | Tolerance | `ring` corners, 1 ps | `ring` samples, 2.5 ps | `start`, 2.5 ps | `stress`, 1.5 ps |
|---|---|---|---|---|---|
| `step_err_deg` | 0.1° (corner), 0.2° (sample) | 0.027° (ss) | 0.044° (sample 4) | | |
| `order_margin_deg` | as above | 0.027° (ss) | 0.075° (sample 1) | | |
| `f_ghz` | 0.1% | 0.091% (ss) | 0.53% (sample 4), no sample row | | |
| `swing_min_vpk` | 0.5% | 0.13% (ss) | 1.15% (sample 3), no sample row | | |
| `idd_ma` | 0.5% | 0.31% (ff) | 0.031% (sample 2) | | |
| `t90_ns` | 5% | 0.32% (ff) | 3.5% (sample 2) | | |
| `forward` | equal | equal in 3 of 3 | equal in 4 of 4 | equal in 27 of 27 | |
| `vgs_max_v` | 10 mV | | | | 6.1 mV (ff) |
| `vds_max_v` | 10 mV | | | | 1.2 mV (ss) |

Each entry is the largest change over the runs, with the run where it occurred. At ff the 0.05 ps reference gave no phase figures (the second mode of *The second mode at ff*), so the frequency there was read from its fit without the post script's tests, and the 1 ps run lay 0.052% from it.

- A sample's window at 2.5 ps moves its frequency by 0.53% and its swing by up to 1.15%, past the corners' tolerances. We take the step all the same, because no row judges a sample's frequency, swing or current (`phase_step_mc`, `start_mode_mc` and `start_time_mc` read `step_err_deg`, `forward` and `t90_ns`, which stay inside). The step lowers the frequency by about 0.6 times the (ωh)²/12 that the trapezoidal rule takes from an ideal LC tank (0.85% at 2.5 ps and 0.14% at 1 ps, against 0.53% and 0.075% measured), and raises the swing.
- The `start` runs take the same draws at both steps, so their `forward` figures compare one by one. All 27 were 1 at both steps. The states that the draws leave in the tanks when `en` rises are not quite the same: in the tt run's deck cut to its first two starts and run outside the study at 0.25 ps, 1 ps and 2.5 ps, the nodes at 95 ps lay up to 13% and 14% of the largest node's departure from the 0.25 ps run at 2.5 ps, and 3% at 1 ps, because the ringing after the impulses is integrated at the coarser step. Each is still a random state of the same size.
- A 2 ps step in the stress points was tried and not taken: it moved `vgs_max_v` at ff by 13.1 mV.
- At ff the window's envelope moves 2.07% over its last nanosecond at 0.05 ps, 1.99% at 0.5 ps and 1.89% at 1 ps, against the post script's 2%. The second mode shows in the amplitude too, so `t90_ns` at ff is given at the bench's step and would not be at 0.05 ps. The phase settling figure at ff was 2.41°, 2.42° and 2.33° at the three steps, so `step_err_deg` is withheld at every step, as it had to be for the design point of that day, before the common-source capacitor. tt and ss moved at most 0.17° and 0.11% (`ring:plate_slow_mode`).

**One run of each bench.** `doc/studies/bench_steps.py timing build/studies/steps_source build/studies/steps --core 2` reran each run of the study at the bench's own step, one at a time on one core, on 2026-12-20 with no other simulation on the machine (a test run used two other cores). The time is ngspice's own CPU time, operating point and file writing included. The targets are the schematic's, which leave the extracted ring 1.3 times as much.

| Run | Step | Time | Target |
|---|---|---|---|
| `ring`, a corner | 1 ps | 25.9 s (ff), 27.0 s (ss), 36.5 s (tt) | 72 s |
| `ring`, a sample | 2.5 ps | 11.7 s to 12.6 s (tt, samples 1 to 4) | 20 s |
| `start`, a corner | 2.5 ps | 70.2 s (tt), 76.6 s (ss), 80.2 s (ff) | 138 s |
| `stress`, a corner | 1.5 ps | 29.0 s (tt), 35.0 s (ss), 33.6 s (ff) | 48 s |

Before the split, a corner's run of the one deck took 15.9 minutes and a sample's 50 s on a loaded machine.

**After the common-source capacitor and the kick buffers of four inverters.** The same timing on core 2 on 2026-12-20, with no other simulation on the machine, of the runs of `signoff sim` for the design point of commit 755d0c8 (`bench_steps.py timing build/studies/steps_source2 build/studies/steps2 --core 2`), and right after it of the `ring` runs of the point before (commit a229da7, from its `.ci/run`), gave:

| Run | Step | Commit 755d0c8 | Commit a229da7, the same hour | Target |
|---|---|---|---|---|
| `ring`, a corner | 1 ps | 41.1 s (ff), 44.0 s (ss), 52.7 s (tt) | 36.4 s (ff), 35.3 s (ss), 41.3 s (tt) | 72 s |
| `ring`, a sample | 2.5 ps | 16.8 s to 22.1 s (tt, samples 1 to 4) | 19.4 s to 21.6 s | 20 s |
| `start`, a corner | 2.5 ps | 104.0 s (tt), 109.4 s (ss), 112.0 s (ff) | not run | 138 s |
| `stress`, a corner | 1.5 ps | 39.8 s (tt), 36.9 s (ss), 48.0 s (ff) | not run | 48 s |

The core ran the older deck's samples 1.6 to 1.7 times slower than in the table above, so the machine, not the deck, set most of the change; against the older deck in the same hour the corners took 13% to 28% longer and the samples about the same. Two samples and the ff `stress` run reach or pass their targets on this slower core. The whole `.ci/run` of commit 755d0c8 took 1324 s on two cores, against 1323 s for commit a229da7 and 1281 s for the commit between them.

**The whole run.** `.ci/run` of commit 01f9bf2 on a clean clone beside a copy of `shared/`, with an empty HOME, under `taskset -c 0,1` on 2026-12-20 with no other simulation on the machine, ended SIGNOFF OPEN with exit 0 in 1174 s (19.6 minutes). `.ci/run` prints the time at the end of each stage, and signoff's `report.json` the time of each check:

| Stage | Wall time on 2 cores |
|---|---|
| system packages | 5 s |
| views: Python environment, device tables, netlists, layout, our extraction, testbench netlists | 198 s |
| sizing check | 28 s |
| tests (386, two workers) | 111 s |
| `signoff run`: `spec` (3 `ring` corners, 40 samples, 3 `start` and 3 `stress` runs) | 702 s |
| `signoff run`: `faults` (ring_phase_360 and no_guard_ring, each on a clean copy and a patched one) | 129 s |
| `signoff run`: DRC, LVS and pex of the stage (66 s, 66 s and 12 s, beside `spec`) | |
| total | 1174 s |

Inside `spec`, with two runs at a time and DRC and LVS beside them at first, a `ring` corner took 45 s to 63 s of wall time, a sample 13.5 s to 26.1 s (832 s for the 40), a `start` run 74 s to 86 s and a `stress` run 30 s to 42 s.

**Projection for the extracted ring.** The plan's budget is set per run on the extracted ring, which we take at 1.3 times the schematic's time a point (the plan's measured 1.28 with our extraction of the stage in all eight places). The `tune` and `noise` benches are not built yet. We take `tune` at two 3 ns transients at 1 ps for each of its six conditions, which together cost one `ring` corner, and `noise` at the plan's figure. The three half-tail entries each rerun the `ring` window at the three corners.

| Item | Runs | Projected core-minutes | Plan |
|---|---|---|---|
| set-up (the first three stages above, at most two cores) | | 7.7 | 8 |
| tests | | 3.7 | 4 |
| DRC, LVS and pex of the ring | | 8 (the plan's figure, not measured) | 8 |
| `ring`, corners and three half-tail entries | 12 runs of 47 s (36.5 s × 1.3) | 9.5 | 18 |
| `ring`, samples | 40 runs of 16.4 s (12.6 s × 1.3) | 10.9 | 17 |
| `start` | 3 runs of 104 s (80.2 s × 1.3) | 5.2 | 9 |
| `stress` | 3 runs of 46 s (35.0 s × 1.3) | 2.3 | 3 |
| `tune` | 6 runs of 47 s | 4.7 | 7 |
| `noise` | 3 | 1 | 1 |
| other faults (360/N and the guard ring measured, the phase short taken at 1) | | 5.3 | 4 |
| total | | 58.3, about 29 minutes on 2 cores | 79 |

Every run stays under the plan's per-run limits with the extracted ring's factor, and the largest, a `start` run at 104 s, is under a third of signoff's 30-minute time-out by far. The faults run over the plan's 4 core-minutes, because signoff runs each command fault on a clean copy as well as the patched one. The extracted ring's own cost a time point, its links, leads and coil coupling included, is measured with its layout before the half-tail entries are added.

## Known weak points

- The 247.5° mode that ran beside the forward one at ff is damped by the common-source capacitor (*The second mode at ff*), whose size comes from ring runs: valphi's model of that mode does not agree with the ring and does not carry the capacitor (`valphi:slow_mode_model`). After 6 ns the ff step still moves by up to 0.14°, of the 0.2° allowed, the most of any corner.
- valphi predicts the swing 7% to 11% low at tt and ss (`accuracy_swing` misses at ss on the schematic).
- The kick buffers see up to 1.29 V from the tank's swing through the kick caps (1.41 V to 1.42 V with the buffers of two inverters), and valphi's stress model leaves them out.
- After a band step the plates take up to 112 ns to settle within 1 mV (*The second mode at ff*), so a band calibration must wait that long.
- The kick's timing is measured on the netlist as drawn. The ring has no layout yet, and the wiring of `kick4b` adds to CKD, so the delay will grow after extraction unless CKD is sized with the extracted wiring.
- `signoff sim ... --schematic` and the rows on the schematic run the stage as drawn, with no wiring, so they run 1 GHz above the sized frequency. The stop run above, with the extracted stage put in by hand, ran at 19.57 GHz. `valphi predict` without `--parasitics` is the prediction for the ring as drawn. The extracted ring needs `--parasitics`: without it, valphi was 11.8% above that stop run's frequency.
- The ring bench's 6 ns window is too short to see the ff mode above, which needs about 20 ns to show its size. Only the settling test catches it. At ff the mode also moves the envelope by 1.89% over the window's last nanosecond at the bench's 1 ps step and by 2.07% at 0.05 ps, against the 2% of the envelope test, so `t90_ns` at ff rests on the step (see *Run time*).
