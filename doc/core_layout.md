# Core layout

The core (`alfbiasref_core`) is drawn by `layout/alfbiasref_core.tcl`, which places the PDK's Magic device generators and wires them with straight metal. `make layout` writes `build/layout/alfbiasref_core.gds`, and `make layout_png` redraws the picture below from it.

![core layout](alfbiasref_core_layout.png)

## Floorplan

The DTMOS units form a 3 x 5 array with DT0 at the centre. Every unit sits in its own deep n-well, whose n-well ring and the unit's p-well tap are both tied to the unit's gate and drain node (vp for DT0, vd for the bank, vss for the dummies). DT0, the eight fixed units and the three dummies are six fingers of W 5 um, L 1 um in a deep n-well of 11.91 um x 9.6 um. The three keyed units are two-thirds units of four such fingers, so they stay in the same model bin, and their deep n-well is 9.33 um x 9.6 um. The pitch is 19 um x 16.5 um, which keeps the 6.3 um deep n-well spacing between full units.

| Row | Column 0 | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|---|
| 2 | dummy | unit 3 | unit 5 | unit 1 | dummy |
| 1 | unit 6 | keyed unit (key0) | DT0 | keyed unit (key1) | unit 7 |
| 0 | keyed unit (key2) | unit 0 | unit 4 | unit 2 | dummy |

The fixed units are four pairs about DT0, so the fixed bank has its centroid on DT0. The key0 and key1 units sit on either side of DT0, and the key2 unit takes a corner. With each unit weighted by its size, the bank's centroid lies off DT0 by

| Keyed count | K | Centroid offset from DT0 |
|---|---|---|
| 0 | 8 | 0 |
| 1 | 8.67 | 1.46 um (x) |
| 2 | 9.33 | 0 |
| 3 | 10 | 2.76 um (2.53 um in x, 1.10 um in y) |

Each unit's source leaves on metal2 into the channel to its left and runs down on metal3 to its keying switch in the row below the array. The switches are W 2 um, L 0.5 um for the full units and W 1.33 um for the keyed units, so every unit drops the same voltage. DT0's source line feeds nine parallel switches, the bank's mean K. The three keyed switches sit at the right end of the row, past the end of the vdd gate bus. The bank drains are joined on metal2 in the channels between rows.

The P1/P2 pair is one row of ten fingers (W 4 um, L 8 um each) above the array. Its drain strips follow P1, P2, P2, P1, with a dummy finger at each end, and every source strip is on vdd. The cascodes sit below the pair in three devices (MC1, MC2, MC1 with 2, 4 and 2 fingers). The n-well of the pair and cascodes is kept 4.5 um from the nearest deep n-well.

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd | metal3 | left trunk, near the pair |
| vss | metal1 | bus under the switches |
| vg | metal1 | left end, above the pair |
| vcas | metal1 | left end, between pair and cascodes |
| vp, vn | metal3 | channel between the cascodes and the array |
| vd | metal2 | right edge of the array |
| key0, key1, key2 | metal1 | gate stubs of the keyed switches |

## Notes

Magic extracts no deep n-well junction, so the ps2dn diodes stay in the top netlist and in the core testbench. Magic does extract the deep n-well's area capacitance to the substrate (0.120 fF/um2), which the ps2dn model's junction capacitance (0.118 fF/um2) also carries, so that capacitance is counted twice in whole-circuit runs. The junctions in the top netlist take the drawn deep n-well sizes, 114.3 um2 and 43.0 um for DT0 and the full units, and 89.57 um2 and 37.86 um for the keyed units.

## Results

`signoff run signoff/alfbiasref_core.toml` on commit 0955fc8 ended SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, Magic and KLayout | clean |
| LVS | match |
| Extraction, capacitance only | 571.8 fF of wiring |
| core_ptat, four codes at three corners | 1.218 to 1.272 (worst 1.272 at ss_cold) |
| Layout fault (switch_drain_on_source) | caught by LVS |
| Area | 8258 um2, as before, because the keyed units fit inside the old array |

## Design problems met

| Problem | Cause | Fix |
|---|---|---|
| The layout fault's patch no longer applied (`patch` exited with 1) | The switch loop places the full-width or the keyed switch cell, so the drain line moved and its context changed. | The patch was regenerated against the new drain line. |
