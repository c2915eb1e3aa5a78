# alfbiasref

alfbiasref is a 2.00 uA temperature-compensated bias current reference for the analog blocks of a
processor die on SKY130 (sky130A, 1.8 V devices). It runs from the core's 1.62 to 1.98 V supply over
-20 to 110 C and sources two cascoded copies of its current into loads near 0.9 V.

The PTAT and CTAT currents come from dynamic-threshold MOS (DTMOS) units: nfet_01v8 devices of W/L 30,
each in its own deep-n-well p-well with gate, drain and body tied, so that they stay in weak
inversion. An error amplifier holds two branches at one voltage. Branch P is DT0 in parallel with
R1A, branch N is R2 in series with a keyed bank of K units (K = 8 to 10 in steps of two thirds of a unit), all in parallel with R1B. Each branch then carries V/R1 + dV/R2, where dV = n VT ln K is
the PTAT voltage across R2, and the ratio R1/R2 sets the slope. A two-bit bank code trims the slope,
a six-bit code scales all three resistors together to trim the magnitude, and a current-sensing
start-up keeps the loop away from its false operating point. A power-down pin stops the reference's own currents, and on its release the
reference restarts through the same start-up as on a supply ramp.

## Block diagram

```
 vdd ──────┬───────────────┬────────────────┬─────────────────┐
           │               │                │                 │
     ┌─────┴─────┐   ┌─────┴──────┐   ┌─────┴──────┐   ┌──────┴──────┐
     │ startup   │vg │ erramp     │vga│ core       │vg │ outmirror   │── iout1
     │ lvt       ├──>│ folded     ├──>│ P1 P2      ├──>│ 2 cascoded  │── iout2
     │ replica   │x  │ PMOS in,   │ vg│ DT0, bank  │   │ copies,     │
     │ on vp     │<─>│ PMOS CS    │   │ 8 + 3 x 2/3│<──┤ vcas bias   │
     └─────▲─────┘   │ Miller     │   │ key switch │vcas└────────────┘
           │vp       └──▲─────▲───┘   └─┬───┬───┬──┘
           └────────────┘vp   │vn       │vp │vn │vd
                              └─────────────────┘
   R1A: vp to vss    R1B: vn to vss    R2: vn to vd    (alfbiasref_trimres, one shared code)
   trim_dec: bank[1:0] -> key[2:0];  mag[5:0] -> magb (R1 switch gates) -> quiet-rail buffers -> magq (R2);  pd -> pdx, pdxb
```

| Cell | Kind | Contents |
|---|---|---|
| `alfbiasref_core` | xschem, drawn | P1/P2 cascoded pair with dummies, DT0 with nine parallel switches, eight bank units and three keyed units of two thirds with their keying switches, three dummies; drawn by `layout/alfbiasref_core.tcl` (see `doc/core_layout.md`) |
| `alfbiasref_erramp` | xschem | lvt PMOS input pair folded into NMOS cascodes, lvt PMOS common-source second stage, 5 pF Miller capacitor with a 600-square nulling resistor, 5 pF from the gate line to vdd; the sinks from a degenerated lvt copy of vg, the tail and cascode bias from their own copies through an lvt PMOS mirror |
| `alfbiasref_startup` | xschem | lvt replica on vp (gate through 0.93 Mohm) against a hysteretic pull-up; while it acts it holds x at the load-diode level, pulls vg down through a mirror that fades as the branch current comes up and stays off once faded, and keeps a floor that follows the amplifier's load diode. In power-down it holds vg, xd and its active node at vdd and nbias at vss, cuts the pull-down (released through 1.24 Mohm and 1.8 pF) and the floor, and holds acting, its copy of active for the output stage, low |
| `alfbiasref_trimres` | xschem (typed out by `xschem/alfbiasref_trimres.py`) | a fixed part of 77.25 res_high_po units (77 in series, four in parallel) and binary segments of 32 to 1 units, the two lsb segments from parallel strings at four times the area, each bypassed by a switch sized with its segment |
| `alfbiasref_outmirror` | xschem | two cascoded copies at four times the P1/P2 area in the same model bin, fed from vg through a 100 kHz gate filter that a switch bypasses while the start-up acts and in power-down, 1 pF on each output, and the vcas bias, held at ground while the start-up acts |
| `alfbiasref_quietrail` | xschem | R2's six gate buffers (buf_4 from magb to magq) and their supply: 3 Mohm of res_high_po and 10 pF of MIM (30 us), charged through a switch while the start-up acts |
| `alfbiasref_trim_dec` | SPICE, sky130_fd_sc_hd, and SystemVerilog | thermometer bank decode, magnitude buffers for R1 and the quiet rail, pd buffers, weak pulls to the nominal code and to pd low; `rtl/alfbiasref_trim_dec.sv` describes the logic, `make equiv` proves the cells and the flow's routed netlist equal to it, and `flow/` takes it through the OpenROAD flow (see `doc/logic.md` and `doc/flow.md`) |
| `alfbiasref_open`, `alfbiasref` | SPICE | the top with the amplifier output (vga), the gate line (vg) and the amplifier's copy line (vgc) as ports, and the top that joins them; deep-n-well junctions |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V core supply |
| iout1, iout2 | output | 2.00 uA each, sourced into a load near 0.9 V |
| bank0, bank1 | input | slope code, static CMOS; open reads 1 |
| mag0 to mag5 | input | magnitude code, static CMOS; open reads 41; a higher code gives more current |
| pd | input | power-down, asserted high, static CMOS; open reads 0 (running) |

## Results

The figures below come from `.ci/run` in a fresh clone of commit 295e6a6, whose `signoff run` ended
SIGNOFF OPEN on the whole circuit's configuration and SIGNOFF PASS on the core's. The three rows
missed are the 1 us power-up with slow transistors at 110 C, at every code run there (20.4 to 23.0 us
against 20 us), and they stand on the pending list. Stretch rows are printed and gate nothing.
Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot
(1.98 V, 110 C, low). The core is simulated as extracted from its layout, and every other block as
its schematic, so every whole-circuit figure below mixes the two, including rows marked
(transistors). Rows marked (model) come from the Python model on block characteristics of the same
run, and rows marked (logic) from Icarus and the OpenROAD flow. Trimmed figures use the codes that
the trim search picks at each corner at 1.8 V. The margin is the distance of the worst figure from
its limit. The table is printed by `doc/results_table.py` from the run's folder.

| Row | Limit | Worst | Where | Range over corners | Margin | Status |
|---|---|---|---|---|---|---|
| Output current after trim at 27 C, codes found at 1.8 V and held at the corner supply (transistors, extracted core) | at least 1.96, at most 2.04 uA | 1.9947 uA | ff_hot | 1.9947 to 1.9999 | 0.0347 uA | met |
| Temperature coefficient after trim, box method over -20 to 110 C (transistors, extracted core) | at most 150 ppm/C | 47.94 ppm/C | ss_cold | 41.209 to 47.94 | 102.1 ppm/C | met |
| Temperature coefficient after trim, stretch (transistors) | at most 60 ppm/C | 47.94 ppm/C | ss_cold | 41.209 to 47.94 | 12.06 ppm/C | met (stretch) |
| Magnitude trim reach above the nominal code's current (transistors) | at least 30 % | 30.448 % | ss_cold | 30.448 to 30.689 | 0.448 % | met |
| Magnitude trim reach below the nominal code's current (transistors) | at least 30 % | 30.722 % | ss_cold | 30.722 to 30.905 | 0.722 % | met |
| Largest current step between adjacent magnitude codes (transistors) | at most 1.4 % | 1.3826 % | ff_hot | 1.3733 to 1.3826 | 0.0174 % | met |
| Whole circuit after power-up, nominal codes, each output (transistors) | at least 1.7, at most 2.3 uA | 2.0214 uA | tt | 2.0214 to 2.0214 | 0.2786 uA | met |
| Whole circuit after power-up, nominal codes, each output, within the trim reach (transistors) | at least 1.4, at most 2.6 uA | 2.3155 uA | ff_hot | 1.8129 to 2.3155 | 0.2845 uA | met |
| Untrimmed current of output 1, mean plus and minus 3 sigma under mismatch at typical (transistors, schematic) | at least 1.7, at most 2.3 uA | 2.1149 uA | tt, 3sigma of 30 samples | 1.9004 to 2.1149 | 0.1851 uA | met |
| Total supply current at typical, outputs included, from a transient (transistors) | at most 24 uA | 18.705 uA | tt | 18.705 to 18.705 | 5.295 uA | met |
| Supply sensitivity (dI/I)/dVDD at DC, magnitude (transistors, extracted core) | at most 0.01 1/V | 0.0033378 1/V | ss_cold | 0.00019413 to 0.0033378 | 0.006662 1/V | met |
| Supply sensitivity (dI/I)/dVDD at 1 MHz, magnitude (transistors, extracted core) | at most 0.3 1/V | 0.1174 1/V | ss_cold | 0.037256 to 0.1174 | 0.1826 1/V | met |
| Error-loop phase margin (transistors) | at least 55 deg | 65.854 deg | ff_hot | 65.854 to 84.355 | 10.85 deg | met |
| Time from the start of a 1 us supply ramp to 1.62 V until the output stays within 1% of its final current (transistors) | at most 20 us | 14.353 us | tt vdd=1.62 | 11.891 to 14.353 | 5.647 us | met |
| Time after a 1 ms supply ramp reaches 1.62 V until the output stays within 1% of its final current, zero if already there; no stall (transistors) | at most 20 us | 0 us | tt vdd=1.62 | 0 to 0 | 20 us | met |
| Largest difference between the model's and the schematic's output current over -20 to 110 C (model against transistors) | at most 0.5 % | 0.075803 % | tt | 0.075803 to 0.075803 | 0.4242 % | met |
| Integrated output current noise from 1 kHz to 1 MHz, rms, an estimate from .noise (model) | at most 0.1 % | 0.079175 % | ff_hot | 0.062496 to 0.079175 | 0.02083 % | met (stretch) |
| Self-checking bench of the trim decoder against its reference model, failed checks (logic) | at most 0 | 0 | tt | 0 to 0 | 0 | met |
| Outputs that are unknown after inputs settle, Icarus (logic) | at most 0 | 0 | tt | 0 to 0 | 0 | met |
| Worst slack of the routed decoder at the slow Liberty corner, 5% derate (logic) | at least 0 ns | 0.6178 ns | tt | 0.6178 to 0.6178 | 0.6178 ns | met |
| Worst slack of the routed decoder at the fast Liberty corner, 5% derate (logic) | at least 0 ns | 0.2328 ns | tt | 0.2328 to 0.2328 | 0.2328 ns | met |
| Routing and DRC violations of the routed decoder (logic) | at most 0 | 0 | tt | 0 to 0 | 0 | met |
| Whole circuit after power-up with every trim pin left open, each output (transistors) | at least 1.7, at most 2.3 uA | 2.0214 uA | tt | 2.0214 to 2.0214 | 0.2786 uA | met |
| Error amplifier open-loop dc gain over input common mode 0.27 to 0.6 V, output at the gate line's level (transistors) | at least 66 dB | 89.419 dB | ff_hot | 89.419 to 98.128 | 23.42 dB | met |
| Smallest Vds - Vdsat of the error amplifier's current sources over input common mode 0.27, 0.4 and 0.6 V (transistors) | at least 50 mV | 121.36 mV | ss_cold | 121.36 to 178.9 | 71.36 mV | met |
| Chain conductance rises with every code step, all 64 codes, R1 and R2 chains (transistors) | at least 1 flag | 1 flag | tt | 1 to 1 | 0 flag | met |
| Largest conductance step between adjacent codes of one chain (transistors) | at most 1.36 % | 1.2889 % | ss_cold | 1.285 to 1.2889 | 0.0711 % | met |
| Worst switch on-resistance against its own segment, LSB and MSB (transistors) | at most 0.5 % | 0.40182 % | ff_hot | 0.29232 to 0.40182 | 0.09818 % | met |
| Trim search points rerun from a supply ramp that are not flat within 0.1 % over their last 10 us, or sit outside 1.40 to 2.60 uA scaled to their code (transistors) | at most 0 count | 0 count | tt | 0 to 0 | 0 count | met |
| Decoder outputs off their expected rail by more than 10% of vdd (transistors) | at most 0 count | 0 count | tt | 0 to 0 | 0 count | met |
| Bank code read back with every pin open (transistors) | at least 1, at most 1 code | 1 code | tt | 1 to 1 | exact | met |
| Magnitude code read back with every pin open (transistors) | at least 41, at most 41 code | 41 code | tt | 41 to 41 | exact | met |
| Bank code read back from the RTL with every pin open on the pull model, -1 where unknown (logic) | at least 1, at most 1 code | 1 code | tt | 1 to 1 | exact | met |
| Magnitude code read back from the RTL with every pin open on the pull model, -1 where unknown (logic) | at least 41, at most 41 code | 41 code | tt | 41 to 41 | exact | met |
| Inversion coefficient of one DTMOS unit at 1.5 uA, against the specific current of its channel (transistors) | at most 0.1 I/Ispec | 0.093752 I/Ispec | ss_cold | 0.072218 to 0.093752 | 0.006248 I/Ispec | met |
| Greatest output current during a 1 us ramp to 1.62 V over the final current, pair as drawn and skewed 3 mV each way (transistors) | at most 1.5 x final | 1.0016 x final | ff_hot vdd=1.62 | 1 to 1.0016 | 0.4984 x final | met |
| Time from the supply reaching 1.62 V on a 1 us ramp until the output first passes 5% of its final current, pair as drawn and skewed 3 mV each way (transistors) | at most 2 us | 1.9483 us | ss_cold vdd=1.62 | 0.97341 to 1.9483 | 0.0517 us | met |
| Time from the start of a 1 us supply ramp to 1.62 V until the output stays within 1% of its final current, margin under the specification's 20 us for mismatch (transistors) | at most 15 us | 14.353 us | tt vdd=1.62 | 11.891 to 14.353 | 0.647 us | met |
| Time from the start of a 1 us supply ramp to 1.62 V until the output stays within 1% of its final current, at -20 and 110 C with each corner's transistors and passives, pair as drawn and skewed 3 mV each way (transistors) | at most 20 us | 21.894 us | ss_cold temp=110 vdd=1.62 | 10.635 to 21.894 | -1.894 us | missed |
| Time from the start of a 1 us supply ramp to 1.62 V until the output stays within 1% of its final current, slow transistors and high passives at 110 C, bank 1 and magnitude codes 0, 41 and 63 (transistors) | at most 20 us | 22.979 us | ss_cold mag=63 temp=110 vdd=1.62 | 20.395 to 22.979 | -2.979 us | missed |
| Time from the start of a 1 us supply ramp to 1.62 V until the output stays within 1% of its final current, slow transistors and high passives at 110 C, at the trim search's code for ss_cold (bank 2, magnitude 48) (transistors) | at most 20 us | 22.221 us | ss_cold bank=2 mag=48 temp=110 vdd=1.62 | 21.923 to 22.221 | -2.221 us | missed |
| Greatest output current during a 1 ms ramp to 1.62 V over the final current, pair as drawn and skewed 3 mV each way (transistors) | at most 1.5 x final | 1.0763 x final | ss_cold vdd=1.62 | 1 to 1.0763 | 0.4237 x final | met |
| Falls of the start-up's active node through half the supply during a 1 us ramp to 1.62 V, counted above 0.8 V (transistors) | at least 1, at most 1 count | 1 count | tt vdd=1.62 | 1 to 1 | exact | met |
| Falls of the start-up's active node through half the supply during a 1 ms ramp to 1.62 V, counted above 0.8 V (transistors) | at least 1, at most 1 count | 1 count | tt vdd=1.62 | 1 to 1 | exact | met |
| Time from the end of a 10 us dip of the supply to 0.5 V until the output stays within 1% of its final current (transistors) | at most 20 us | 10.425 us | ss_cold | 6.4588 to 10.425 | 9.575 us | met |
| Output current 48 us after the supply returns from a dip to 0.5 V (transistors) | at least 1.4, at most 2.6 uA | 2.3154 uA | ff_hot | 1.8129 to 2.3154 | 0.2846 uA | met |
| Start-up releases after a 10 us dip of the supply to 0.5 V (transistors) | at least 1, at most 1 count | 1 count | tt | 1 to 1 | exact | met |
| Error-loop gain margin at the vga/vg break, codes 0, 41 and 63 (transistors) | at least 10 dB | 10.501 dB | ss_cold | 10.501 to 15.974 | 0.501 dB | met |
| Passes of the error-loop gain through 0 dB from 10 Hz to 1 GHz, codes 0, 41 and 63 (transistors) | at least 1, at most 1 count | 1 count | tt | 1 to 1 | exact | met |
| Greatest loop-gain magnitude at the break between the gate line and the amplifier's bias copies, from 10 Hz to 1 GHz, codes 0, 41 and 63 (transistors) | at most 0.3 V/V | 0.11259 V/V | ff_hot | 0.065333 to 0.11259 | 0.1874 V/V | met |
| Largest deviation of each output from its settled value after a 0.18 V supply step in 1 ns, up and back down, through the decoupling (transistors) | at most 5 % | 1.828 % | ss_cold | 0.93285 to 1.828 | 3.172 % | met |
| Time from each edge of a 0.18 V supply step until each output stays within 1 % of its settled value (transistors) | at most 2 us | 0.93742 us | ss_cold | 0 to 0.93742 | 1.063 us | met |
| Change of each output's average current under a 100 mV, 20 MHz square wave with 1 ns edges on the supply, against the quiet circuit (transistors) | at most 0.1 % | 0.065641 % | ss_cold | 0.012222 to 0.065641 | 0.03436 % | met |
| Largest deviation of each output from its quiet current while the 100 mV, 20 MHz aggressor runs (transistors) | at most 1 % | 0.68907 % | ss_cold | 0.35734 to 0.68907 | 0.3109 % | met |
| Whole circuit after power-up at ss_cold and 1.98 V, nominal codes, each output (transistors) | at least 1.4, at most 2.6 uA | 1.8136 uA | ss_cold vdd=1.98 | 1.8136 to 1.8136 | 0.4136 uA | met |
| Box temperature coefficient over -20 to 110 C that the model predicts at the codes it picks as the trim search does (model) | at most 150 ppm/C | 48.105 ppm/C | ss_cold | 46.202 to 48.105 | 101.9 ppm/C | met |
| Trimmed output current at 27 C, worst case of half a magnitude step, the supply from 1.8 V to 1.62 or 1.98 V, and three sigma of copy mismatch and noise (model) | at most 1.5 % | 1.1419 % | ss_cold | 0.98762 to 1.1419 | 0.3581 % | met |
| pd level read back from the RTL's pdx and pdxb with every pin open on the pull model, -1 where unknown or not complementary (logic) | at least 0, at most 0 level | 0 level | tt | 0 to 0 | exact | met |
| pd level read back from pdx and pdxb with every pin open, -1 where they are not complementary (transistors) | at least 0, at most 0 level | 0 level | tt | 0 to 0 | exact | met |
| Supply current in power-down, pins at the open-pin codes, mean over the last 20 us of a 200 us hold, from a transient (transistors) | at most 100 nA | 0.48276 nA | tt | 0.48276 to 0.48276 | 99.52 nA | met |
| Supply current in power-down at ff_hot, pins at the open-pin codes, printed and not judged (transistors) | at most 100 nA | 27.172 nA | ff_hot | 27.172 to 27.172 | 72.83 nA | met (stretch) |
| Each output's current into its load in power-down, mean over the last 20 us of a 200 us hold (transistors) | at most 1 nA | 0.21848 nA | tt | 0.21848 to 0.21848 | 0.7815 nA | met |
| Greatest current of each output during a 1 us supply ramp with pd held high (transistors) | at most 1 nA | 0.19045 nA | tt | 0.19045 to 0.19045 | 0.8095 nA | met |
| Time from pd falling until each output stays within 1 % of its final current, magnitude codes 41, 0 and 63 and pd released half way up a 1 us ramp (transistors) | at most 20 us | 16.655 us | ss_cold | 8.7699 to 16.655 | 3.345 us | met |
| Greatest output current after pd falls over the final current, codes 41, 0 and 63 and the release during a ramp (transistors) | at most 1.5 x final | 1.1 x final | ss_cold | 1 to 1.1 | 0.4 x final | met |
| Falls of the start-up's active node through half the supply after pd falls, codes 41, 0 and 63 and the release during a ramp (transistors) | at least 1, at most 1 count | 1 count | tt | 1 to 1 | exact | met |
| Time from pd rising until each output stays under 1 % of its final current, codes 41, 0 and 63 (transistors) | at most 5 us | 4.4073 us | ss_cold | 2.2109 to 4.4073 | 0.5927 us | met |

| Drawn core | Limit | Figure | Status |
|---|---|---|---|
| PTAT voltage over VT ln K, each bank code, core alone (extracted) | 1.0 to 1.4 | 1.2184 to 1.2717 (worst 1.2717 at ss_cold) | met |
| DRC in Magic and KLayout, LVS, extraction with capacitance only | clean, match | clean, match, 571.8 fF of wiring | met |
| Area (`alfbiasref_core.area_um2`) | | 8258 um2 (104.4 um x 79.1 um) | |

The planted faults are caught: the swapped amplifier inputs by function_typical (0.79 to 1.30 uA), R2's unit
length typed as 9.45 um by the model's model_tc row (503 to 547 ppm/C over the corners), two bank keys
swapped in the decoder RTL by logic_bench (128 failed checks), a wrong open magnitude in the pull model by logic_open_mag (43 instead of 41), and the layout slip (every keying
switch's drain via on its source strip) by LVS.

The model (`model/`, run by the `model` bench, see `doc/model.md`) solves the branch equations on
characteristics of the DTMOS units, the chains, the pair, the copies and the amplifier that it
simulates at the same corner. It gives the error budget and the noise estimate of the datasheet.

The rows that are missed, and the parts that are not built, stand in `signoff/pending` with their
best figures and reasons; CI prints that list. Runs longer than CI (mismatch and the crossings of the
specified ranges) are recorded in `doc/long_runs.md`. Design failures are in `doc/design_notes.md`,
the design review table in `doc/design_review.rst`, and the datasheet in `doc/datasheet.md`.

## Use

The sign-off tool `signoff` is required. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list. The machine image provides ngspice,
xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `FLOW_HOME`,
the sky130A kit under `PDK_ROOT` and `signoff`.

Set up, then run the main job (the whole circuit's power-up at typical, printing the output currents):

```
python3 -m pip install -r requirements.txt
make sim
```

The test command:

```
make test
```

CI (`.ci/run`) runs the set-up, the main job and the test command in a fresh clone. `make sim`
builds the netlists and the core's layout before it simulates. The test command builds every
netlist and the core's layout from source, runs the tests of the project's own
measurement code and the model, runs ngspice's model parameter check at every corner and crossing
(`make modelcheck`), proves the decoder's cell netlist and the flow's routed netlist equivalent to its RTL (`make equiv`, which runs the flow first), and then
`signoff run` on every configuration in `signoff/`.

| Target | Runs | Record |
|---|---|---|
| `make mismatch` | start-up benches at ss_cold and ff_hot and the 1 us ramp with slow transistors at 110 C (30 samples each), the trim chain at tt, the trim search at tt (30 samples) and at ss_cold and ff_hot (16 each), the amplifier's offset at tt, the power-down wake at ss_cold and ff_hot (10 each) | `doc/long_runs.md` |
| `make crossings` | each block's shortest bench at the four crossing corners of `long/crossings.toml` | `doc/long_runs.md` |
| `make layout_png` | the core layout picture, `doc/alfbiasref_core_layout.png` | |
| `make plots` | the datasheet curves from the last `signoff run` | `doc/datasheet.md` |
| `make flow` | the decoder alone through the OpenROAD flow, into build/flow | `doc/flow.md` |
