# alfbiasref

alfbiasref is a 2.00 uA temperature-compensated bias current reference for the analog blocks of a
processor die on SKY130 (sky130A, 1.8 V devices). It runs from the core's 1.62 to 1.98 V supply over
-20 to 110 C and sources two cascoded copies of its current into loads near 0.9 V.

The PTAT and CTAT currents come from dynamic-threshold MOS (DTMOS) units: nfet_01v8 devices, each in
its own deep-n-well p-well with gate, drain and body tied. An error amplifier holds two branches at one
voltage. Branch P is DT0 in parallel with R1A, branch N is R2 in series with a keyed bank of K units
(K = 7 to 10), all in parallel with R1B. Each branch then carries V/R1 + dV/R2, where dV = n VT ln K is
the PTAT voltage across R2, and the ratio R1/R2 sets the slope. A two-bit bank code trims the slope,
a six-bit code scales all three resistors together to trim the magnitude, and a current-sensing
start-up keeps the loop away from its false operating point.

## Block diagram

```
 vdd ──────┬───────────────┬────────────────┬─────────────────┐
           │               │                │                 │
     ┌─────┴─────┐   ┌─────┴──────┐   ┌─────┴──────┐   ┌──────┴──────┐
     │ startup   │vg │ erramp     │vga│ core       │vg │ outmirror   │── iout1
     │ lvt       ├──>│ folded     ├──>│ P1 P2      ├──>│ 2 cascoded  │── iout2
     │ replica   │ x │ PMOS in,   │ vg│ DT0, bank  │   │ copies,     │
     │ on vp     ├──>│ PMOS CS    │   │ of 10,     │<──┤ vcas bias   │
     └─────▲─────┘   │ Miller     │   │ key switch │vcas└────────────┘
           │vp       └──▲─────▲───┘   └─┬───┬───┬──┘
           └────────────┘vp   │vn       │vp │vn │vd
                              └─────────────────┘
   R1A: vp to vss    R1B: vn to vss    R2: vn to vd    (alfbiasref_trimres, one shared code)
   trim_dec: bank[1:0] -> key[2:0];  mag[5:0] -> R1 switch gates, and R2 gates on a quiet rail
```

| Cell | Kind | Contents |
|---|---|---|
| `alfbiasref_core` | xschem | P1/P2 cascoded pair with dummies, DT0 with seven parallel switches, ten bank units with their keying switches, four dummies |
| `alfbiasref_erramp` | xschem | lvt PMOS input pair folded into NMOS cascodes, lvt PMOS common-source second stage, 10 pF Miller capacitor with a 120 kohm nulling resistor |
| `alfbiasref_startup` | xschem | lvt replica with its gate on vp against a 0.27 uA pull-up; pulls vg low, holds x at vdd and injects current into vp while the units carry no current |
| `alfbiasref_trimres` | xschem (typed out by `xschem/alfbiasref_trimres.py`) | 76 fixed res_high_po units and binary segments of 32 to 1 units, each bypassed by a switch sized with its segment |
| `alfbiasref_outmirror` | xschem | two cascoded copies of the P1/P2 unit and the vcas bias |
| `alfbiasref_trim_dec` | SPICE, sky130_fd_sc_hd | thermometer bank decode, magnitude buffers, the quiet rail for R2's gates, weak pulls to the nominal code |
| `alfbiasref_open`, `alfbiasref` | SPICE | the top with the amplifier output (vga) and gate line (vg) as two ports, and the top that joins them; deep-n-well junctions |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V core supply |
| iout1, iout2 | output | 2.00 uA each, sourced into a load near 0.9 V |
| bank0, bank1 | input | slope code, static CMOS; open reads 1 |
| mag0 to mag5 | input | magnitude code, static CMOS; open reads 40; a higher code gives more current |

## Results

All figures are schematic figures (transistors, no extracted layout yet) from `signoff run
signoff/alfbiasref.toml` at commit time, corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and
ff_hot (1.98 V, 110 C). The model, the drawn core and the decoder logic are not built yet, so no
figure here is extracted or from the model. Trimmed figures use the codes that the trim search picks
at each corner.

RESULTS_TABLE

The rows that are missed, and the parts that are not built, stand in `signoff/pending` with their
best figures and reasons; CI prints that list. Design failures met so far are in
`doc/design_notes.md`, the design review table in `doc/design_review.rst`, and the datasheet in
`doc/datasheet.md`.

## Use

The sign-off tool `signoff` is required. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failure is on the pending list. The machine image provides ngspice, xschem,
the sky130A kit under `PDK_ROOT` and `signoff`.

Set up, then run the main job (the whole circuit's power-up at typical, printing the output currents):

```
python3 -m pip install -r requirements.txt
make sim
```

`make test` is what CI runs (`.ci/run`): it builds every netlist from source, runs the tests of the
project's own measurement code, then `signoff run` on every configuration in `signoff/`.
`make mismatch` runs the start-up benches and the trim chain on 30 mismatch samples, which is longer
than CI; its results are recorded in `doc/long_runs.md`. `make plots` redraws the datasheet curves
from the last `signoff run`.
