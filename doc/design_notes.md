# Design notes

Each failure met while bringing up the whole circuit, with its cause and fix. Figures are
schematic figures from `signoff sim signoff/alfbiasref.toml BENCH --corner tt` unless a row
says otherwise.

| Failure | Cause | Fix |
|---|---|---|
| The first power-up transient of the whole circuit covered 4 us in 5 CPU minutes, and a bare `op` of the top landed on states that broke Kirchhoff's current law at vp. | The pw2dn junction of each DTMOS unit had both terminals on the unit's own p-well, because the deep n-well is tied to that p-well. The shorted level-3 diode stalls ngspice's time step. Without it the same 1 us took 0.05 s. | Only ps2dn is instanced for each deep n-well. The shorted pw2dn carries no current, so nothing is lost. |
| The output current of a settled circuit drifted between 1.66 and 2.15 uA from one time point to the next while every node voltage held to 10 uV, so the start-up bench read 31 us and then a stall. | Trapezoidal integration rings in the branch currents of the voltage sources that measure the outputs. | Every transient bench and the trim search's power-up reruns use `.options method=gear`. The start-up run then read 12.5 us at tt, and the last point equals the operating point to 1e-7. |
| The first trim search at tt found every bank chord between -718 and -474 ppm/C. A ratio R1/R2 of 7.4 then centred the chords, but the box coefficient stayed near 510 ppm/C. | The curve was bent by the start-up replica (next row), not by the R1/R2 ratio, so the ratio had been raised to make up for a leak. | Once the replica was mended the chords ran from +495 to +685 ppm/C at R1/R2 = 7.4. The ratio went back to 4.4 (R1 unit 0.69 x 6.04 um, R2 unit 2.85 x 5.46 um), which gave chords from -111 to +88 ppm/C and a box coefficient of 61 ppm/C at tt after trim. With the units at W/L 30 the chords sat about 40 ppm/C low, and R1/R2 = 4.6 (R1 unit 0.69 x 6.19 um, R2 unit 2.85 x 5.28 um) centres them: 41 to 71 ppm/C over the corners in the run of commit 2e98ac4. |
| trim_step read 1.42 % at tt. | The current goes as R to the power -(1 + e) with e near 0.062 in this circuit, against the 0.03 that the chain was first sized for, so one unit is too large a share of R(63) at the top code. | The fixed part of each chain went to 76 units, so R(code) = (139 - code) units, and trim_step read 1.39 %. It is now 78 units with the nominal code at 41, R(code) = (141 - code) units (see the trim notes). |
| Phase margin 46 degrees at code 0. | The branch-node pole, which moves down as the chains lengthen at low codes, sat near the crossover, and the nulling zero was near 1 MHz. | Miller capacitor 10 pF and nulling resistor 120 kohm, which puts the zero near 150 kHz. The stb bench then read 81 to 113 degrees over codes 0, 40 and 63 at tt. |
| ac_per_v of 0.58 /V at code 63 (0.87 /V with the final chain sizes), against 0.15 /V at code 40. | With every R2 switch on, about 1 pF of gate driven from vdd couples 1 MHz ripple into the R2 chain. Feeding only R2's gates from a quiet source gave 0.08 /V, R1's gave no change. | R2's switch gates are driven by six buffers on a quiet rail (300 kohm of res_high_po and 10 pF of MIM) inside the decoder. A scratch run of the same deck then gave 0.098 /V at code 63. |
| The box temperature coefficient at tt stayed near 510 ppm/C with the chords centred, the current falling 6.3 % from 70 to 110 C, and psr_dc read 0.0129 /V at ff_hot, code 0. | The PTAT voltage across R2 stopped rising above 70 C (79.6 mV at 70 C and at 110 C). The start-up replica was a DTMOS unit with its body on vp and its drain pulled near ground in operation, so its body junctions conducted at 110 C and took a vdd-dependent current from DT0. | A mirror on the replica's drain kept the junctions off and gave 0.002 /V, but the start-up then oscillated between 0 and 8 uA, so it was dropped. The replica is now an nfet_01v8_lvt with its body on vss and only its gate on vp, which loads vp with no junction at all. psr_dc then read 0.0018 /V at ff_hot and the function bench 2.27 uA at ff_hot, against 2.09 uA before. |
| The start-up runs with the input pair skewed by 3 mV stalled at ss_cold and ff_hot, with final currents of 3.0 and 0.63 uA. | `alter @m...[delvto]` replaced the kit's own threshold shift of the ss and ff corners on that device, so the skew was tens of mV, not 3 mV. | The deck reads the device's delvto and adds the skew to it. The skewed runs then shifted the final current by about 3 % each way and settled in 8 to 17 us at every corner. |
| During a 1 us power-up the output carries 5 or 6 bursts of up to 9.8 uA in its first 5 us before the loop locks (tt, ss_cold and ff_hot, runs of commits d61d9b3 and 2e98ac4). The start-up rows are met. | The amplifier's output sink is biased straight from nbias, while its first stage waits for two more slow nodes (pbias through MP and MD, then ncas). Until then x floats, the output device is off and the sink pulls vg down unopposed, so the current runs away. At each release the Miller capacitor, charged to about 1.2 V while x was held at vdd, also drives x down through the nulling resistor and vg jumps up, so the current collapses and the start-up re-arms about every 0.5 us. About 25 variants of the vg pull-down, an early feed of nbias, the vcas threshold and a faster pbias were tried at tt; the best left 3 bursts of 8.1 uA. Holding x one lvt threshold below vdd made the loop oscillate for the whole run. | Fixed by the revised amplifier and start-up (rows below). Every bias current of the amplifier now comes from its own degenerated lvt copy of vg, which conducts before the main pair does, and the start-up holds x at the load-diode level until it releases. |
| The dtmos bench first read an inversion coefficient of 0.20 to 0.30 at 1.5 uA, and the figure hardly moved when the unit was made three times wider. | The first estimator took the ratio of the diode slope at 1.5 uA and at 1.5 nA and read it through the EKV interpolation. In this model the subthreshold slope itself changes with gate voltage, and at 110 C junction leakage bends the low point, so the ratio does not measure inversion. | The bench now divides the current by the channel's specific current, 4 n^2 VT^2 (dsqrt(Id)/dVg)^2, with n from the weak-inversion slope. W/L 20 then read 0.10 to 0.14, matching the hand estimate of the design review (case R4), and the units went to W/L 30 (W 30 um, L 1 um, six fingers), which reads 0.072 to 0.094. |
| At the crossing of slow devices, -20 C and the highest supply (ss_cold at 1.98 V), the power-up never locks: the output swings between 0 and 18 uA for the whole 80 us run and averages 5.09 uA, with 60 uA of supply current. The three locked corners and ff_hot at 1.62 V are clean. | The same hand-over as the bursts above: at 1.98 V the vg pull-down drives the gate line further and the relaxation between the start-up and the unbiased amplifier does not die out. | Kept as the row function_cold_high_supply. Attempts, each with the amplifier's output sink biased from pbias: (1) vg pull-down W 0.42, L 20, which has no valid ss model bin at -20 C, so the ss runs failed; (2) vg pull-down W 0.5, L 8, which locked the crossing at 1.804 uA with one burst of 4 uA, but ff_hot then sat near the false point (about 0.5 uA, vp 0.2 V) for 10 us while the amplifier's pbias came up, and settled in 25 us against the 20 us limit; (3) vg pull-down W 0.5, L 4, ff_hot 23 us and three bursts of 6.5 uA; a replica of W 10 with (2) broke ss_cold at 1.62 V. The first stage's bias must come up with the output sink, not after it. Fixed by the revised amplifier and start-up: the row function_cold_high_supply is met. |
| The trimres testbench of the run of commit 2e98ac4 measured chains of 6.04 and 5.46 um units while the product used 6.19 and 5.28 um. | The unit sizes were typed in both the top netlist and the testbench, and only the top was changed when the bank range was centred. | The sizes are `.param` lines in the top netlist, which the testbench includes. The run of commit 7332bbf measured the built chains: step 1.304 %, switch share 0.447 % at worst. |

## Revised amplifier and start-up

The rows below were met while the amplifier's bias chain and the start-up were rebuilt. Their figures
come from ngspice runs of the draft cells on the schematic (core as schematic), at the corner named,
before the cells were entered in xschem; the sign-off figures of the final cells are in the README.

| Failure | Cause | Fix |
|---|---|---|
| With x held at the load-diode level, the 1 us power-up took 16 us at tt and 28 us at ss_cold. | The Miller capacitor's current into the held node passes through the load diode, and the output device mirrors it, so the vg pull-down saw about 45 pF instead of 15 pF. | The output device is two load units against four sink units (the mirror ratio falls from 3 to 1), the Miller capacitor is 5 pF and the nulling resistor 600 squares. The power-up then took 7.4 to 13.4 us over the three corners. |
| A pull-down that stopped only at release drove the output to 2.9 uA in a 0.1 us spike, and the start-up armed again. | Close to the working point the main current changes e-fold for every 40 mV of vg, while vp follows it through R1 and the amplifier's input capacitance (about 1.4 us at low current), so the replica tripped late. | A copy of one main-device finger subtracts from the pull-down's mirror, so the pull-down fades as the branch current comes up (brake). Once faded, three more brake units hold it off. A floor of about 0.2 uA stays on until release so the loop cannot park between fade and release. |
| The active node sat at 0.3 V for 3 us (tt) and 7 us (ss_cold) after the supply ramp. | An 8- or 16-device pull-up stack charges its own gate capacitance as an RC line, about N^2/2 x 0.23 us. | Stacks of at most four devices, and a 10 x 10 um MIM capacitor from vdd to active that sets the node during a fast ramp. |
| Releasing x when the pull-down had faded left the output creeping at 3 mV/us at ff_hot, and at ff, 110 C, 1.98 V with high passives the hold and the brake relaxed against each other (nine releases). | At that point vp and vn are near 0.1 V, below the input range, where the lvt pair (0.28 V of Vsg at 110 C) has no headroom. | x is held for as long as the start-up is active, and the pull-down's fade only controls the pull-down. |
| At ff, 110 C, 1.98 V with high passives the start-up released at 2.7 us, the current collapsed, and it released a second time. | At 110 C the lvt replica trips near vp = 0.2 V, before the amplifier's copies have brought nbias up. | The replica path is in series with an NMOS whose gate is nbias, so the start-up releases only once the amplifier is biased. |
| The 1 MHz supply sensitivity rose to 0.41 /V at ss_cold, code 0, and 0.29 /V at tt. | With the Miller capacitor cut to 5 pF and a smaller output stage, less of the supply ripple reached vg through the second stage. | A 5 pF MIM capacitor from the gate line to vdd at the amplifier's output (0.147 /V at ss_cold, code 0), with the nulling resistor raised to 600 squares to restore the phase margin (64 degrees at ff_hot, code 0). |
| The current injected into vp while the start-up acted left a vp to vn step of up to 80 mV at release. | With x held, the amplifier cannot act on the injection, which only shifts vp until release. | The injection was removed. The release now happens at 51 to 84 % of the final current, far above the false point's DTMOS current, and the skewed runs (+3 and -3 mV) settle like the unskewed one. |
| A second replica on vn in series with the one on vp, meant to hold the release until vn catches up after a brown-out, released at up to 1.34 times the final current at ss_cold and 1.98 V. | The series pair halves the replica current, and the brown-out peak (1.5 at ss_cold) did not change. | Dropped. The brown-out peak is 1.1 to 1.3 with the final start-up and is recorded, not judged. |
| The start-up's 0.42 x 20 um pull-ups fail ngspice's model check at ss and -20 C (Pclm negative). At ff and 110 C the trim switches of L 0.15 um, the first start-up inverters (W 0.5, L 2 um), its brake switches (W 0.5, L 0.5 um) and its replica at L 0.5 um warn that Eta0 or Pdibl2 is negative. | Those sizes fall in kit bins whose parameters are invalid at those corners. signoff runs ngspice with the check off. | Pull-up units of W 0.5, L 20 um, trim switches at L 0.2 um (widths scaled to keep their on-resistance), inverters at L 1 um, brake switches at L 1 um and the replica at L 0.6 um. `make modelcheck` runs the whole circuit's operating point at every corner and crossing with the check on and is a step of `make test`. The decoder's sky130_fd_sc_hd transistors keep 5 (ss) and 71 (ff) warnings, which are counted apart because they are the kit's sizes. |
| The amplifier's input offset had a sigma of 2.57 mV over 30 mismatch samples at tt (commit e505551), against 0.85 mV for the first cut, and the untrimmed spread a sigma of 2.8 % (sign-off run of e505551). | The revised first stage runs its load at the input pair's current (0.7 uA) with lvt devices of 32 um2, whose mismatch reaches the input almost one for one (0.79 mV per mV). | Load of W 12, L 6 um, the output device's W/L at 2.25 times its area: 1.98 mV and a spread sigma of 2.2 % (commit 4fddfed), at a cost of 1.7 degrees of phase margin and 1.3 us of ss_cold start-up. See the amplifier notes. |
| At commit 69f2622 the brown-out run at tt never finished: ngspice stopped advancing in the first microsecond of the dip to 0.5 V. | Trim switches of 108 and 690 um, whose finger counts differ from those before, put ngspice's transient into a loop that neither converged nor failed. With 104 and 672 um the same deck runs in 30 s. | Switch widths 104 and 672 um (0.48 % on-resistance at ff, 110 C and 1.62 V). The hang was not traced to a model cause, so a time-out of a start-up or brown-out run must be read as a simulator hang first. |
| The model's planted fault, R2's unit length typed as 2.51 um for 5.21 um, passed model_agreement (0.078 % at tt, model bench on a patched copy of the working tree that became b063cb2). | The model takes R2 from a simulation of the same wrong netlist, so it follows the slip and still agrees with the circuit. | A project row on a model figure, model_tc (the model's own TC at the codes it picks, at most 150 ppm/C), catches it at 578 to 631 ppm/C (sign-off run of 41f729c). |

## Start-up dead time

After a 1 us ramp the output stayed at zero for 5 to 9 us. The main devices' gate line starts at the
supply and no main device conducts until it is about 1 V below it (0.6 V at ss_cold), so the
pull-down had to carry vg across that range against some 20 pF (the copies' gates through the
bypassed filter, the 5 pF to vdd, P1/P2 and the bias copies) with 2.8 uA at ss_cold. The output then
lagged further while vcas came down from vdd and the 1 pF on each output charged. The rows below
come from ngspice runs of the startup bench's deck with a variant start-up cell (commit 025c3ec's
deck and models), pair as drawn and skewed 3 mV each way, with the amplifier of cd14438 and, for the
last row, that of 7b12b3a.

| Failure | Cause | Fix |
|---|---|---|
| A pull-down four times as strong (pull-up L 5 um) cut the delay to 2.5 us at ss_cold, but the power-up took 26.8 us there and the start-up released twice at ff_hot. | While the start-up acts x is held at the load diode, so the output device copies the folded branch at the diode's side. Between the false point and the working point vp is above vn, which lowers that branch's current into the diode, so the output device pulls vg up, against the loop's sign. After the fade only the 0.2 uA floor pulled against it. | A floor of L 4 um units, about five times the current, which the held output stage cannot balance. |
| With x held at vdd instead, the current overshot to 2.4 to 3 times its final value at ss_cold. The same hold through an lvt device moved the final current at ff_hot by 3 %. | The sink of the output stage keeps pulling vg down until the release, which at ss_cold comes within 10 mV of the final vp. The lvt switch leaks into x in operation. | Dropped. x stays held at the load diode. |
| A DTMOS release replica, to release at a lower vp, moved the final current at ff_hot by 2.2 %. | The replica's body diode on the release sense node conducts at 110 C. | Dropped. |
| Stronger pull-downs released early at ff_hot (2.2 us) and then a second time. | vf lagged vg during the pull-down (0.3 V at 1.5 us, ff_hot, with the 0.5 um bypass switches), and when the pull-down faded the copies' gate charge lifted vg back. The brake fell, the pull-down started again, and the loop took over from a current spike. | Bypass switches of W 4 um, and the brake held once faded by ten short units (about five times the fading brake), which only a collapse of the branch current releases. |
| The output still stayed near zero until vg was within 50 mV of its final value. | The main branches' cascodes took their bias from the output copy of the branch current, so they were off until vg had come down, and the first current charged the cascode nodes. | vcas is held at ground while the start-up acts (MCS in the output stage). |
| A floor of L 3 or L 2 um units released early at tt and ff_hot. | The floor alone then overshoots the working point before the release. | L 4 um units, later replaced (next row). |
| With the L 4 um floor the 1 us power-up to 1.98 V released 18 to 28 times at ss_cold and tt and never settled, and function_cold_high_supply read 1.06 to 3.90 uA. | A floor from vdd through pfets with their gates on vss carries about 2.5 times its 1.62 V current at 1.98 V. It took the branch past its final current while the release sense was still acting, the amplifier then pulled vg up from a deep overshoot past the false point, and the start-up armed again. An L 10 um floor settled at 1.98 V but took 15.5 us at tt and 1.62 V, and an L 8 um floor still released five times at ss_cold and 1.98 V. | The floor is one lvt pfet (W 6, L 6 um) with its gate on the amplifier's load diode xd, half a copy of the load, so it follows the amplifier's bias, which follows the branch, and not the supply. |
| With the floor's gate tied to xd, the trim bench's operating points at tt failed to converge at magnitude codes 9 and 35 (`.ci/run` of commit 7e81ee7), while the old start-up with the same amplifier converged. | The floor device closed a loop through the amplifier's load diode in the operating-point search, and it loaded xd in operation as well. | The floor's gate is switched: to xd through MFG while active, to vdd through MFU once released. The same operating points then converge, and the loop's gain margin returns from 10.48 to 10.72 dB at ss_cold. |
| On the 1 ms ramp at ff_hot the start-up released near 0.98 V and again near 1.08 V on 14 of 30 mismatch samples (`make mismatch` of a059384), in runs that the old start-up released once near 1.15 V. | With vg near ground the amplifier's bias, and with it the floor on xd, is at its largest while the supply is too low for the branches. The floor held vg at ground, the release sense tipped at vp of 0.08 V, and the loop lost the branch as the supply rose. | Four L 4 um units from the supply in series with the floor device, so the floor is small at low supply and the copy of xd limits it at 1.98 V. Sample 1 then released once, at 1.06 V. |
| In `make mismatch` of 70b3b1d the trim search of sample 15 at tt read 3222 ppm/C: its held-code operating point at -20 C solved to 1.197 uA. | That operating point has the start-up's active node at 0.69 V, the unstable middle of its latch. A transient started from it reaches 1.981 uA within 50 us, as does a power-up (ngspice runs of the bench's deck). The bench reran from a power-up only the points near zero current. | The trim bench also reruns from a power-up every operating point whose active node lies between 10 and 90 % of the supply. |
| With the x hold MHX at W 2 or 4 um instead of 0.5 um, sample 7 of `make mismatch` of 4976bc9 settled in 18.4 and 17.9 us at ss_cold, but the same deck without mismatch took 18.2 and 17.7 us against 14.2 us, over the 15 us margin row (ngspice runs of that sample's startup deck and of the nominal one, pair as drawn, MHX changed in their cells). | With x held close to xd the amplifier no longer pulls vg down once vp passes vn, so the floor alone carries the gate line over its last 0.1 V at about 17 mV/us. | Dropped. MHX stays at W 0.5 um. |
| With the floor mirror MFM at W 2 um (twice its diode) instead of 1 um, sample 7's deck settled in 14.8 us and the nominal deck in 13.9 us, with peaks of 1.31 (hand runs as in the row above). `signoff sim` on a scratch copy of f9e12c5 with that change met every startup row (ss_cold 13.6 to 14.4 us with a delay of 1.93 us and a peak of 1.34, tt 10.7 us and 0.94 us, ff_hot 10.1 us and 0.98 us, one release), startup_slow and brownout at ss_cold and ff_hot, stb at ss_cold (69.6 degrees, 10.50 dB) and function at tt. The powerdown bench at ff_hot released twice on the wake at codes 41 and 0, and at ss_cold the wake peaked at 1.48. Under mismatch at ss_cold (`long/mismatch.toml`, same change) samples 3, 9 and 25 settled within 15.4 us, but sample 7 skewed by -3 mV released six times (52.1 us) and sample 6 skewed by -3 mV released eight times and never settled. The wake on 10 samples read 12.3 to 17.9 us, except that samples 6 and 7 released six and five times and never settled, with peaks up to 1.59. At W 1.5 um the nominal deck took 15.55 us, over the margin row. | The shelf ends sooner, but a floor strong enough to carry vg through it also takes the branch past its final current before the replica releases, as the L 3 and L 2 um floors did. On the skewed dies and on the wake at ff_hot the amplifier then pulls vg up from the overshoot past the false point and the start-up arms again. | Dropped. MFM stays at W 1 um and the shelf stands. |
| A low-pass between vg and the brake copy's gate (MBK), a resistor into that device's own gate capacitance, was meant to let the brake answer only to a sustained branch current. At 0.5, 1 and 2 Mohm sample 7's deck settled in 20.45, 19.61 and 14.67 us with peaks of 1.006, 1.000 and 2.16, and the nominal deck took 20.28 us at 0.5 Mohm and 19.45 us at 1 Mohm against 14.23 us without the filter (ngspice runs of the startup deck of sample 7 and of the nominal die from `make mismatch` of 4976bc9, ss_cold, pair as drawn, the resistor ideal so that the sample's draw is kept). | The brake does not trip on a spurious dip. When it trips at 2.2 us the branch has passed its working point (vp 0.437 V against a final 0.416 V on sample 7). A slower brake lets the first pull-down run on, so vg falls further below its final value (0.320 V against 0.370 V on the nominal die at 0.5 Mohm, 0.301 V on sample 7 at 2 Mohm), the amplifier pulls the gate line back harder, and the branch collapses on the nominal die too. At 2 Mohm the undershoot carries the output to 2.16 times its final current. | Dropped. MBK's gate stays on vg. |
| A low-pass of 2 Mohm and 0.5 pF (1 us) between the fade node and the hold switches MBW, so that only a lasting fade latches the hold, left sample 7's deck at 21.70 us (runs as in the row above). | Through the shelf the brake alone keeps the pull-down off. With vg at 0.535 V the brake copy (bk 0.59 V) still outweighs the pull-up, so the hold only latches what the brake already does. | Dropped. |
| With the hold sources MBH at W 0.85 um instead of 1 um, so that the hold lets go at a higher brake current, sample 7's deck settled in 15.05 us with a delay of 1.92 us, but the nominal deck read a delay of 2.09 us (14.34 us to settle). At W 0.9 um sample 7 took 21.15 us again and the nominal delay was 2.04 us, and at W 0.7 um sample 7 took 15.36 us while the nominal deck read 15.12 us and a delay of 2.85 us (runs as in the rows above). | The weaker hold lets go on sample 7 near 5.2 us (W 0.85 um), and the pull-down fires a second time, as it does on the nominal die with the hold as drawn. It also lets the tail of the first pull-down fade more slowly, and the first shelf on the nominal die, which peaks at 6.4 % of the final current and crosses 5 % at 2.95 us as drawn, then crosses it at 3.1 us. No width serves both dies. | Dropped. MBH stays at W 1 um. None of these changes met both decks, so no `signoff sim` run was made on them. |
| With the fade inverter's nfet MFN as an lvt device (W 2, L 1 um), so that the hold lets go at a lower tap, sample 7's deck settled in 15.18 us and the nominal deck in 14.24 us with a delay of 1.93 us, and `signoff sim` of the startup bench on 65dd9a2 with that change read 14.30 us, a delay of 1.95 us and a peak of 1.000 at ss_cold and 8.93 us, 1.28 us and 1.0003 at ff_hot, one release each. The same die with MFN as drawn and its threshold shifted by -0.2 or -0.3 V took 21.72 and 21.71 us (runs as in the rows above, the shift made with `alter` so that the draw is kept). | The lvt model changes the mismatch draw of every device after MFN, and sample 7's final current moved from 1.756 to 1.762 uA, so the 15.18 us comes from another die. On sample 7 itself tap peaks at 0.38 to 0.43 V with the lower threshold, and the fade node only sags to 1.29 V, because as the floor drags vg down the brake copy rises again before the hold lets go. | Dropped. MFN stays a standard nfet. |

With the pull-up at L 8 um, five brake units, the held fade, the switched and limited floor on xd,
the W 4 um bypass and the cascodes held on, the startup bench at commit 70b3b1d reads a delay of
1.88, 0.96 and 1.25 us and a 1 us power-up of 14.3, 14.3 and 11.8 us at ss_cold, tt and ff_hot, with
one release and a peak of at most 1.002, and at 1.98 V 13.6, 12.5 and 9.6 us (`signoff sim` of the
startup bench, pair as drawn and skewed 3 mV each way). The delay at ss_cold keeps 0.12 us of
margin. The mismatch runs are in the long-run record.

The power-up is still a staircase (waveforms of the startup bench in `.ci/run` of 6c1dc61). At
ss_cold the output holds 6 % of its final current from 3 to 4 us and 54 % from 5 to 6 us, and at tt
it rises to 0.56 uA, falls back to 13 % and holds there to 4 us. The 6 % shelf is what meets the delay
row at ss_cold. The row on the shape stands on the pending list.

The shelf also sets the slowest dies under mismatch. In `make mismatch` of 4976bc9, sample 7 at
ss_cold holds 6 to 8 % of its final current from 3 to 10 us with the start-up still acting and takes
21.5 to 22.0 us to settle, and the wake after pd falls goes through the same start-up and reads
20.4 to 21.2 us on the same die. The power-down's switch in the pull-down is not the cause, since the
sample's deck with that switch at W 16 or 200 um instead of 4 um read 21.65 and 21.66 us.

On that die the pull-down fades and its hold latches at 2.2 us, when vg has fallen to 0.352 V, just
below its final 0.370 V, and vp has reached 0.437 V against its final 0.416 V, while the output is
still at 1.5 % behind the output stage. The gate line then rises back to 0.54 V, because vp sits
0.03 to 0.19 V below vn from 4 to 7 us and the folded branches' imbalance, about 0.2 uA through the
x hold MHX, leaves x up to 19 mV below xd, so the held output device sources more than its sink and
the floor. Only the floor's net 0.3 uA is then left to carry the gate line down, and the output
creeps from 6 % at 6 us to 42 % at 14 us before the release at 16.2 us. Without mismatch the shelf
ends near 4.2 us, as described below (ngspice runs of the startup deck of sample 7 and of the
nominal die from `make mismatch` of 4976bc9, ss_cold, pair as drawn). None of the attempts in the table
above on the x hold, the floor, the brake or the hold was kept, so both rows stand on the pending list.

The nominal die goes through the same first pull-down and the same rise of the gate line, to 0.556 V
at 3.8 us. There the brake copy falls further (bk 0.578 V), the hold lets go near 4.1 us, the
pull-down fires a second time and the output is at 53 % by 4.8 us. On sample 7 the gate line stops
at 0.535 V, bk stays at 0.588 V and tap rises only to 0.47 V, so the hold never lets go. The slow
die is therefore set by a missed second pull-down, not by a trip on a brief dip (runs as in the
paragraph above). A low-pass on the brake deepens the first undershoot, a weaker hold moves the delay
at ss_cold past its row, and a lower trip of the fade inverter does not free the hold on sample 7, as
the last four rows of the table show, so the shelf stands.

## Start-up with slow transistors when warm

The startup bench also runs the 1 us power-up at -20 and 110 C on every corner, and with slow
transistors at 110 C over the magnitude codes (`signoff sim` of the startup bench at d7713f2). With
ss_cold's transistors and passives at 110 C it takes 21.7 to 21.9 us, 20.4 to 23.0 us over magnitude
codes 0, 41 and 63, and 21.9 to 22.2 us at the trim search's code for ss_cold (bank 2, magnitude
48), against 20 us. tt and ff_hot stay at or under 14.7 us at both ends, and ss at -20 C reads 14.2
to 14.3 us. Hand runs of the startup deck with the pair as drawn read 18.5 to 21.5 us at 85 C and 17.7
to 20.2 us at 27 C over the same codes (code 63 the slowest). Under mismatch at 110 C every one of
30 samples misses, 20.3 to 23.6 us (long-run record).

At 110 C the first pull-down takes the gate line to 0.49 V, past its final 0.54 V, in about 0.3 us.
Through the amplifier's 5 pF Miller capacitor that slew drags x, and xd with it through the x hold,
to 1.06 V, 90 mV below their final level. While the start-up acts the output device copies the load
diodes at twice the current of one, so the diodes' recovery of the capacitor's charge comes back
onto the gate line as 1.4 to 2.4 uA of pull-up, against 0.3 to 0.7 uA of floor and an output sink
whose bias is still rising. The fade's hold latches at 1.6 us, the gate line is pushed up to 0.79 V
and the output holds 6 to 10 % of its final current. The hold lets go near 7 % of the final current,
so the second pull-down does not come, and the floor, the sink and the recovering output device
leave about 20 mV/us to carry the gate line down until the release at 12.4 us. At -20 C the same
drag takes the output down to 5 %, the hold lets go near 4 us and a second pull-down ends the shelf.
With the capacitor's voltage held by an ideal source while the start-up acts (a diagnostic run, not
a design), ss at 110 C settled in 9.2 us, but at -20 C the first pull-down then ran on to 2.2 times
the final current. The drag is also what stops the first pull-down when cold, where the brake copy's
node (34 um2 of gates) lags the gate line.

The rows below record the attempts on the shelf. Their figures come from ngspice runs of the startup
bench's deck from a run folder of 98bd64e with the start-up cell changed (core extracted, pair as
drawn and skewed 3 mV each way at 1.62 V, as drawn at 1.98 V and in the code runs). None was kept,
so the three rows stand on the pending list.



| Failure | Cause | Fix |
|---|---|---|
| The ten hold units MBH at W 0.7 um instead of 1 um, so that the hold lets go near 10 % of the final current, took 11.6 us at ss and 110 C (pair as drawn), but at ss_cold the delay to 5 % read 2.85 us against 2 and the power-up 15.1 us against the 15 us margin. At W 0.8 um: 11.8 us warm, 14.4 to 14.6 us and a delay of 2.15 to 2.25 us at ss_cold. | At -20 C the delay row rests on the first shelf, which peaks at 6.2 % of the final current. A weaker hold lets go before the output reaches 5 % and the main rise comes with the second pull-down. | Dropped. |
| A floor that copies the held output device in full less one brake copy (UF at W 24 um, a brake-copy sink on the floor's diode, the limiter units at W 1 um) with the hold at W 0.8 um met every corner at both ends at 1.62 V: 14.6 to 14.7 us and a delay of 1.71 to 1.73 us at ss_cold, 13.1 to 13.3 us at ss and 110 C, one release and a peak of at most 1.006. At 1.98 V and -20 C typical and fast transistors released 28 and 33 times and never settled, and ss at -20 C and tt and ff at 110 C released twice. With the limiter units at W 0.7 um ss_cold took 15.5 us and ff at 110 C and 1.98 V still released twice. | The floor cancels the output device's return of the Miller charge, but with the wider limiter it grows with the supply. At 1.98 V it drives the branch past its working point before the release, which comes near the final vp when cold, and the amplifier pulls the gate line back past the false point. | Dropped. |
| A timed hold: the hold units' sources through one switch that an RC (2.8 Mohm of res_high_po and a MIM capacitor) opens about 2 or 6 us after each fade, so a shelf ends in a second pull-down. With the 2 us timer it met every corner at both ends at 1.62 V, ss_cold unchanged (14.2 us, delay 1.92 us) and ss at 110 C in 12.2 us. With the 6 us timer ss at 110 C took 16.6 us and ss at 27 C and code 63 18.8 us (pair as drawn). At 1.98 V and -20 C typical and fast transistors released 29 and 36 times and never settled with the 2 us timer, and with the 6 us timer fast transistors at code 0 did the same, where the circuit as drawn releases three times and settles in 14.6 us. ff at 110 C, 1.98 V and code 0 released twice. | The pull-down's reference UT (L 8 um, gate on vss) carries 2.4 times its 1.62 V current at 1.98 V, so there the brake fades near the final current, and a pull-down that the timer fires again runs to 1.6 to 1.8 times it before the release. | Dropped. |
| One lvt hold device (W 1, L 1 um) in place of the ten units, with a gate of W 1, L 9 um keeping the brake node's load, lets go near 7.7 % of the final current at -20 C and 12 % at 110 C (slow transistors). ss at 110 C took 14.1 to 14.3 us and ss_cold 14.3 to 14.4 us with a delay of 1.89 to 1.91 us, and 1.98 V released once at code 41. At 110 C and code 0 fast transistors released twice, at 1.62 and at 1.98 V, where the circuit as drawn releases once, and ss at 27 C and code 63 still took 20.1 us. Without the extra gate ss_cold's delay read 2.88 us. | The hold's share against the brake diode falls with temperature as the lvt device's threshold gap to the diode shrinks against n VT. A hold weak enough to free the warm slow shelf also lets go in the first collapse of fast transistors at 110 C and code 0, and the pull-down fires again. At 1.98 V the circuit as drawn clears that second count by 15 mV (its active node falls to 1.005 V against the count's 0.99 V about 2 us into the ramp), and every lvt hold tried, W 0.8 to 1.5 um, fell below it, while those of W 1.15 um and more left ss at 110 C at 19.8 to 21.1 us. | Dropped. |

## Output stage and supply edges

The output copies are 32 um by 16 um in eight 4 um fingers, four times the area of P1/P2 at the
same W/L. The kit bins pfet_01v8 by length from 8 to 20.2 um and by finger width from 3 to 5 um, so
P1/P2 (16 by 8 um in 4 um fingers) and the copies share one model bin (`tests/test_mirror_bins.py`
reads the bins from the kit and checks every pfet_01v8 on vg or vf). The copies' gates are fed from
vg through 280 um of 0.35 um res_high_po (about 260 kohm). With the copies' own gate capacitance to
vdd the corner is 111 kHz at tt, 98 kHz at ss_cold and 127 kHz at ff_hot (time constants 1.44, 1.62
and 1.25 us; an ac run of the output mirror alone with its own cascode bias at 2 uA, commit
0b5993d). A transmission gate on the start-up's active and activeb nodes bypasses the resistor
while the start-up acts, so the filter node holds vg's level at release. The filter is outside the
loop and carries no dc current. At ff_hot the filter node sits 3.8 nV below vg in the operating
point (psr deck of the sign-off run of 293ae14), so the bypass's leak moves the output by under 1e-6 %.

The start-up budget is the release time plus the filter's settling from the release level to 1 %,
at most 4.2 time constants from 51 % of the final current. At ss_cold with high passives the
release comes at 12.4 us after the start of the 1 us ramp and 4.2 time constants are 6.8 us, so the
budget is 19.2 us against 20 us. The start-up bench reads 18.0 to 18.1 us there, because the release
comes above 51 % (schematic run of commit 0b5993d). The margin is thin until the start-up's dead
time (the current stays at zero for 7 us at ss_cold) is removed.

The rows below were met while this stage was built. Their figures come from scratch copies of the
bench decks, run by hand on the netlists of the run folders with single cells patched, unless a row
names a signoff run.

| Failure | Cause | Fix |
|---|---|---|
| Copies drawn as stacks of P1's finger (two 32 by 8 um devices in series, the lower one in its own well) gave 1.074, 1.060 and 1.050 times P1's current at -20, 27 and 110 C at tt, about 180 ppm/C of box error. With the lower device's well on vdd the ratio ran 0.992 to 0.975. | The series pair is not the 16 um device that the square law makes of it in this model: the upper device runs in triode at low drain voltage, where the kit's threshold and mobility terms differ from those of a saturated 8 um device. | One 32 by 16 um device in 4 um fingers, which shares P1/P2's bin: 0.9994, 1.0000 and 1.0008 of P1 over the same temperatures (about 11 ppm/C). |
| With the filter in place the supply-step bench still read 13.9 % and 13.4 % for about 20 ns after each 1 ns edge at tt. | The edge reaches the output through the cascode's drain junction to its n-well and its overlap to vcas, both tied to nodes that follow vdd, about 1.4 fC for a 0.18 V step, straight into the load's gate. | A 22 by 22 um MIM capacitor (1 pF) from each output to vss takes the charge, so the load's gate moves under 2 mV. The bench then read 1.06 % at tt and 1.83 % at ss_cold. |
| After the fast edge, the output held +0.9 % and swung to -0.9 % over 5 us at tt (the -1.3 % tail of the design review's run, now filtered). | R2's switch gates hang on a 3 us quiet rail, so the rail's slope drives 60 nA of gate current into the R2 chain for several microseconds. | The rail is its own cell, `alfbiasref_quietrail`: 10 x 323 um of res_high_po (3.0 Mohm) and 10 pF of MIM, 30 us, so a 0.18 V step drives 6 nA. A PMOS on activeb charges it while the start-up acts, so the 30 us never enters a power-up (without it the 1 us ramp took 59.6 us at ss_cold). The tail is then 0.15 %. |
| The aggressor shifted the average output by -0.24 % at tt, with vp and vn carrying 20 and 16 mV peak to peak at 20 MHz. | The start-up's active node carries the supply edges from its 10 x 10 um MIM capacitor to vdd, and the lvt replica, in triode with its drain on that node, couples them into vp through its channel. DT0's exponential characteristic rectifies the ripple on vp, which vd, behind R2, does not see. With the capacitor moved to vss (a diagnostic run, not a design) the shift was 0.006 %. | The replica's gate is fed from vp through 3 x 333 um of res_high_po (0.93 Mohm), which the gate's dc current cannot load. vp then carries 4.2 mV and the shift is 0.024 % at tt and 0.046 % at ss_cold. |
| The brown-out bench at tt stopped advancing at 40.925 us (time step 2.5e-20 s, "trouble with node bank1"), while ss_cold and ff_hot ran. With the rail's charge switch held off the deck ran, but the restart then took 13 to 15 us because the rail came back with its 30 us. Larger or longer switches, another body tie, an NMOS discharge diode, an inverter on the rail, trtol, gmin, itl4, trapezoidal integration and rshunt each ran at some sizes and stalled at others. | During the dip the rail stayed near 1.4 V while vdd and the pins fell to 0.6 V, so R2's gate buffers on the rail flipped while the decoder's other cells, at 0.6 V, held their internal nodes by little more than leakage. | An lvt PMOS (W 2, L 0.5 um, its well on the rail) from the rail to vdd, gated by vdd, lets the rail follow vdd down to one lvt threshold above it. The buffers then keep their code through the dip and the rail is near vdd when the supply returns. The brown-out bench runs with gear at every corner and at widths of 2, 4 and 8 um (5.3 to 8.1 us); a 1 um by 1 um device stalled again at tt. The device is off in operation and on the 0.18 V step (supplystep figures unchanged to 0.02 %). |
| ngspice's model check warned that Pdibl2 is negative for the bypass NMOS (W 0.5, L 0.5 um) at ff and 110 C. | That size falls in a bin whose parameters are invalid at that corner. | L 1 um, as the start-up's brake switches. `make modelcheck` then reads 0 own messages at all seven corners. |

## Power-down

Every power-down device sits in the start-up cell, which takes pdx and pdxb from the decoder. In
power-down the gate line, the amplifier's load diode xd (and x through MHX) and the start-up's
active node are held at vdd, nbias is held at vss, the pull-down and the floor are cut (the
pull-down's switch is released slowly, so its current rises as it does on a supply ramp), and the
net acting, which drives the bypass NMOS and the cascode hold in the output stage, is held low.
The bypass is then closed by its PMOS alone, so the filter node follows the gate line to vdd with
no device of its own, and vcas floats up, so its diode draws nothing. Because active stays high,
the start-up is armed when pd falls and restarts the circuit through its own release. Every device
that holds a node is off in operation. The leak of each one at ff_hot and the output's shift per nA into its
node are written beside it in the schematic, and all of them together leave the function bench at
ff_hot unchanged to five digits (2.30531 uA on each output against 2.30531 to 2.30532 uA at 128fb5b,
commit d98116f).

The rows below were met while this was built. Their figures come from the powerdown and startup
benches run with `signoff sim` at the corner named, on the commit named, or on a scratch copy of it
where a row says so.

| Failure | Cause | Fix |
|---|---|---|
| After pd fell the output rose to 1.67 times its final current at code 41 and 2.29 times at code 0 (tt, a draft of 60dd4b7 without MPX). | The gate line's rise into power-down pumped x, through the Miller capacitor and MHX, and xd to 2.27 V, 0.47 V above vdd, where the load diode's junction held them. On release the output device stayed off until x came down, so the pull-down drove the gate line past its working point unopposed. | MPX holds xd, and x with it, at vdd in power-down. The wake then peaked at 1.11, 1.37 and 1.00 times the final current at codes 41, 0 and 63 (tt, 60dd4b7). |
| The outputs' power-down current read 2.65 nA at tt, against 1 nA, 15 to 20 us after pd rose. An operating point with pd high gave 1.9 pA. | Each output's 1 pF capacitor discharges into its load diode, whose current then falls as C n VT / t. | The bench holds pd for 200 us at code 41 and reads the currents over its last 20 us: 0.22 nA at tt (60dd4b7). |
| The supply current in power-down read 1651 nA at code 0 against 2.3 nA at code 41 (tt, the same draft). | At code 0 three magnitude pins are driven low against their pull-ups, about 0.55 uA each. | Not a fault of the power-down. The row is judged with the pins at their open-pin levels (code 41 and bank 1). |
| With acting made by a NOR gate of activeb and pdx, the 1 us ramp to 1.62 V at ff_hot released twice, with a delay of 0.50 us and a power-up of 13.5 us, against one release, 1.24 us and 11.8 us at 128fb5b (startup, 60dd4b7 and 128fb5b). | The NOR gate gave full logic levels while active itself rose slowly during the ramp, so the bypass NMOS and the cascode hold came on earlier and harder. The branch current rose early, the start-up released before the amplifier was biased, and it armed again. | acting follows active through a transmission gate (MTN, MTP) and is held low by MAD. The ramp then released once, with a delay of 1.25 to 1.29 us and a power-up of 12.2 us at ff_hot (startup, 6dbeca1). |
| At ff_hot the wake after pd fell peaked at 1.60 times the final current at code 41, with two releases, and 1.78 times at code 0 (powerdown, 6dbeca1). The release during a ramp was clean. | At the full 1.98 V supply the pull-down slewed the gate line 1.2 V in 0.4 us, past its working point, before nbias was up. During a ramp the pull-down grows with the supply, so the amplifier's bias keeps up. | The pull-down's pd switch MTQ is released through a resistor and a MIM capacitor to vss, so its current rises over about a microsecond, and MSU sets the gate at once when pd rises. With 2.5 Mohm and 1.8 pF the wake at ss_cold took 22.4 to 25.0 us (1fcfd0d), and a 0.45 pF capacitor from pdx to the gate, to start the ramp lower, changed nothing (22.4 to 24.7 us, a scratch copy of 1fcfd0d). With 1.24 Mohm the wake took 15.1 to 17.0 us at ss_cold and 8.1 to 11.1 us at ff_hot, peaked at 1.10 times the final current at most, and released once (88d5076). |
| With the pd switch MTQ at W 0.5 um in series with MTS, the 1 us ramp's delay to 5 % at ss_cold read 2.10 to 2.14 us against 2 us, where 128fb5b read 1.86 to 1.88 us (startup, 88d5076). | At the low supply of the ramp's first microseconds two small switches in series halve the pull-down. Putting the slow gate on UT's gate instead, with no switch, still read 1.96 us, because the ramp couples into that gate (scratch runs of the startup deck, ss_cold, pair as drawn). | MTQ at W 4 um: 1.93 us in the same scratch run. An lvt switch of W 2 um read 1.90 us but leaked 2.2 uA in power-down at ff_hot, mirrored by MPD into the held gate line. With W 4 um the wake takes 13.8 to 16.7 us at ss_cold and 8.7 to 11.1 us at ff_hot, with one release and a peak of at most 1.09 times the final current (powerdown, d98116f). |
