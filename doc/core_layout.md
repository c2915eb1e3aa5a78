# Core layout

The core (`alfbiasref_core`) is drawn by `layout/alfbiasref_core.tcl`, which places the PDK's Magic device generators and wires them with straight metal. `make layout` writes `build/layout/alfbiasref_core.gds`, and `make layout_png` redraws the picture below from it.

![core layout](alfbiasref_core_layout.png)

## Floorplan

The DTMOS units form a 3 x 5 array with DT0 at the centre. Every unit sits in its own deep n-well, whose n-well ring and the unit's p-well tap are both tied to the unit's gate and drain node (vp for DT0, vd for the bank, vss for the dummies). The deep n-wells are 11.91 um x 9.6 um on a 19 um x 16.5 um pitch, which keeps the 6.3 um deep n-well spacing.

| Row | Column 0 | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|---|
| 2 | dummy | unit 3 | unit 6 | unit 1 | dummy |
| 1 | unit 4 | unit 9 (key2) | DT0 | unit 8 (key1) | unit 5 |
| 0 | dummy | unit 0 | unit 7 (key0) | unit 2 | dummy |

Units 0 to 5 are three pairs about DT0. Unit 6 is paired with unit 7 and unit 8 with unit 9, so the bank's centroid is on DT0 for K = 8 and K = 10, and off it by a seventh of a row pitch for K = 7 and a ninth of a column pitch for K = 9.

Each unit's source leaves on metal2 into the channel to its left and runs down on metal3 to its keying switch in the row below the array. DT0's source line feeds its seven parallel switches. The bank drains are joined on metal2 in the channels between rows.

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

Magic extracts no deep n-well junction, so the ps2dn diodes stay in the top netlist and in the core testbench. Magic does extract the deep n-well's area capacitance to the substrate (0.120 fF/um2), which the ps2dn model's junction capacitance (0.118 fF/um2) also carries, so that capacitance is counted twice in whole-circuit runs. The junctions in the top netlist take the drawn deep n-well size, 114.3 um2 and 43.0 um each.
