# alfbiasref datasheet

alfbiasref sources two copies of a 2.00 uA reference current into the mirror inputs of analog blocks
on a SKY130 processor die. The current is the sum of a CTAT part, the DTMOS voltage across R1, and a
PTAT part, the difference of two DTMOS voltages across R2. An error amplifier holds the two branches
at one voltage, a current-sensing start-up keeps the loop off its zero-current state, and a cascoded
PMOS mirror gives the two outputs. The mirror's gates are fed through a 100 kHz low-pass to vdd, so
the supply's fast edges and the loop's noise above that corner reach the outputs much reduced. A two-bit bank code sets the slope and a six-bit magnitude code
sets the current after manufacture. Both codes are static pins, and a power-down pin (pd) stops the reference's own currents.

Every figure below comes from `.ci/run` in a fresh clone of commit 0e9f4ca (`make test`, one `signoff
run` of each configuration, SIGNOFF PASS on both), unless its line names another source. Each figure says where it comes from:

- extracted: the whole circuit in ngspice with the core (DTMOS bank, keying switches, P1/P2 pair) as
  extracted from its layout and every other block as its schematic with estimated wire loads;
- schematic: a block or the whole circuit from schematics alone;
- model: the Python model on block characteristics of the same run (see the model notes).

Untrimmed figures use the nominal codes (bank 1, magnitude 41, which open pins also read). Trimmed
figures use the codes that the trim search picks at each corner at 1.8 V, held at the corner's
supply. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and
ff_hot (1.98 V, 110 C, low).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 110 | C |
| Output load (NMOS mirror input) | | 0.9 | 1.0 | V |
| Supply source | 10 ohm series with 100 pF on die | | | |
| Trim and pd pins | static CMOS levels, driven through 1 kohm or left open | | | |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V core supply |
| iout1, iout2 | output | 2.00 uA each, sourced into a load near 0.9 V |
| bank0, bank1 | input | slope code, static CMOS; open reads 1 |
| mag0 to mag5 | input | magnitude code, static CMOS; open reads 41; a higher code gives more current |
| pd | input | power-down, asserted high, static CMOS; open reads 0, so the reference runs |

## Trim codes

| Code | Pins | Range | Effect |
|---|---|---|---|
| bank | bank1, bank0 | 0 to 3, open reads 1 | K = 8 + 2 code / 3 DTMOS units in the bank (eight full units and up to three keyed units of two thirds); each code raises the slope by 40 to 51 ppm/C |
| magnitude | mag5 to mag0 | 0 to 63, open reads 41 | all three resistors are (140.25 - code) units; a higher code gives more current |

The decoder turns the bank code into three thermometer keys (key0 = bank0 or bank1, key1 = bank1,
key2 = bank0 and bank1) and buffers each magnitude bit twice, once for the R1 chains and once for R2 on a
quiet rail that follows vdd with a 30 us time constant (charged at once while the start-up acts), so
that a supply step does not drive R2's switch gates into the chain. Each pin has a weak pull to the open-pin code.

The trim search runs at 1.8 V on the mean of the two outputs. It measures each bank code at
magnitude 41, estimates that bank's magnitude code for 2.00 uA, takes the chord of each bank between
27 and 85 C at that code, keeps the bank whose chord lies nearest -17 ppm/C, and then picks the
magnitude code nearest 2.00 uA at 27 C. The codes are then held. The trimmed current is concave over
temperature, so its least box coefficient comes at a chord near -17 ppm/C rather than zero (trim
notes, Bank steps).

| Corner | Bank chords, codes 0 to 3 (ppm/C) | Bank | Magnitude | Box coefficient after trim (ppm/C) |
|---|---|---|---|---|
| tt | -73.1, -24.1, +19.2, +59.1 | 1 | 40 | 41.2 |
| ss_cold | -100.9, -49.9, -6.3, +33.8 | 2 | 48 | 47.9 |
| ff_hot | -50.0, -1.1, +42.2, +81.9 | 1 | 26 | 46.1 |

The chords come from the trim bench at each corner without mismatch, in `make mismatch` of commit
4976bc9 (extracted core). Under mismatch the chords of one code spread by about 23 ppm/C one sigma
between dies, and the four codes then cover a shift of -89 to +71 ppm/C, so every trimmed sample of
that run stayed within 60 ppm/C (38.1 to 56.0 ppm/C over 62 samples at the three corners).

## Characteristics

| Parameter | Condition | Source | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Output current, before trim | nominal codes, each output | extracted | 2.021 | 1.813 | 2.316 | uA |
| Untrimmed spread about the mean | 30 mismatch samples, least to greatest | extracted | 1.950 to 2.081 | | | uA |
| Untrimmed spread, mean plus and minus 3 sigma | 30 mismatch samples | extracted | 1.900 to 2.115 | | | uA |
| Output current after trim | 27 C | extracted | 2.000 | 1.997 | 1.995 | uA |
| Temperature coefficient after trim | box, -20 to 110 C | extracted | 41.2 | 47.9 | 46.1 | ppm/C |
| Temperature coefficient after trim | box, -20 to 110 C, the model's own codes | model | 47.0 | 48.1 | 46.2 | ppm/C |
| Model against transistors | largest difference over -20 to 110 C, after trim | model, extracted | 0.076 | 0.074 | 0.074 | % |
| Supply sensitivity at dc | codes 0 and 63, worst | extracted | 0.0018 | 0.0033 | 0.0015 | 1/V |
| Supply sensitivity at 1 MHz | codes 0, 41 and 63, worst | extracted | 0.072 | 0.117 | 0.048 | 1/V |
| Supply step, 0.18 V in 1 ns up and down | largest deviation of either output | extracted | 1.23 | 1.83 | 0.94 | % |
| Supply step, 0.18 V in 1 ns up and down | from each edge to within 1 %, worst | extracted | 0.60 | 0.94 | 0 | us |
| Aggressor, 100 mV, 20 MHz, 1 ns edges on the supply | change of the average output | extracted | 0.044 | 0.066 | 0.012 | % |
| Aggressor, 100 mV, 20 MHz, 1 ns edges on the supply | largest deviation from the quiet output | extracted | 0.40 | 0.69 | 0.36 | % |
| Output noise, 1 kHz to 1 MHz | after trim, estimate from .noise | extracted | 0.068 | 0.062 | 0.079 | % rms |
| Supply current | nominal codes, outputs included | extracted | 18.7 | 16.1 | 21.2 | uA |
| Error-loop phase margin | codes 0, 41 and 63, worst | extracted | 72.6 | 69.6 | 65.9 | deg |
| Error-loop gain margin | codes 0, 41 and 63, worst | extracted | 11.7 | 10.5 | 14.5 | dB |
| Start-up, 1 us ramp to 1.62 V | to 1 % of the final current, pair as drawn and skewed 3 mV each way | extracted | 14.4 | 14.3 | 11.9 | us |
| Start-up, 1 us ramp to 1.62 V, at -20 and 110 C | each corner's transistors and passives, pair as drawn and skewed 3 mV each way (`.ci/run` of 295e6a6) | extracted | 14.0, 14.7 | 14.3, 21.9 (missed) | 10.7, 11.9 | us |
| Start-up, 1 us ramp to 1.62 V, slow transistors at 110 C | magnitude codes 0, 41 and 63, and the trim code (bank 2, magnitude 48) (`.ci/run` of 295e6a6) | extracted | | 20.6, 21.9, 23.0, 22.2 (missed) | | us |
| Start-up delay, 1 us ramp to 1.62 V | from the supply reaching 1.62 V to 5 % of the final current | extracted | 0.97 | 1.95 | 1.28 | us |
| Start-up, 1 ms ramp to 1.62 V | after the ramp ends | extracted | 0 | 0 | 0 | us |
| Peak current during power-up | over the final current, worst of both ramps | extracted | 1.01 | 1.08 | 1.00 | |
| Restart after a 10 us dip to 0.5 V | to 1 % of the final current | extracted | 7.7 | 10.4 | 6.5 | us |
| Magnitude trim reach | above and below code 41's current | extracted | +30.58, -30.82 | +30.45, -30.72 | +30.69, -30.91 | % |
| Largest magnitude step | adjacent codes | extracted | 1.379 | 1.373 | 1.383 | % |
| Amplifier open-loop gain | input common mode 0.27 to 0.6 V, worst | schematic | 98.0 | 95.5 | 89.4 | dB |
| Amplifier headroom | smallest Vds - Vdsat of its current sources, input 0.27 to 0.6 V | schematic | 145 | 121 | 179 | mV |
| Amplifier offset, one sigma | 30 instances at the operating point (model's mismatch deck) | schematic | 1.61 | 1.69 | 1.55 | mV |

At ss_cold and 1.98 V, a crossing of the ranges that the corners do not reach, the untrimmed current
is 1.814 uA (extracted). The longer runs at the other crossings and under mismatch are in the long-run
record. In `make mismatch` of commit 4976bc9 every trimmed sample (30 at tt, 16 at each of ss_cold
and ff_hot) held both outputs within 1.981 to 2.019 uA, a box coefficient of 35.8 to 56.0 ppm/C, a
magnitude reach of at least 30.30 % up and 30.62 % down and a largest step of at most 1.397 %. It
missed four things, which stand on the pending list: the 1 us power-up took 21.5 to 22.0 us on one
die at ss_cold (3 of 180 runs over 20 us), the wake after power-down took up to 21.2 us on the same
die, the start-up delay passes 2 us on 12 of 30 samples at ss_cold (at most 3.55 us), and the
amplifier's offset has a sigma of 1.90 mV against 1.0 mV.

With slow transistors the 1 us power-up misses the specification's 20 us when warm. At 110 C it
takes 21.9 us at the nominal code, 20.6 to 23.0 us over magnitude codes 0 to 63 and 22.2 us at
ss_cold's trim code (startup bench of the `.ci/run` of commit 295e6a6, worst of the pair as drawn
and skewed), and hand runs of the same bench read 18.5 to 21.5 us at 85 C and up to 20.2 us at 27 C.
Every sample of `make mismatch` at 110 C misses, at 20.3 to 23.6 us. The output holds 6 to 10 % of
its final current for most of that time before the start-up releases (design notes, Start-up with
slow transistors when warm). Typical and fast transistors start within 14.7 us at -20 and 110 C. The
miss stands on the pending list.

The supply sensitivity is held to 0.3/V at 1 MHz by the specification. With the output filter it
stays under 0.14/V from 1 MHz to 1 GHz at every corner, measured at the source ahead of the 10 ohm
and 100 pF supply network. A supply step moves the outputs for the first few nanoseconds by the
charge that the cascodes' junctions couple in, which the 1 pF on each output absorbs, and then by
the filter's settling, which ends within 1 % in under 1 us.

## Power-down

pd is a static CMOS input like the trim pins, asserted high, with a weak pull-down, so an open pin
runs the reference. While pd is high the gate line and the output copies' gates are held at vdd, the
amplifier's bias is held off and the start-up is disabled, so every current in the reference's own
branches stops. Holding pd high still draws its pull-down's current from the pd driver: 0.95 uA at
tt, 0.72 uA at ss_cold and 1.05 uA at ff_hot, about 2000 times the supply current in power-down at
tt (one pull-down driven against its pull, pull_max_ua of the decoder bench in the `.ci/run` of
commit 295e6a6). When pd falls the circuit restarts through its own start-up with one release, as on
a supply ramp.

The supply current in the table is the vdd current alone, with the trim pins at their open-pin
levels. A pull-up pin (bank0, mag0, mag3 and mag5) driven low adds its pull-up's current to it:
0.55 uA at tt, 0.31 uA at ss_cold and 0.84 uA at ff_hot. A pull-down pin (bank1, mag1, mag2, mag4
and pd) driven high draws 0.95, 0.72 and 1.05 uA from its driver. These come from the decoder
bench's deck of `signoff sim` at 77dbfff, which gave the same pull_max_ua, rerun by hand with each
pin's current printed: bank0, mag3 and mag5 for the pull-ups and every pull-down. The bench leaves
mag0 at its open level, and its pull-up is drawn as the other three. The sleep time is set by each
output's 1 pF capacitor discharging into its load. When pd rises, each output first jumps to up to
1.86 times its final current for 40 to 220 ns before it falls (powerdown bench of the `.ci/run`
above, extracted); this stands on the pending list.

| Parameter | Condition | Source | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Supply current in power-down | vdd current alone, last 20 us of a 200 us hold, code 41 | extracted | 0.48 | 0.36 | 27.2 | nA |
| Output current in power-down | each output, same window | extracted | 0.22 | 0.21 | 0.25 | nA |
| Output current with pd held through a 1 us supply ramp | greatest, each output | extracted | 0.19 | 0.16 | 0.27 | nA |
| Wake time | pd falling until each output stays within 1 % of its final current, codes 41, 0 and 63, and pd released during a ramp | extracted | 13.5 to 15.1 | 13.7 to 16.7 | 8.8 to 11.2 | us |
| Greatest current during wake | over the final current | extracted | 1.000 | 1.100 | 1.001 | x final |
| Start-up releases during wake | | extracted | 1 | 1 | 1 | count |
| Sleep time | pd rising until each output stays under 1 % of its final current, codes 41, 0 and 63 | extracted | 2.4 to 3.9 | 2.7 to 4.4 | 2.2 to 3.7 | us |

The figures come from the powerdown bench of the `.ci/run` above. Under mismatch (`make mismatch` of
4976bc9, 10 samples at each of ss_cold and ff_hot) the wake takes 7.9 to 21.2 us with one release and
a peak of at most 1.19 times the final current. The slowest die at ss_cold misses 20 us (pending
list).

## Error budget

The model works every term at 27 C, where the trimmed-current row is judged, at the corner's process
and supply. Mismatch terms drawn from the same instances are summed per instance before the sigma is
taken, and the supply term comes from the model on block characteristics at 1.62, 1.8 and 1.98 V.
All terms are in % of the output current and one sigma unless marked. Each sigma of 30 instances
carries its 95 % chi-square bounds (0.80 to 1.34 times the estimate).

| Term | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DTMOS units (DT0 and the bank) | model | 0.51 | 0.50 | 0.52 |
| Amplifier offset | model | 1.60 | 1.65 | 1.55 |
| Mirror (P2 and output 1 against P1, summed per instance) | model | 1.09 | 1.13 | 1.05 |
| Mirror, the same two terms added as if independent | model | 1.35 | 1.40 | 1.29 |
| Resistors (R1A, R1B, R2) | model | 0.07 | 0.07 | 0.07 |
| Noise, 1 kHz to 1 MHz, 27 C | model | 0.068 | 0.066 | 0.070 |
| Untrimmed spread, 3 sigma (95 % bounds) | model | 6.01 (4.79 to 8.08) | 6.20 (4.94 to 8.33) | 5.84 (4.65 to 7.84) |
| Untrimmed spread, 3 sigma, 30 samples of the whole circuit | extracted | 5.4 | | |
| Half the larger magnitude step at the trimmed code | model | 0.54 | 0.58 | 0.47 |
| Supply, 1.8 V to 1.62 or 1.98 V | model | 0.026 | 0.031 | 0.016 |
| Copy mismatch left after trim (95 % bounds) | model | 0.16 (0.13 to 0.21) | 0.16 (0.13 to 0.22) | 0.15 (0.12 to 0.20) |
| Trimmed, worst case (half step, supply, 3 sigma of copy mismatch and noise) | model | 1.08 | 1.14 | 0.99 |
| Trimmed, worst case with the copy sigma at its upper bound | model | 1.23 | 1.30 | 1.13 |

The trim cannot remove the mismatch between the two copies, because the search trims their mean.
The trimmed_budget row holds the model's trimmed worst case to 1.5 % at every corner, and it holds
with the copy sigma at its upper bound as well. The copy sigma of this draw (0.16 %) is lower than
that of the draw of 70b3b1d (0.25 %), because the list of mismatched devices changed with the new
blocks and each sample draws other dies. The whole-circuit spread comes from `spread_untrimmed`
(1.900 to 2.115 uA about its mean, 3 sigma 5.4 %); the trimmed whole-circuit samples are in the
long-run record.

## Noise

The output noise is an estimate from .noise of the whole circuit at its trimmed operating point
(ngspice has no noise in transient). Over 1 kHz to 1 MHz at tt it is 1.36 nA rms, 0.068 % of the
output, against the 0.1 % stretch limit (0.062 % at ss_cold, 0.079 % at ff_hot). The output filter,
whose corner sits near 100 kHz, cuts the amplifier's and the core's noise above it. The output
mirror's share includes the filter resistor's thermal noise.

| Block | tt (nA rms) | ss_cold | ff_hot |
|---|---|---|---|
| Error amplifier | 0.95 | 0.81 | 1.21 |
| Output mirror and filter | 0.77 | 0.78 | 0.78 |
| Core (DTMOS units and P1/P2) | 0.49 | 0.44 | 0.53 |
| Bench load mirrors | 0.22 | 0.22 | 0.23 |
| R2 chain | 0.20 | 0.18 | 0.24 |
| R1B chain | 0.14 | 0.12 | 0.16 |
| R1A chain | 0.06 | 0.05 | 0.06 |
| Start-up | 0.009 | 0.008 | 0.010 |
| All poly resistors' body, thermal | 0.61 | 0.59 | 0.64 |
| Total | 1.36 | 1.24 | 1.58 |

The poly resistors make thermal noise only, because the kit gives them no flicker noise. The
amplifier's share is the thermal noise of its input pair, load, folding sinks and nulling resistor,
filtered by the loop and by the output filter.

## Decoder logic

The decoder is `rtl/alfbiasref_trim_dec.sv`. Its self-checking testbench compares every bank,
magnitude and pd code with a reference model (0 failures), and its Icarus reset test finds no unknown
output from power-up with the pins driven or open, and reads the pull model's own open codes (bank 1,
magnitude 41, pd 0). The sky130_fd_sc_hd netlist that the circuit benches simulate and the flow's
routed netlist are both proven equivalent to the RTL by Yosys (`make equiv`). Through the stock
OpenROAD flow (sky130hd, a virtual 10 ns clock with 3 ns input and output delays, 5 % derate, each
output loaded with the switch gates it drives) the routed decoder has a worst slack of 0.618 ns at the
slow Liberty corner and 0.233 ns at the fast one (both hold, flow bench of 4976bc9), and no routing or
antenna violation. It holds 25 logic cells on a 39.6 x 38.1 um core. R2's six gate buffers sit in the
quiet rail's leaf, so the routed decoder has only vdd.

## Area

| Part | Basis | Area (um2) |
|---|---|---|
| Core (DTMOS bank, keying switches, P1/P2 pair) | drawn, signoff's `alfbiasref_core.area_um2` | 8258 |
| Error amplifier | estimate | 10650 |
| Start-up | estimate | 6944 |
| Output mirror and filter | estimate | 4412 |
| R1A and R1B chains | estimate | 18544 |
| R2 chain | estimate | 10141 |
| Quiet rail and R2's gate buffers | estimate | 11575 |
| Decoder pin pulls | estimate | 918 |
| Decoder logic | routed core of the flow | 1509 |
| Total | | 72951 |

The estimates come from `doc/area_estimate.py` on the schematics of 0e9f4ca (after `make netlists`), and each standard cell in an analog leaf counts as its footprint in the kit's LEF. Each MOS
finger counts as (W + 0.6 um) x (L + 0.9 um), doubled for wells, taps and wiring, each poly resistor
as (W + 1.3 um) x (L + 4 um) plus 20 %, and each MIM capacitor as its plate plus 1 um each way. The
MIM capacitors (two 50 x 50 um plates in the amplifier, one 70 x 70 um plate in the quiet rail, two
22 x 22 um plates on the outputs) could sit above other circuits, but the estimate counts them
beside.

## Curves

All curves are drawn by `doc/plots.py` (`make plots`) from the sign-off run above.

The output current after trim over temperature, at each corner (extracted):

![trimmed output current against temperature](iout_vs_temperature.png)

Power-up with a 1 us ramp to 1.62 V at each corner, the pair as drawn and skewed 3 mV each way
(extracted). The start-up pulls the gate line across the range where no main device conducts within
about 1 us of the supply, so the output passes 5 % of its final current 1.0 to 1.9 us after the
supply reaches 1.62 V. The pull-down then fades and stays off, a floor that follows the amplifier's
bias carries the branch to the release, and after the release the output filter's settling sets the
last few microseconds:

![power-up](startup.png)

Supply sensitivity of output 1 against frequency, codes 0, 41 and 63 (extracted). The specification
holds the 1 MHz point. Above the output filter's corner the sensitivity levels off under 0.14/V:

![supply sensitivity against frequency](psr.png)

Output 1 after each edge of a 0.18 V, 1 ns supply step through the 10 ohm and 100 pF network, at
nominal codes, against its settled value after that edge (extracted). The dashed lines are the
5 % peak limit and the dotted ones the 1 % settling band:

![supply step](supply_step.png)

Error-loop gain at the vga/vg break for codes 0, 41 and 63 (extracted). The gain crosses 0 dB once,
between 195 and 370 kHz. Above 10 MHz it climbs back to about -33 dB and levels off there:

![error-loop gain and phase](loop_gain.png)

The drawn core:

![core layout](alfbiasref_core_layout.png)
