# Error amplifier design notes

The error amplifier `alfbiasref_erramp` is a folded-cascode first stage with an lvt PMOS input pair,
followed by an lvt PMOS common-source stage with an NMOS sink. A 5 pF Miller capacitor with a
600-square nulling resistor compensates it, and a 5 pF capacitor holds its output, the gate line, to
vdd at high frequency.

## Bias chain

Every bias current comes from its own copy of the gate line vgc: an lvt PMOS (W 0.5 um, L 8 um)
with 100 squares of res_high_po in its source, about 0.7 uA each. Two copies feed the tail, one the
NMOS diode nbias (the fold sinks and the output sink), and one the cascode diode ncas. No bias node
is fed from another bias node, so each one charges on the current it sets up.

The lvt copies conduct once vg is about 0.6 V below vdd, well before the main pair does (about
1.0 V below vdd), so the amplifier is biased before the branch current flows. Their degeneration
brings gm/I down to about 2.5 /V. The loop from vg through a copy and the output sink back to vg has
a gain of (gm/I of the copy) over (gm/I of the output device) in mid-band, which the second Tian
break of the stability testbench measures: at most 0.14 at any corner and code in the run of
commit ea587ec (row copy_loop_gain, limit 0.3).

| Branch | Units | Current at tt |
|---|---|---|
| tail | two copies | 1.4 uA |
| nbias diode | one copy, two sink units | 0.7 uA |
| ncas diode | one copy | 0.7 uA |
| fold sinks | four sink units each | 1.4 uA each |
| first-stage load | W 12, L 6 um lvt, one each side | 0.7 uA each |
| output device, output sink | two W 8, L 4 um lvt units, four sink units | 1.4 uA |

The output device has the load's W/L, so it balances the output sink when x sits at the load-diode
level xd. The start-up holds x there while it acts, so the hand-over starts from a balanced output.

## Figures

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain, worst of 0.27, 0.4 and 0.6 V (dB) | 97.0 | 93.2 | 90.4 |
| Supply current (uA) | 5.38 | 4.63 | 5.69 |
| Systematic input offset (mV) | -0.017 | -0.046 | -0.040 |

Gain, supply current and offset come from the amplifier testbench (`bench/erramp.sp`, output and x
loaded as in the whole circuit, out servoed to the gate line's level) in the run of commit ea587ec.
Over 30 mismatch samples at tt (`signoff sim signoff/alfbiasref.toml erramp --corner tt --samples
30` at commit 22c3167) the input offset has a sigma of 1.98 mV.

## Offset

Shifting each device group's threshold by 1 mV in that testbench moves the input offset by 0.88 mV
for the input pair, 1.09 mV for the four fold sinks of one side, 0.79 mV for one load and under
0.05 mV for a cascode or the output stage. With the first load of W 8, L 4 um (commit e505551) the lvt
load was the largest term and the offset sigma was 2.57 mV. A W 16, L 8 um load, tried without a
commit, gave 1.70 mV but took the phase margin to 59.7 degrees and the ss_cold start-up to 16.8 us. The W 12, L 6 um load (1.98 mV, phase
margin 61.5 degrees, start-up 15.8 us at commit 4fddfed) is the compromise. Offset adds to the PTAT voltage, so it
shows in the untrimmed spread (sigma 2.2 % at tt) and is removed by the magnitude trim.

## Problems met

The kit's mismatch for pfet_01v8_lvt is larger than the 5.86 mV um coefficient of pfet_01v8.

An nfet_01v8 of W 0.42 um and L 20 um has no valid bin in the ss models (a negative Pclm stops the
run), so no device here is that size. `make modelcheck` loads every size at every corner with the
model check on.

A plain ngspice deck must load the kit's spinit (`ngbehavior=hsa`). Without it, multi-finger devices
are read differently and the supply current moves by 5 %.
