# Design notes

Each failure met while bringing up the whole circuit, with its cause and fix. Figures are
schematic figures from `signoff sim signoff/alfbiasref.toml BENCH --corner tt` unless a row
says otherwise.

| Failure | Cause | Fix |
|---|---|---|
| The first power-up transient of the whole circuit covered 4 us in 5 CPU minutes, and a bare `op` of the top landed on states that broke Kirchhoff's current law at vp. | The pw2dn junction of each DTMOS unit had both terminals on the unit's own p-well, because the deep n-well is tied to that p-well. The shorted level-3 diode stalls ngspice's time step. Without it the same 1 us took 0.05 s. | Only ps2dn is instanced for each deep n-well. The shorted pw2dn carries no current, so nothing is lost. |
| The output current of a settled circuit drifted between 1.66 and 2.15 uA from one time point to the next while every node voltage held to 10 uV, so the start-up bench read 31 us and then a stall. | Trapezoidal integration rings in the branch currents of the voltage sources that measure the outputs. | Every transient bench and the trim search's power-up reruns use `.options method=gear`. The start-up run then read 12.5 us at tt, and the last point equals the operating point to 1e-7. |
| The first trim search at tt found every bank chord between -718 and -474 ppm/C. | The DTMOS units run at a slope factor near 1.25 with a CTAT slope of about -0.65 mV/K, not the -1 mV/K of the plan, so R1/R2 near 4.4 leaves the current falling with temperature. | R1/R2 raised to 7.4 by unit length (R1 unit 0.69 x 9.18 um, R2 unit 2.85 x 4.49 um). The bank chords now run from -211 to +45 ppm/C, and the search picks bank 2. |
| trim_step read 1.42 % at tt. | The current goes as R to the power -(1 + e) with e near 0.062 in this circuit, against 0.03 in the plan, so one unit is too large a share of R(63) at the top code. | The fixed part of each chain is 76 units, so R(code) = (139 - code) units. trim_step then read 1.39 %, trim_range_down 30.2 % and trim_range_up 32.3 %. The margins are thin on both sides. |
| Phase margin 46 degrees at code 0. | The branch-node pole, which moves down as the chains lengthen at low codes, sat near the crossover, and the nulling zero was near 1 MHz. | Miller capacitor 10 pF and nulling resistor 120 kohm, which puts the zero near 150 kHz. The stb bench then read 81 to 113 degrees over codes 0, 40 and 63 at tt. |
| ac_per_v of 0.58 /V at code 63 (0.87 /V with the final chain sizes), against 0.15 /V at code 40. | With every R2 switch on, about 1 pF of gate driven from vdd couples 1 MHz ripple into the R2 chain. Feeding only R2's gates from a quiet source gave 0.08 /V, R1's gave no change. | R2's switch gates are driven by six buffers on a quiet rail (300 kohm of res_high_po and 10 pF of MIM) inside the decoder. A scratch run of the same deck then gave 0.098 /V at code 63. |
| The box temperature coefficient at tt stays near 510 ppm/C with the chords centred. The current rises 4.7 % from -20 to 70 C and falls 6.3 % from 70 to 110 C. | The PTAT voltage across R2 stops rising above 70 C (79.6 mV at 70 C and at 110 C). The start-up replica is a DTMOS unit whose body sits on vp while its drain is held near ground in operation, so its body junctions conduct at 110 C and take current from DT0. With the replica's body on vss the PTAT voltage reached 91 mV at 110 C in a scratch run. | Open. The replica's drain must be held near vp, or its current compared through a mirror, so its junctions stay off. The tc_trimmed row is on the pending list. |
