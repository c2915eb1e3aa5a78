# Error amplifier design notes

The error amplifier `alfbiasref_erramp` is a folded-cascode first stage with an lvt PMOS input pair, followed by an lvt PMOS common-source stage with an NMOS sink and a Miller capacitor with a nulling resistor. Every bias current is copied from the gate line vg by one finger of the main device (about 0.5 uA), so the amplifier carries no current while vg sits at vdd.

## Operating point

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain, worst of 0.27, 0.4 and 0.6 V (dB) | 105.9 | 106.3 | 90.8 |
| Supply current (uA) | 7.43 | 7.33 | 7.52 |
| gm1, one input device (uS) | 11.5 | 12.9 | 10.0 |
| gm2 (uS) | 54.6 | 62.1 | 47.1 |
| First-stage output resistance (Mohm) | 147 | 160 | 30 |
| Second-stage output resistance (Mohm) | 2.2 | 1.6 | 2.6 |
| Systematic input offset (mV) | -0.05 | -0.04 | -0.23 |
| Offset sigma, 30 mismatch samples (mV) | 0.85 | 0.86 | 0.85 |

Gain and offset come from `bench/erramp.sp` with out servoed to the level of vg, in `signoff sim` runs of the first cut at each corner, 30 mismatch samples for the offset sigma. The resistances and transconductances come from the operating point of the same deck. That cut had a 5 pF Miller capacitor and a 52 kohm nulling resistor. The loop now uses 10 pF and 120 kohm, which leaves the dc figures unchanged: the run of commit d61d9b3 gave 90.8 to 106.5 dB over the corners.

## Problems met

The kit's mismatch for pfet_01v8_lvt is larger than the 5.86 mV um coefficient of pfet_01v8. With a 144 um2 input pair and a 32 um2 load, 30 samples gave an offset sigma of 1.34 mV. The pair was enlarged to 384 um2 and the load lengthened to L = 16, which gives 0.85 mV.

An output device far wider than the load (W = 64, L = 1) holds x within 0.2 V of vdd at ff_hot, which puts the load device in triode and cut the gain to 57 dB. The output device is sized so that its current density stays within a factor of about five of the load's. The same choice keeps the systematic offset drift at tt below 0.07 mV from -20 to 110 C, against 0.16 mV with an output device twice as wide.

An nfet_01v8 of W = 0.42 and L = 20 has no valid bin in the ss models (a negative Pclm stops the run), so the cascode bias diode is W = 0.5.

A plain ngspice deck must load the kit's spinit (`ngbehavior=hsa`). Without it, multi-finger devices are read differently and the supply current moves by 5%.
