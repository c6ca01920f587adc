# Extraction of cells with an inductor

Magic does not know the kit's `inductor3`, and the sign-off command asks for the project's own netlist of every cell that holds one. `make extract` writes it for `lcvco16_stage` to `build/extracted/lcvco16_stage.spice`, which `signoff/lcvco16.toml` names as the cell's `extracted`. The netlist must match the schematic and hold at least half of the capacitance that Magic finds on the whole layout, and `signoff run` judges both.

## Flow

`layout/extract.py` takes the cell's GDS and its schematic netlist:

1. Every `inductor3` (or `inductor2`) placed in the top cell is read from its PCell: its size from the PCell's annotation (width, space, diameter, turns) and its ports from the texts on IND (27/25).
2. The instance is deleted and a metal stub is drawn on each of its port pins (TopMetal1 for `LA` and `LB`, TopMetal2 for `LC`). The net at each stub is found through the metal stack from the top cell's labels. A stub on an unlabelled net gets a label `L1_LA` and so on, so that Magic names that net the same way. The top cell is flattened, because Magic finds devices only in shapes that share a cell, and written to `build/extract/<cell>/`.
3. Magic extracts that layout with coupling and ground capacitance (`ext2spice cthresh 0`) and no resistance.
4. Magic gives one device a finger. Fingers that share gate, bulk, model, length and both channel ends are merged into one multi-finger device with summed width and junctions, which is the device that the kit's model describes. PSP keeps a fixed overlap term at the ends of each device, so a device a finger would put about 0.2 fF of extra overlap on every finger.
5. Magic extracts an isolated conductor (a net that only capacitors touch) as a net of its own, which leaves ngspice a node with no DC path and a singular matrix. Each such net is removed by star-mesh reduction: it joins its neighbours through its capacitors in series, C_i·C_j/ΣC between every pair of them, which holds at every frequency.
6. One `inductor3` line is added per inductor between the nets at its stubs, with the substrate terminal on `vss`, and the ports are put in the schematic's order.

The netlist is written under a temporary name and renamed at the end. A step that fails (a missing or garbled GDS, a cell without an inductor, ports unlike the schematic's, Magic stopping early) removes the old netlist and writes none. `tests/test_extract.py` runs these cases on layouts made by `tests/cases/extract_cases.py`.

The inductor's own capacitance and loss are in its model (`doc/inductor_model.md`), which is why its metal is left out of Magic's run. The leads from the inductor to the devices are extracted as wiring capacitance only. Their series inductance and resistance are not in the netlist yet (`extract:lead_rl` in `signoff/pending`).

## Figures for lcvco16_stage

From `make extract` and `signoff run signoff/lcvco16.toml` on this machine, with the sized point:

| Item | Value |
|---|---|
| time of `make extract` | 1.2 s |
| devices after merging fingers | 13 MOS devices, 16 MIM capacitors, 6 `rhigh`, 2 `rppd`, 1 inductor |
| capacitance in our netlist | 280.3 fF (289.3 fF in signoff's count of the netlist it simulates) |
| capacitance that Magic finds with the spiral in the layout | 306.8 fF (signoff's own run, `build/signoff/lcvco16/cells/lcvco16_stage/flat.spice`) |
| `pex` | pass, LVS of our netlist against the schematic included |
| wiring of the tank nodes and bank plates | `make parasitics` reads them into `design/parasitics.toml` for `valphi size` |

Magic's count holds the spiral's metal, but Magic joins `LA`, `LC` and `LB` through it (its `flat.ext` holds `equiv` lines for the labels of `vdd`, `outp` and `outn`) and so loses the capacitance between the tank nodes. The first-pass stage showed the spiral adding only 5 fF to Magic's count. The 26.5 fF by which Magic's count now exceeds ours holds that, and the series reduction of the isolated conductors, and we did not split it further.
