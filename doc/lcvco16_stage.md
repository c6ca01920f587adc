# lcvco16_stage

`lcvco16_stage` is one of the eight stages of the ring `lcvco16`: a cross-coupled NMOS pair and a coupling NMOS pair on one LC tank, each pair with an enable switch on the drain side of its own tail, a differential three-bit MIM bank, two PMOS varactors, two kick caps, a MIM on the coupling pair's common source and a p+ guard ring around the tank inductor. Every size comes from the design point that `valphi size` writes (`design/lcvco16.toml`, `doc/size.md`), read through the schema in `valphi/design.py`. `make DESIGN=...` builds the views from another point, such as `tests/cases/design_point.toml`. The figures below are for the sized point.

## Circuit

| Device | Kind | Size (sized point) | Connection |
|---|---|---|---|
| L1 | `inductor3` | w 8 µm, s 2.1 µm, d 82 µm, two turns | `LA` on `outp`, `LC` on `vdd`, `LB` on `outn`, substrate on `vss` |
| MX1, MX2 | `sg13_lv_nmos` | 2 µm / 0.13 µm, 2 fingers a half, m = 2 | cross pair, drains on `outp`/`outn`, gates crossed, sources on `sx` |
| MC1, MC2 | `sg13_lv_nmos` | 8 µm / 0.13 µm, 8 fingers a half, m = 2 | coupling pair, drains on `outp`/`outn`, gates on `gp`/`gn`, sources on `sc` |
| RP, RN | `rppd` | 4 µm × 0.81 µm | lag element from `inp` to `gp` and from `inn` to `gn` |
| MSX, MSC | `sg13_lv_nmos` | 20 µm and 82 µm / 0.13 µm, 10 and 41 fingers | enable switches from `sx` to `tx` and `sc` to `tc`, gates on `en` |
| MTX, MTC | `sg13_lv_nmos` | 34 µm and 136 µm / 0.5 µm, 17 and 68 fingers | tails from `tx` and `tc` to `vss`, gates on `nbias` |
| CBP*k*, CBN*k* | `cap_cmim` | 2^k units of 3.24 µm × 3.24 µm | bank bit *k*, top plates on `outp`/`outn`, bottom plates on `ap`*k*/`an`*k* |
| MB*k* | `sg13_lv_nmos` | 2^k × 28 µm / 0.13 µm in 2^k × 14 fingers | bank switch from `ap`*k* to `an`*k*, gate on `band`*k* |
| RAP*k*, RAN*k* | `rhigh` | 0.5 µm × 17 µm | from `ap`*k* and `an`*k* to `bandb`*k* |
| MVP, MVN | `sg13_lv_pmos` | 12 µm / 0.5 µm, 12 fingers | varactors, gates on `outp`/`outn`, source, drain and well on `vtune` |
| CKP, CKN | `cap_cmim` | 1.34 µm × 1.34 µm | kick caps, top plates on `outp`/`outn`, bottom plates on `kp`/`kn` |
| CSC | `cap_cmim` | 23.85 µm × 23.85 µm | common-source capacitor, top plate on `sc`, bottom plate on `vss` |

With `band`*k* high the switch joins the two bottom plates of bit *k* and the bit's caps load the tank in series. With `band`*k* low, `bandb`*k* is high and holds both plates at the design point's `plate_v` (1.11 V) through the resistors, which keeps the junctions of the off switch reverse-biased as the tank swings and its gate oxide within 1.65 V. The ring makes `bandb`*k* at that level. No part of the bank goes to `vss`.

The ring drives `kp` of two of its stages with fast edges and holds every other `kp` and every `kn` still. Every stage carries the same kick caps, so every tank sees the same load.

CSC holds the coupling pair's common source at twice the carrier. It damps the ring's second mode at ff at no cost in swing (`doc/lcvco16.md`, *The second mode at ff*); `valphi size` makes it 40 times the coupling device's g_m at ff in susceptance at twice 19.2 GHz (855 fF).

valphi's bias model (`valphi/bias.py`) takes the tails to mirror a diode-connected reference of the `[reference]` size fed with `[bias] line_current`, and the stage bench biases them the same way.

## Ports

| Pin | Layer in the layout | Function |
|---|---|---|
| `vdd` | TopMetal2 | inductor centre tap |
| `vss` | Metal1 (guard ring) | ground and substrate |
| `nbias` | Metal3 | tail gate line from the ring's reference |
| `en` | Metal3 | enable switches, high on |
| `vtune` | Metal3 | varactor control |
| `band0` to `band2` | Metal3 | bank switch gates, high joins the plates of a bit |
| `bandb0` to `bandb2` | Metal3 | complement of `band`*k* at the level `plate_v`, holds the plates while a bit is off |
| `kp`, `kn` | Metal3 | kick cap bottom plates |
| `inp`, `inn` | Metal3 | previous stage's tank nodes |
| `outp`, `outn` | TopMetal1 | this stage's tank nodes (`LA`, `LB` of the inductor) |

The ports are in the order `vdd vss nbias en vtune band0 band1 band2 bandb0 bandb1 bandb2 kp kn inp inn outp outn`. The control pins lie at the left edge of the cell, except `inn` and `kn`, which lie at the right edge.

The schematic (`xschem/lcvco16_stage.sch`) is drawn with three bank bits, because xschem cannot add or drop pins and devices with the design point. The layout generator draws any bit count, but it stops with a message when the design point asks for other than three bits.

## Layout

`layout/lcvco16_stage.py` draws the stage with the kit's SG13_dev PCells and its own wiring, mirrored about x = 0 wherever the circuit allows: `outp` and everything on it on the left, `outn` on the right. The inductor sits on top with its ports at the bottom edge of its keep-out. Each tank lead turns in at once to a TopMetal1 strap of the least width (1.64 µm), and the two straps run straight down over the caps and the varactors to the pairs. The tank nodes have no other long wire, and no Metal3 track of theirs runs beside another one. The circuit lies below the coil, from top to bottom:

- The kick caps, one under each strap, with their plates taken out to `kp` and `kn` at the two edges.
- The bank in one column, bit 0 at the top. Each unit of a bit has its two caps side by side under the two straps and its own switch below them (22 µm in 11 fingers here), so that each bottom plate reaches its switch through one stack: `ap`*k* from the upper comb on the left, `an`*k* from the lower comb on the right. The units of a bit share one Metal5 plate a side, and the `rhigh` resistors hang off the outer edges of the plates.
- The varactors in one n-well, and under them one row with both pairs: the cross pair in the middle, the coupling pair outside it and the `rppd` lag resistors at the ends. The drains of a side share one Metal1 bar, and each strap comes down to the gate bar of its varactor and to this drain bar.
- The enable switches and below them the tails, each pair of devices either side of the middle, cross pair left. The sources of each pair come down from both of its devices to one Metal3 line, which runs on to its enable switch.
- Under the last tap strip, the common-source MIM, centred on x = 0. Its top plate reaches the coupling pair's source line by a Metal4 drop at x = 0, which crosses the switch and tail rows where only Metal1 to Metal3 run, and a TopVia1 landing above the MIM. Its bottom plate comes up in Metal5 at its right edge to the tap strip, where a stack takes it down to `vss`.

A substrate tap strip lies between the kick caps and the bank, between the bits, under the bank, under the pair row and under the tails. The strips reach out to a Metal2 spine on each side, and the spines rise to the bottom edge of the guard ring, which carries the `vss` label.

### Bank

The plate wiring of a unit is mostly its switch's own Metal1, so the switch is drawn for it:

- Each switch keeps the PCell's active area and gates, but the generator draws its contacts and strips. Each comb's strips are contacted only over the part of the fingers next to that comb (2 of the PCell's 6 contacts at 2 µm fingers), so no strips of the two plates run side by side. In Magic's count this takes about 2 fF a unit off each plate. The on resistance grows, because part of the current runs along the silicided diffusion to the contacts. Our extraction holds no resistance, so this has not been measured.
- Each comb reaches its plate through 6 cuts at every via level, which is about 6 Ω a plate at the 9 Ω a cut of the kit's Magic deck.
- A turn by 180° about the middle of a unit maps its switch into itself with `ap` and `an` exchanged. An odd finger count is one device with gate straps at both ends of the fingers, joined on both sides. An even count is two such halves, the right one the left one turned.
- The `band` and `bandb` lines of a bit cross the column on the bit's middle line, `band` on Metal3 and `bandb` on Metal2, and change places at x = 0, so that the turn about the middle of the bit maps each line into itself. The caps, plates and straps are mirrored as the rest of the stage, so both plates of a bit see the same wiring.
- The units of a bit stand at one pitch, with 0.6 µm between the combs of two units unless the MIM and TopMetal1 spacing rules ask for more, and with 2.1 µm between the two middle units for the lines.

### Pairs

Each device of a pair is one multi-finger device of m × ng fingers, device A left of the middle and B right of it, with no dummies. The mirror gives both tank nodes the same row, but the pair is no longer common-centroid. The gate of each device is contacted at every finger along a poly strap under it, so that no finger sees the resistance of a long strap. The drains reach up to the shared bar, and the sources end in via pads under a Metal2 bar.

The tank nodes cross over in the 4 µm between the two cross devices. Each leaves its drain bar at the inner end on Metal2, runs under the middle on Metal3 and comes down to the far cross gate. The two paths differ only in the height of their Metal3 legs, so each has the same length on every layer.

### Guard ring

The guard ring is a 1 µm p+ ring that follows the octagonal keep-out (layer IND) 2 µm outside it, drawn from its own corner points so that its 45° edges stay on the 5 nm grid. Its Metal1 strap is cut for 1 µm at the top, far from the leads, so that the strap does not form a shorted turn around the coil. The p+ ring itself stays closed, as the guard-ring rule requires.

`make check-guard` runs our guard-ring rule (`layout/guard_ring.py`) on the stage. It passes only where every IND region is enclosed by a closed p+ ring connected to `vss`, outside the keep-out and no more than 10 µm beyond it.

### Wiring capacitance

`valphi parasitics` reads the tank-node wiring per side and the plate wiring of the bank from `build/extracted/lcvco16_stage.spice`. For `tests/cases/design_point.toml` and for a point nearer what the sizing will write (inductor w 6 µm, d 61 µm; 2.44 µm caps; switch 14 µm in 7 fingers; coupling 14 µm, cross 3 µm and varactor 14 µm at 1 µm fingers), against the stage as drawn before:

| Figure | design point, before | design point | second point, before | second point | limit |
|---|---|---|---|---|---|
| tank-node wiring per side | 69.2 fF | 25.0 fF | 71.4 fF | 27.2 fF | 40 fF |
| plate wiring, fixed part | 3.2 fF | 1.0 fF | 3.1 fF | 1.0 fF | 3 fF |
| plate wiring per unit | 9.1 fF | 2.7 fF | 7.2 fF | 2.5 fF | 4 fF |
| area | 49628 µm² | 46189 µm² | 38692 µm² | 35904 µm² | |

Of the 22.1 fF on `outp` at the design point, 7.7 fF go to `vss`, 2.9 fF to `outn`, 3.6 fF to the bank plates and 2.4 fF to `vtune`. Another 2.5 fF go to `sc` and 1.9 fF to `sx`, mostly through the pair devices' own strips.

### Tank

The stage bench (`xschem/lcvco16_stage_tank.sch`, run by `make bench-stage` through `benches/stage_tank.py`) drives the extracted stage with a differential AC current at tt, 27 °C and `vtune` = 0.6 V. The pairs are biased from a diode-connected reference of the `[reference]` size fed with `[bias] line_current`, `en` is high, the ring input rests on `vdd`, `kp` and `kn` are held at `vss`, and every `bandb`*k* is the complement of `band`*k* at `plate_v`. Two controlled sources in the testbench take out the cross pair's transconductance at its operating point, so the bench sees the tank with every loss of the biased stage. The bench runs band 3 as drawn, and `benches/stage_tank.py --band N` runs another code. valphi's tank is taken with the extracted wiring of the tank nodes and plates and without a next stage's coupling gate, as the bench has none.

| Figure (tt, mid tuning) | band 0 | band 1 | band 3 | band 7 |
|---|---|---|---|---|
| resonance, bench | 21.33 GHz | 20.85 GHz | 19.96 GHz | 18.47 GHz |
| resonance, valphi | 21.45 GHz | 20.98 GHz | 20.09 GHz | 18.61 GHz |
| differential capacitance, bench | 80.8 fF | 84.5 fF | 92.2 fF | 107.6 fF |
| differential capacitance, valphi | 80.0 fF | 83.7 fF | 91.1 fF | 106.2 fF |
| R_diff, bench | 1275 Ω | 1206 Ω | 1091 Ω | 931 Ω |
| R_diff, valphi | 1485 Ω | 1382 Ω | 1220 Ω | 1007 Ω |
| Q, bench | 13.8 | 13.3 | 12.6 | 11.6 |
| cross-pair g_m per side, bench | 1.24 mS | 1.24 mS | 1.24 mS | 1.24 mS |

`tests/test_tank.py` holds the prediction of `valphi.tank` within 5% of the bench in resonance, 10% in capacitance and 25% in R_diff and Q at band 3. The resonance and the capacitance agree within 1.3%. valphi's R_diff is 8% to 16% high, most with every bit off, so part of the stage's loss is not in valphi's tank yet. The sizing's swing at ss, which sits on 0.72 V, would fall by about as much.

## Varactor and the ring's second mode

A stage's varactors hold more capacitance the larger its swing: driven alone between ideal sines at ff and `vtune` 0.6 V (the deck of `tests/test_slow.py`), the two of the sized stage present 34.34 fF a side at 0.515 V and 34.49 fF at 0.525 V, against 28.8 fF in the small-signal table, and valphi's describing function of the table gives 34.30 fF and 34.46 fF. With the bank beside them (`doc/studies/slow_mode.py bank`, 2026-12-20) the stage's capacitance rose by the same 0.16 fF, so the bank's own part does not move with the swing. A stage whose swing grows therefore slows at once, and its phase against its neighbours moves. In the ring this couples the stages' amplitudes to their phases, and at ff, where the swing is largest, it let the 247.5° mode run beside the forward one (`doc/lcvco16.md`, *The second mode at ff*). The bank's plates follow the swing by less than 0.5 mV for 10 mV, so they take no part. More lag in the coupling path puts the mode down at a cost of 10% to 17% of the swing. A capacitor on the coupling pair's common source puts it down with the swing unchanged, and the stage carries one (CSC, 855 fF): with it the ring's second mode decays at every corner, code and tuning voltage run (`doc/lcvco16.md`, *The common-source capacitor*). valphi's slow-mode model does not carry it (`doc/ring_model.md`, *Slow modes*).

## The coupling gate at the swing

The coupling pair's gates swing by about their tail's worth of drive, and the common source follows the higher gate, so the device that conducts sees little of its gate's swing across C_GS. The gate's capacitance at the carrier therefore falls with the swing. `valphi.stage.gate_capacitance` takes it from the tables (C_GG − C_GD along the cycle, the common source solved at every phase). For the sized coupling pair at ff, driven in antiphase at 19.7 GHz with its drains at vdd and an ideal tail (`doc/studies/gate_capacitance.py build/studies/gate`, 2026-12-20), C_GG came out as:

| Amplitude a gate | valphi | ngspice |
|---|---|---|
| 0.005 V | 21.80 fF | 21.78 fF |
| 0.2 V | 20.75 fF | 20.75 fF |
| 0.45 V | 18.60 fF | 18.57 fF |
| 0.55 V | 18.20 fF | 18.16 fF |

At the ring's swing the gate holds about 15% less than at rest, so the loss that each gate puts on the tank before it through its lag resistor (about ω²C²R) is about 28% less than valphi's tank takes today. With the gate at the swing, valphi's swing for the sized point moved to within 0.1% at tt, 5.9% low at ss and 6.8% high at ff of the schematic ring (from 7.2%, 11.0% and 2.2% low), and its frequency rose by 0.7% to 1.0%, away from the ring. The ring model does not take it yet; it belongs with the other loss terms of `valphi:tank_loss`. `tests/test_gate.py` holds valphi within 3% of ngspice at rest and at 0.45 V.

## Sign-off state

From the `signoff run signoff/lcvco16.toml` inside `.ci/run` of commit 755d0c8 on a clean clone (2026-12-20), with the sized point:

| Item | Result |
|---|---|
| DRC (kit's KLayout deck) | no violation, 70 s on two cores |
| LVS (kit's KLayout deck, because of the inductor) | 31 devices and 17 ports match, 66 s |
| pex (our extraction, `doc/extraction.md`) | pass, 281.4 fF of wiring in our netlist |
| area | 53122 µm² (47999 µm² before the common-source MIM) |
| guard-ring rule | pass, and the `no_guard_ring` fault is caught |
| faults | both caught, 176 s |

Each pair device is one multi-finger device on each side of its row, and the halves of a bank switch are merged into one device each.

## Known weak points

- The schematic holds three bank bits only (see Ports).
- Our extraction holds no wire resistance, so the plate tracks of the bank and the bank switches' contacts, which sit on half of each finger to keep the plates small, add resistance that neither the bench nor valphi sees.
- The pair devices are not common-centroid, so gradients across a row reach the pairs' balance.
- valphi's tank misses 8% to 16% of the stage's loss (see Tank), and it takes the coupling gates at their small-signal capacitance, whose loss behind the lag is about 28% more than at the swing (see The coupling gate at the swing).
- At ff and mid tuning the varactors' capacitance against swing lets the ring run a second mode, which the common-source capacitor damps; its size comes from ring runs, not from a model that agrees with them (see Varactor and the ring's second mode).
- The p+ ring is a closed loop around the coil with the resistance of salicided active only. Its effect on L and Q belongs in the inductor model and the coupling study of the ring.
