# Error amplifier design notes

The error amplifier `alfbiasref_erramp` is a folded-cascode first stage with an lvt PMOS input pair,
followed by an lvt PMOS common-source stage with an NMOS sink. A 5 pF Miller capacitor with a
600-square nulling resistor compensates it, and a 5 pF capacitor holds its output, the gate line, to
vdd at high frequency.

## Bias chain

Every bias starts from lvt PMOS copies of the gate line vg (W 0.5 um, L 8 um, 100 squares of
res_high_po in the source, about 0.7 uA each). They conduct once vg is about 0.6 V below vdd, well
before the main pair does, so the amplifier is biased before the branch current flows.

One copy (MC) feeds the NMOS diode nbias, which sets the fold sinks and the output sink. Two copies
(MTC1, MTC2) feed a small NMOS diode (MTB), whose mirror (MTN) drives the lvt PMOS diode MTD. The
tail MT and the cascode bias source MKP are lvt mirrors of MTD in weak inversion, so the tail needs
only about 0.1 V to 0.2 V across it. MKP drives the cascode diode MK (W 1.5 um, L 20 um), which sets
ncas, and the cascodes MCA and MCB are 24 um wide so that the fold nodes sit about 0.1 V above the
sinks' Vdsat at ss_cold.

The tail chain has its own copies and its own small diode because a tail fed from nbias waits for
that node, which carries the gate area of fourteen sink units. With the tail on nbias the 1 us
power-up at ss_cold took 21.1 to 21.4 us (see Problems met).

| Branch | Devices | Current at tt, 1.8 V |
|---|---|---|
| nbias diode | MC into MB1 and MB2 | 0.68 uA |
| tail bias | MTC1 and MTC2 into MTB | 1.36 uA |
| tail mirror | MTN into MTD | 1.39 uA |
| tail | MT | 1.40 uA |
| cascode bias | MKP into MK | 1.40 uA |
| fold sinks | MSA1 to MSA4, MSB1 to MSB4 | 1.35 uA each side |
| first-stage load | MLA, MLB (W 12 um, L 6 um) | 0.65 uA each |
| output device, output sink | MO (two W 8 um, L 4 um units), MN1 to MN4 | 1.36 uA |

Currents are the operating point at 0.4 V input common mode of the amplifier testbench at tt, commit
7b12b3a (`bench/erramp.sp`, nominal run of the mismatch set described under Offset).

The output device has the load's W/L, so it balances the output sink when x sits at the load-diode
level xd. The start-up holds x there while it acts, so the hand-over starts from a balanced output.

The loop from vg through a copy and the output sink back to vg has a gain of at most 0.114 (ff_hot)
in the stability testbench at commit 7b12b3a (row copy_loop_gain, limit 0.3).

## Headroom

The testbench reads Vds and Vdsat of every current source from ngspice's operating-point vectors
at input common modes 0.27, 0.4 and 0.6 V and prints the smallest Vds - Vdsat as `headroom_mv`.
The kit's lvt pfets report both with their sign removed, so magnitudes are compared. The devices
read are MC, MTC1, MTC2, MTB, MTN, MTD, MT, MKP, MK, MB1, MB2, MSA1 to MSA4, MSB1 to MSB4, MN1 to
MN4, MCA, MCB, MLA and MLB. A device whose vectors cannot be read leaves the count short, and the
testbench then prints an error line instead of the figure.

| Corner | Headroom at 1.62 V | Headroom at 1.98 V | Smallest margin |
|---|---|---|---|
| tt | 141 mV | 149 mV | MSB at 0.6 V |
| ss_cold | 121 mV | 129 mV | MSB at 0.6 V |
| ff_hot | 127 mV | 179 mV | MC (1.62 V), MSB at 0.6 V (1.98 V) |
| ss_cold_low_passives | 123 mV | 131 mV | MSB at 0.6 V |
| ff_hot_high_passives | 134 mV | 177 mV | MC (1.62 V), MSB at 0.6 V (1.98 V) |

The figures come from the amplifier testbench at commit 7b12b3a, run at the three locked corners and
at the crossing corners of `long/crossings.toml` with the supply set to 1.62 V and 1.98 V. At tt
and 1.8 V the figure is 145 mV.

In the first cut the tail was two degenerated copies of vg. At ss_cold such a copy needs a Vdsat of
0.44 V, and with the input at 0.6 V only 0.33 V is left between the tail node and vdd, so the same
testbench at commit 4cc9202 read -169 mV at ss_cold and 1.62 V (tail in triode), -119 mV at tt and
-36 mV at ff_hot, and 40 mV on the fold sinks.

## Figures

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain, worst of 0.27, 0.4 and 0.6 V, at 1.62 V (dB) | 96.0 | 95.5 | 88.1 |
| Amplifier supply current at 1.62 V (uA) | 8.84 | 7.63 | 9.35 |
| Systematic input offset at 0.4 V and 1.62 V (mV) | -0.017 | -0.017 | -0.035 |
| Whole-circuit supply current (uA) | 18.65 | 16.05 | 21.09 |
| Phase margin, worst code (deg) | 73.5 | 71.3 | 66.1 |
| Gain margin, worst code (dB) | 11.9 | 10.7 | 14.7 |
| 1 us power-up to 1 % (us) | 15.1 | 18.5 | 12.3 |
| Brown-out settling (us) | 8.2 | 10.9 | 7.1 |
| Supply sensitivity at 1 MHz, worst code (1/V) | 0.069 | 0.114 | 0.046 |

The first three rows come from the amplifier testbench at commit 7b12b3a. The others come from the
function, stb, startup, brownout and psr testbenches at the same commit, each at the corner's own
supply except the power-up, which ramps to 1.62 V.

## Offset

The kit draws mismatch only as a threshold shift of A/sqrt(W L) per device, with A = 10.89 mV um
for pfet_01v8_lvt and 3.356 mV um for nfet_01v8. The input offset is therefore the sum of each
device's shift times its sensitivity, which the testbench gives by shifting one device's delvto by
1 mV. At commit 7b12b3a this sum reproduces every sample of the mismatch run to within 0.2 mV.

| Group | Sensitivity (mV per mV) | Threshold sigma per device | Offset sigma |
|---|---|---|---|
| Loads MLA, MLB (lvt, W 12, L 6 um) | 0.748 | 1.28 mV | 1.36 mV |
| Pair MI1, MI2 (lvt, W 24, L 8 um) | 0.880 | 0.79 mV | 0.98 mV |
| Fold sinks, eight units (W 1, L 20 um) | 0.276 | 0.75 mV | 0.59 mV |
| Everything else | | | under 0.01 mV |
| Total | | | 1.77 mV |

Over 30 mismatch samples at tt (row erramp_offset_mismatch in a copy of the mismatch configuration,
commit 7b12b3a) the offset at 0.4 V has a sigma of 1.90 mV, against the 1.0 mV of design review W4.
The row is not met.

Three designs that reach the budget were simulated without a commit, and each broke another row.

1. Tail of 2.1 uA, pair of W 64, L 8 um, loads of W 6, L 12 um at 0.35 uA with x held at a replica
   of one output unit, Miller capacitor 12.8 pF with 420 squares: budget 0.76 mV, phase margin
   65.9 deg and gain margin 11.2 dB, but the 1 us power-up took 30.8 us at ss_cold and 31.0 us at
   ff_hot.
2. Tail of 1.4 uA, pair of W 48, L 16 um, loads of W 4.5, L 16 um at 0.35 uA with the replica,
   six sink units, Miller capacitor 5 pF: budget 0.81 mV and power-up 17.2 to 19.7 us, but phase
   margin 43.8 deg (ff_hot) and gain margin 6.7 dB (ss_cold).
3. The second design with 8.7 pF and 480 squares: phase margin 55.6 deg, gain margin 10.5 dB, and
   the power-up 25.4 us at ss_cold and 30.7 us at ff_hot.

The pair needs about 750 um2 a side, and the loads' transconductance must fall to about a quarter
of the pair's. The pair's gate capacitance on vp and vn and the slower mirror pole then cost 20 to
26 degrees of phase margin. A Miller capacitor large enough to restore the margins drags x
below the start-up's hold level while vg falls (the hold switch is W 0.5, L 0.5 um), so the output
device fights the start-up's pull-down and the power-up passes 20 us. Meeting the row needs a
stronger hold of x in the start-up or a compensation that does not load x.

A fourth design was simulated on the rebuilt start-up, also without a commit. It leaves the
compensation capacitor near its old size and instead lowers the loads' share of the offset with
resistors in their sources.

| Change | Value |
|---|---|
| Load degeneration | res_high_po of W 0.35, L 220 um (about 206 kohm) in the source of MLA and of MLB |
| Input pair | W 72, L 8 um in 12 fingers (576 um2 a side) |
| Miller capacitor, nulling resistor | 50 by 65 um (about 6.5 pF), 480 squares |
| Hold level xd | a replica diode (lvt, W 14, L 4 um) on one sink unit, in place of the load diode |
| Hold switch MHX | W 2, L 0.5 um |

With degeneration the load diode no longer sits at the level where the output device balances its
sink, so the hold needs its own level. The replica runs at a quarter of the output device's current
density, which sets xd a little above the balance point, so the output device is weak at the
hand-over.

| Figure | Value | Where | Status |
|---|---|---|---|
| Offset, one sigma of 30 mismatch samples | 0.898 mV | tt | met |
| DC gain, worst | 81.1 dB | ff_hot | met |
| Headroom | 64.6 mV | ff_hot, MLA at 0.6 V | met |
| Phase margin, worst code | 55.8 deg | ff_hot | met |
| Gain margin, worst code | 11.1 dB | ss_cold | met |
| Copy loop gain | 0.125 | ff_hot | met |
| 1 us power-up to 1 % | 13.7 us | ss_cold | met |
| Peak over final current | 1.29 | ss_cold | met |
| Delay to 5 % of the final current | 2.30 us | ff_hot | missed (2 us) |
| Current at ss_cold and 1.98 V | 1.15 to 3.52 uA | ss_cold, 1.98 V | missed (1.4 to 2.6 uA) |
| Releases after a brown-out | 2 | ff_hot | missed (1) |
| Supply current | 21.4 uA | ff_hot | met |
| Supply sensitivity at DC and at 1 MHz | 0.0034 and 0.111 1/V | ss_cold | met |

The figures come from the erramp, stb, startup, brownout, function and psr testbenches at tt,
ss_cold and ff_hot, run on commit 05e0942 with the fourth design's schematics in place of the
committed ones. The offset comes from the row erramp_offset_mismatch of the mismatch configuration
on the same schematics. The start-up's delay at ff_hot passes 2 us, and after a brown-out at ff_hot
the start-up releases twice. At ss_cold and 1.98 V the output current swings between 1.15 and 3.52
uA, but the committed design swings between 1.06 and 3.90 uA in the same function testbench at
commit 05e0942, so that miss is not the fourth design's. The start-up's floor of commit 56aff6b, on the
amplifier's load diode, removed that swing (1.804 uA in the same testbench); the fourth design was
not run with it. The design was not committed, and the
start-up under mismatch was not run on it.

The delay at ff_hot comes from the larger pair and its compensation, not from the degeneration.
With the loads degenerated but the committed pair, 5 pF and 600 squares, the delay at ff_hot is
1.16 us, and with the larger pair, 6.5 pF and 480 squares but no degeneration it is 2.30 us
(startup testbench, ff_hot, on commit 05e0942). A replica of W 15 um in place of W 14 um gave one
release after the brown-out at ff_hot, with the same 2.33 us delay.

The fourth design shows where the budget can be found without a large Miller capacitor. The larger
pair takes its share from 0.98 to 0.57 mV by the kit's coefficient, the fold sinks keep 0.59 mV, and
the 0.898 mV sigma then leaves about 0.37 mV to the degenerated loads, against 1.36 mV before.
What is left open is a pair of that size that does not slow the start-up at ff_hot, and a hold
level that follows the output device's balance point without a second release.

## Problems met

Degeneration costs the load's drain-source voltage. With x at the output device's balance level,
MLA keeps only its own gate-source voltage less the resistor's drop, and at ff_hot that gate-source
voltage is small. Load resistors of 250 and 370 kohm left MLA at 33.5 and -50.6 mV of headroom at
ff_hot with 0.6 V input (erramp testbench, fourth design on commit 05e0942), so the resistor was cut
to about 206 kohm, which reads 64.6 mV.

The Miller capacitor does not set the crossover of this loop. Raising it from 6 to 9 pF with 600
squares moved the crossover at ss_cold only from 404 to 384 kHz, while the nulling resistor moved
it from 219 kHz (300 squares) to 737 kHz (1000 squares), trading gain margin for phase margin (stb
testbench, ss_cold, fourth design on commit 05e0942). The resistor and the capacitor were therefore
scaled together, 480 squares with 6.5 pF.

A replica at the output device's own current density (one output unit on two sink units) delayed the
1 us power-up at ss_cold from 1.58 to 2.60 us to 5 % of the final current, even with the committed
pair, loads and compensation, because the output device then fights the start-up's pull-down at low
current. A wider hold switch (W 4 um) made it 4.3 us. A replica at a quarter of the density brought
the delay to 1.53 us but let the current overshoot to 1.56 times its final value (startup testbench,
ss_cold, on commit 05e0942).

The kit's mismatch for pfet_01v8_lvt is larger than the 5.86 mV um coefficient of pfet_01v8.

An nfet_01v8 of W 0.42 um and L 20 um has no valid bin in the ss models (a negative Pclm stops the
run), so no device here is that size. `make modelcheck` loads every size at every corner with the
model check on.

A single nfet_01v8 of W 24 um and L 2 um gets a negative Eta0 in the ff model, which the model
check reported at ff_hot and its crossings. The cascodes are therefore six fingers of W 4 um, the
bin of the first cut's cascodes, and the check is clean at every corner at commit 7b12b3a.

A plain ngspice deck must load the kit's spinit (`ngbehavior=hsa`). Without it, multi-finger devices
are read differently and the supply current moves by 5 %.

ngspice cannot read operating-point vectors of an instance named with brackets (`xmt[1]`): the
bracket is taken as a vector index. Every current source is therefore a separately named instance.

The testbench's servo capacitor (1 F) sat between the input and the AC stimulus. With the larger
devices of a trial design, ngspice kept the pivot order of the first frequency (1 mHz), and the
gain above 100 kHz came out as nonsense that rose with frequency at ss_cold and 0.27 V. The
capacitor now goes from the servo node to ground, with the stimulus in series, and the sweep from
1 mHz matches one started at 1 kHz.

A tail fed from nbias through a PMOS mirror, with sink units of W 2 um, gave the headroom but slowed
the 1 us power-up at ss_cold from 18.1 to 21.3 us, because nbias then charged twice the gate area
and the tail waited for it. Own copies for the tail chain and sink units of W 1 um brought it back
to 18.5 us.
