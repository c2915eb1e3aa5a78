# alfbiasref

alfbiasref is a 2.00 uA temperature-compensated bias current reference for the analog blocks of a
processor die on SKY130 (sky130A, 1.8 V devices). It runs from the core's 1.62 to 1.98 V supply over
-20 to 110 C and sources two cascoded copies of its current into loads near 0.9 V.

The PTAT and CTAT currents come from dynamic-threshold MOS (DTMOS) units: nfet_01v8 devices of W/L 30,
each in its own deep-n-well p-well with gate, drain and body tied, so that they stay in weak
inversion. An error amplifier holds two branches at one voltage. Branch P is DT0 in parallel with
R1A, branch N is R2 in series with a keyed bank of K units (K = 7 to 10), all in parallel with R1B. Each branch then carries V/R1 + dV/R2, where dV = n VT ln K is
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
| `alfbiasref_trimres` | xschem (typed out by `xschem/alfbiasref_trimres.py`) | a fixed part of 76.25 res_high_po units and binary segments of 32 to 1 units, each bypassed by a switch sized with its segment |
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

All figures are schematic figures (transistors, no extracted layout yet) from one `signoff run
signoff/alfbiasref.toml` of commit 7332bbf, which ended SIGNOFF OPEN, corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and
ff_hot (1.98 V, 110 C). The model, the drawn core and the decoder logic are not built yet, so no
figure here is extracted or from the model. Trimmed figures use the codes that the trim search picks
at each corner.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| Output current after trim at 27 C, codes found at 1.8 V and held at the corner supply | at least 1.96, at most 2.04 uA | 2.0089 uA | ss_cold | 1.9945 to 2.0089 | met on the schematic |
| Temperature coefficient after trim, box method over -20 to 110 C | at most 150 ppm/C | 70.822 ppm/C | ss_cold | 41.438 to 70.822 | met on the schematic |
| Temperature coefficient after trim, stretch | at most 60 ppm/C | 70.822 ppm/C | ss_cold | 41.438 to 70.822 | missed on the schematic (stretch) |
| Magnitude trim reach above the nominal code's current | at least 30 % | 32.301 % | ss_cold | 32.301 to 32.405 | met on the schematic |
| Magnitude trim reach below the nominal code's current | at least 30 % | 30.223 % | ss_cold | 30.223 to 30.303 | met on the schematic |
| Largest current step between adjacent magnitude codes | at most 1.4 % | 1.3961 % | ff_hot | 1.3925 to 1.3961 | met on the schematic |
| Whole circuit after power-up, nominal codes, each output | at least 1.7, at most 2.3 uA | 2.017 uA | tt | 2.017 to 2.017 | met on the schematic |
| Whole circuit after power-up, nominal codes, each output, within the trim reach | at least 1.4, at most 2.6 uA | 2.313 uA | ff_hot | 1.803 to 2.313 | met on the schematic |
| Untrimmed current of output 1, mean plus and minus 3 sigma under mismatch at typical | at least 1.7, at most 2.3 uA | 2.1264 uA | tt, 3sigma of 30 samples | 1.916 to 2.1264 | met on the schematic |
| Total supply current at typical, outputs included, from a transient | at most 24 uA | 16.905 uA | tt | 16.905 to 16.905 | met on the schematic |
| Supply sensitivity (dI/I)/dVDD at DC, magnitude | at most 0.01 1/V | 0.0041648 1/V | ss_cold | 0.00015552 to 0.0041648 | met on the schematic |
| Supply sensitivity (dI/I)/dVDD at 1 MHz, magnitude | at most 0.3 1/V | 0.1541 1/V | ss_cold | 0.087721 to 0.1541 | met on the schematic |
| Error-loop phase margin | at least 55 deg | 72.051 deg | ff_hot | 72.051 to 123 | met on the schematic |
| Time from the start of a 1 us supply ramp to 1.62 V until the output stays within 1% of its final current | at most 20 us | 14.959 us | ff_hot vdd=1.62 | 7.8403 to 14.959 | met on the schematic |
| Time after a 1 ms supply ramp reaches 1.62 V until the output stays within 1% of its final current, zero if already there; no stall | at most 20 us | 0 us | tt vdd=1.62 | 0 to 0 | met on the schematic |
| Largest difference between the model's and the schematic's output current over -20 to 110 C | at most 0.5 % | not measured |  |  | not measured |
| Integrated output current noise from 1 kHz to 1 MHz, rms, an estimate from .noise | at most 0.1 % | not measured |  |  | not measured (stretch) |
| Self-checking bench of the trim decoder against its reference model, failed checks | at most 0  | not measured |  |  | not measured |
| Outputs that are unknown after inputs settle, Icarus | at most 0  | not measured |  |  | not measured |
| Worst slack of the routed decoder at the slow Liberty corner, 5% derate | at least 0 ns | not measured |  |  | not measured |
| Worst slack of the routed decoder at the fast Liberty corner, 5% derate | at least 0 ns | not measured |  |  | not measured |
| Routing and DRC violations of the routed decoder | at most 0  | not measured |  |  | not measured |
| Whole circuit after power-up with every trim pin left open, each output | at least 1.7, at most 2.3  | 2.017 | tt | 2.017 to 2.017 | met on the schematic |
| Error amplifier open-loop dc gain over input common mode 0.27 to 0.6 V, output at the gate line's level | at least 66 dB | 90.83 dB | ff_hot | 90.83 to 106.53 | met on the schematic |
| Chain conductance rises with every code step, all 64 codes, R1 and R2 chains | at least 1  | 1 | tt | 1 to 1 | met on the schematic |
| Largest conductance step between adjacent codes of one chain | at most 1.36 % | 1.3043 % | ss_cold | 1.3015 to 1.3043 | met on the schematic |
| Worst switch on-resistance against its own segment, LSB and MSB | at most 0.5 % | 0.44656 % | ff_hot | 0.34481 to 0.44656 | met on the schematic |
| Decoder outputs off their expected rail by more than 10% of vdd | at most 0  | 0 | tt | 0 to 0 | met on the schematic |
| Bank code read back with every pin open | at least 1, at most 1  | 1 | tt | 1 to 1 | met on the schematic |
| Magnitude code read back with every pin open | at least 40, at most 40  | 40 | tt | 40 to 40 | met on the schematic |
| Inversion coefficient of one DTMOS unit at 1.5 uA, against the specific current of its channel | at most 0.1  | 0.093752 | ss_cold | 0.072218 to 0.093752 | met |
| Whole circuit after power-up at ss_cold and 1.98 V, nominal codes, each output | at least 1.4, at most 2.6  | 5.0926 | ss_cold vdd=1.98 | 5.0926 to 5.0926 | missed on the schematic |

One crossing of the specified ranges fails: with slow devices at -20 C and a 1.98 V supply the
power-up does not lock and the output swings between 0 and 18 uA (row function_cold_high_supply,
5.09 uA average, `signoff sim signoff/alfbiasref.toml function --corner ss_cold --at vdd=1.98`). The
same design locks at tt and ff_hot at 1.98 V and at all three corners at 1.62 V.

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
