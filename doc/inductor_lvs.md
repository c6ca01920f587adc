# Inductor LVS

The lcvco16 tank uses the kit's `inductor3` PCell (library `SG13_dev`), a symmetric spiral with a centre tap. The first-pass tank inductor has two turns, w = 5 µm, s = 2.1 µm and d = 60 µm. This note records what the IHP SG13G2 0.3.0 KLayout LVS deck and `signoff` 1.6c do with such a cell, so that the VCO's schematic and layout are drawn to pass both.

Every figure and message below is printed by `tests/cases/inductor_lvs/run.sh`, run from the repository root. It regenerates the layouts into `build/study/inductor_lvs/`, runs the kit deck as `klvs RUN` and `signoff` as `signoff ...`, and prints each line quoted here. A kit deck run is

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
        --layout=build/study/inductor_lvs/LAYOUT.gds --netlist=tests/cases/inductor_lvs/SCHEMATIC.spice \
        --run_dir=build/study/inductor_lvs/lvs/RUN --run_mode=deep

and `lvsdb_report.py` prints the pin and device pairs of its cross-reference.

## Cases

Every layout has the PCell at the origin, LVS labels just below the IND edge (LA and LB on TopMetal1 text 126/25, LC on TopMetal2 text 134/25) and a p+ substrate tap with a Metal1 label `sub` (8/25) beside the spiral.

| Layout (`cells.py`) | Contents |
| --- | --- |
| `ind2` | `inductor2`, w=5u s=2.1u d=60u nr_r=1 |
| `ind3_tank` | `inductor3`, w=5u s=2.1u d=60u nr_r=2, the VCO's tank |
| `ind3_tank_notap` | the same without the substrate tap |
| `ind3_dmin` | `inductor3`, w=5u s=2.1u d=40u nr_r=2, below the minimum d |
| `ind3_pair` | two tanks 200 µm apart, ports numbered 1 and 2 |
| `ind3_r90`, `ind3_r180` | the tank placed with R90 and R180 |

| Schematic | Device line |
| --- | --- |
| `ind3_tank` | `L1 LA LC LB sub inductor3 w=5u s=2.1u d=60u nr_r=2 m=1` (the symbol's `lvs_format`) |
| `ind3_tank_xline` | `XL1 LA LC LB sub inductor3 ...` (the symbol's ordinary `format`) |
| `ind3_tank_w4`, `ind3_tank_w10` | w=5.2u and w=5.5u |
| `ind3_tank_nr3` | nr_r=3 |
| `ind3_tank_swap` | `L1 LB LC LA sub ...` |
| `ind3_tank_order` | `L1 LA LB LC sub ...` |
| `ind3_dmin_d40`, `ind3_dmin_d50` | d=40u and d=50.585u |
| `ind2`, `ind2_inductor` | `L1 LA LB sub inductor2 ...` and `L1 LA LB sub inductor ...` |
| `ind3_pair`, `ind3_r90`, `ind3_r180` | tank lines for those layouts |

The signoff configurations are `signoff_ind3.toml`, whose `[vars]` (`cell`, `layout`, `schematic`) select a case with `-D`, and `signoff_ind3_extracted.toml`, which names a hand-written netlist as the cell's `extracted` and includes `inductor3_standin.spice`. The stand-in subcircuit only gives `inductor3` a node structure, because the kit has no inductor model, and its values are placeholders.

## Kit LVS deck

### Extracted device

The deck extracts one device per IND marker that carries the PCell's name on the TEXT layer and exactly the expected pins (`ind_derivations.lvs`, `ind_extraction.lvs`). On the tank (`klvs ind3_tank`) it writes

    L$1 LA LC LB sub inductor3 w=5u s=2.097u d=60.026u nr_r=2

and reports `Comparison mode: PASS (netlists match).`

| Cell | Device name | Terminals, in order | Measured |
| --- | --- | --- | --- |
| `inductor3` | `inductor3` | `inductor3_1` (LA), `inductor3_2` (LC), `inductor3_3` (LB), `inductor3_sub` | w, s, d, nr_r |
| `inductor2` | `inductor` | `inductor_1` (LA), `inductor_2` (LB), `inductor_sub` | w, s, d, nr_r |

The three ports are sorted by x, and the PCell draws LA at x = −7.1 µm, LC at 0 and LB at +7.1 µm (`cells.py` prints `ports LC x=0, LB x=7.1, LA x=-7.1`), which gives the order LA LC LB. The substrate terminal is the substrate under the IND marker. w and s are measured on TopMetal2 in the core, d is the outer extent less the turns (s reads 2.097 µm and d 60.026 µm on the tank), and nr_r is the count of TopMetal2 pieces.

The deck names the `inductor2` device `inductor`, which is also the device name of the kit's two-terminal xschem symbol (`inductor.sym`). A schematic that calls it `inductor2` fails (`klvs ind2`: the layout device `inductor` and the schematic device `INDUCTOR2` are both left unpaired), and one that calls it `inductor` passes (`klvs ind2_inductor`).

### Schematic format

Only the `L` line of the symbol's `lvs_format` is read as a device. The ordinary `X` line (`klvs ind3_tank_xline`) leaves no circuit on the schematic side of the cross-reference (`circuit ind3_tank: mismatch` with no pins or devices) and the run fails.

### Compared parameters

w, s and d are compared with a relative tolerance of 5 % (`DeviceCustomInd` in `custom_devices.lvs`). nr_r is compared as well, although that class lists only the other three.

| Run | Schematic | Layout | Outcome |
| --- | --- | --- | --- |
| `klvs ind3_tank` | w=5 | w=5, s=2.097, d=60.03 | PASS |
| `klvs ind3_tank_w4` | w=5.2 (4 %) | w=5 | PASS |
| `klvs ind3_tank_w10` | w=5.5 (10 %) | w=5 | FAIL, device unpaired on both sides |
| `klvs ind3_tank_nr3` | nr_r=3 | nr_r=2 | FAIL, device unpaired on both sides |

### Terminal order

The device's terminals are not interchangeable in the kit deck. With LA and LB exchanged at the device (`klvs ind3_tank_swap`) the circuits still pair up, but the pins pair crosswise (`pin LA / LB: match`, `pin LB / LA: match`) and the strict port check fails the run. Listing the centre tap last (`klvs ind3_tank_order`) fails in the same way (`pin LB / LC`, `pin LC / LB`). The schematic must therefore keep the symbol's order LA LC LB B.

### Substrate label

Without a labelled substrate (`klvs ind3_tank_notap`) the device's substrate terminal lands on an unnamed net (`L$1 LA LC LB \$1 inductor3 ...`). The device matches, but the schematic's `sub` pin has no layout pin and the strict port check fails the run. With `--ignore_top_ports_mismatch` the same pair passes (`klvs ind3_tank_notap_ignore`). Every other case carries a labelled tap.

### d below the PCell minimum

The PCell raises d to `inductor_minD(w, s, nr_r)` without a message (`utility_functions.py`). `cells.py` prints the minimum for the geometries used here.

| w (µm) | s (µm) | nr_r | Minimum d (µm) |
| --- | --- | --- | --- |
| 5 | 2.1 | 2 | 50.585 |
| 2 | 2.1 | 2 | 25.84 (the PCell's `Dmin`) |
| 5 | 2.1 | 1 | 29.25 |

The tank's 60 µm is above its minimum. The `ind3_dmin` cell asks for d=40u and is drawn with d = 50.585 µm, while its parameter and its TEXT annotation (`diameter=40.00`) still say 40. Its spiral tops out at y = 134.825 µm against 144.24 µm for the tank, 9.415 µm lower, which is 60 − 50.585. The deck measures `d=50.612u`. A schematic with d=40u fails (`klvs ind3_dmin_d40`, 40 against 50.61), and one with d=50.585u passes (`klvs ind3_dmin_d50`). Note that the PCell's `Dmin` of 25.84 µm holds only for its default w of 2 µm.

### Several inductors and placement

In deep mode the deck extracts each instance inside the PCell's own cell. Two tanks in one cell give two devices and pass (`klvs ind3_pair`), and so do the R90 and R180 placements (`klvs ind3_r90`, `klvs ind3_r180`), with the terminals in the order LA LC LB.

Flat mode should not be used for inductor cells, for two reasons:
- The PCell's own port texts (LA, LB, LC on IND text 27/25) join the net names, so two tanks give pins such as `LA,LA1` and the strict port check fails (`klvs ind3_pair_flat`).
- The ports are sorted in the top cell's frame. Under R180 the device comes out as `L$1 LB LC LA sub inductor3 ...` and the run fails (`klvs ind3_r180_flat`). R90 happens to keep the order and passes (`klvs ind3_r90_flat`).

## Signoff

`signoff` runs the kit's KLayout deck for a cell that holds an inductor, flat and with `net_only` (its `deck.log.cmd` has `run_mode=flat ... net_only=true`), and matches that netlist to the schematic with netgen. Magic does not extract the inductor, so `pex` needs a project netlist.

| Command | Printed |
| --- | --- |
| `signoff extract tests/cases/inductor_lvs/signoff_ind3.toml ind3_tank` | `FAIL  ind3_tank: Magic can't extract the inductor3 of ind3_tank: name the project's own netlist as its 'extracted'` |
| `signoff run tests/cases/inductor_lvs/signoff_ind3.toml --only lvs,pex` | `PASS  lvs` with `note: ind3_tank was extracted by the kit's KLayout deck, for its inductor3`, `ERROR pex` with the message above, `SIGNOFF FAIL` |

### LVS

Every row is `signoff run tests/cases/inductor_lvs/signoff_ind3.toml --only lvs` with the `-D` values given.

| `-D` | Result |
| --- | --- |
| (none) | PASS, `ind3_tank.area_um2=24902` |
| `schematic=ind3_tank_xline` | PASS |
| `schematic=ind3_tank_swap` | PASS |
| `schematic=ind3_tank_order` | FAIL, `only in the layout: L$1 (la lc lb sub) inductor3 ...; only in the schematic: XL1 (la lb lc sub) inductor3 ...` |
| `schematic=ind3_tank_w4` | FAIL, `... w=5 s=2.097 d=60.026 nr_r=2 m=1; only in the schematic: XL1 ... w=5.2 ...` |
| `schematic=ind3_tank_nr3` | FAIL, `... only in the schematic: XL1 ... nr_r=3 m=1` |
| `layout=ind3_tank_notap` | FAIL, `the port sub has no label on a shape of the layout's top cell` |
| `cell=ind3_dmin layout=ind3_dmin schematic=ind3_dmin_d40` | FAIL, `... d=50.612 ...; only in the schematic: XL1 ... d=40 ...` |
| `cell=ind3_dmin layout=ind3_dmin schematic=ind3_dmin_d50` | PASS |
| `cell=ind2 layout=ind2 schematic=ind2` | PASS, `for its inductor2` |
| `cell=ind2 layout=ind2 schematic=ind2_inductor` | PASS, `for its inductor` |
| `cell=ind3_pair layout=ind3_pair schematic=ind3_pair` | PASS |
| `cell=ind3_r90 ...`, `cell=ind3_r180 ...` | PASS |

Compared with the kit deck, signoff differs in four ways:
- It accepts the `X` line as well as the `L` line, and both `inductor2` and `inductor` for an `inductor2` cell.
- LA and LB may be exchanged. Its netgen script declares `permute ... inductor3_class0 1 3`, so the swapped schematic passes, and so does the R180 tank, which its own flat run of the deck extracts as `L$1 LB|label1x LC|label0x LA|label2x ...`. The centre tap must still be the second terminal.
- w, s and d must agree within 1 %, not 5 %, so the 4 % wider w fails. The drawn tank reads s 0.14 % and d 0.04 % off its parameters, well inside.
- A missing substrate label is reported by name.

`area_um2` is the top cell's bounding box, tap included (24902 µm² for `ind3_tank`, 20949 µm² for `ind3_tank_notap`).

### PEX with a project netlist

Magic reads the spiral as plain metal, with LA, LB and LC on one node (`flat.ext` in the run's folder has `equiv "label0x" "label2x"` and `equiv "label0x" "label1x"`), and finds 11.11 fF from it to the substrate (`C0 label0x label3x 11.1135f`). The project netlist must hold at least half of that. Every row is `signoff run tests/cases/inductor_lvs/signoff_ind3_extracted.toml --only lvs,pex -D extracted=NAME`.

| NAME | Netlist | pex |
| --- | --- | --- |
| `ind3_tank_extracted` | the device alone | ERROR, `it holds 0 fF of wiring, under half of the 11.11 fF that Magic finds` |
| `ind3_tank_extracted_low` | 2.7 fF on LA and on LB | ERROR, `it holds 5.4 fF of wiring, under half of the 11.11 fF that Magic finds` |
| `ind3_tank_extracted_c` | 5.56 fF on LA and on LB | PASS, `11.12 fF and 0 resistors of wiring`, `note: wire resistance is extracted only where parasitics = "rc"` |
| `ind3_tank_extracted_w10` | 5.56 fF each, w=5.5u | ERROR, `L1 is inductor3 count=1 w=5 s=2.1 d=60 nr_r=2 in the schematic and count=1 w=5.5 s=2.1 d=60 nr_r=2 in the layout` |

The project netlist is compared with the schematic (the last row), while `lvs` compares the layout with the schematic. With `extracted` set, `signoff extract ... ind3_tank -D extracted=ind3_tank_extracted_c` prints `wrote build/extracted/ind3_tank.spice`, a copy of the project netlist headed `extracted by the project`.

## Rules for lcvco16

- Keep the symbol's terminal order LA LC LB B and the model name `inductor3` (or `inductor` for an `inductor2`). The project's netlists use the ordinary `X` line, which signoff reads and ngspice simulates. A direct run of the kit deck needs the `L` line of `lvs_format`.
- Keep d at or above `inductor_minD` for the chosen w, s and nr_r, and put the drawn d into the schematic.
- Label the substrate on a tap in the top cell (`vss` on the guard ring in `lcvco16_stage`).
- Run the kit deck in deep mode when it is run directly.
- Give every cell that holds an inductor a project netlist as its `extracted`, with at least half of Magic's capacitance, and an inductor model in `spice.include`.

## Not tried

- A full `signoff run` of these configurations (`drc`, `lock`, `spec`), and DRC of the study cells, whose tap is drawn only for LVS.
- `inductor3` with more than two turns, other w or s, `inductor2` with more than one turn, and the PCell's `subE` and `blockqrc` options.
- Mirrored placements, and rotations in a hierarchy deeper than one level.
- Netlisting the xschem symbols with xschem itself. The schematics here are written by hand in the symbols' two formats.
- Simulation with the stand-in model, and `parasitics = "rc"`.
