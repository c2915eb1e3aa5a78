# alfbiasref datasheet

alfbiasref sources two copies of a 2.00 uA reference current into the mirror inputs of analog blocks
on a SKY130 processor die. The current is the sum of a CTAT part, the DTMOS voltage across R1, and a
PTAT part, the difference of two DTMOS voltages across R2. A two-bit bank code sets the slope and a
six-bit magnitude code sets the current after manufacture. Both codes are static pins.

Every figure below comes from `make test` at commit ea587ec (one `signoff run` of each
configuration), unless its line names another run. The core is simulated as extracted from its
layout and every other block as its schematic. None is from the model, which is not built yet.
Untrimmed figures use the nominal codes (bank 1, magnitude 41). Trimmed figures use the codes that
the trim search picks at each corner at 1.8 V, held at the corner's supply.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 110 | C |
| Output load (NMOS mirror input) | | 0.9 | 1.0 | V |
| Supply source | 10 ohm series with 100 pF on die | | | |

## Characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Output current, untrimmed | nominal codes, each output | 2.013 | 1.799 | 2.311 | uA |
| Untrimmed spread, mean and 3 sigma | 30 mismatch samples | 1.872 to 2.133 (sigma 2.2 %) | | | uA |
| Output current after trim | 27 C | 1.991 | 2.004 | 1.993 | uA |
| Temperature coefficient after trim | box, -20 to 110 C | 41.6 | 72.4 | 49.3 | ppm/C |
| Supply sensitivity at dc | codes 0 and 63, worst | 0.0041 worst (ss_cold) | | | 1/V |
| Supply sensitivity at 1 MHz | codes 0, 41 and 63, worst | 0.121 worst (ss_cold) | | | 1/V |
| Supply current | outputs included | 15.1 | | | uA |
| Error-loop phase margin | codes 0, 41 and 63, worst | 61.0 worst (ff_hot) | | | deg |
| Error-loop gain margin | codes 0, 41 and 63, worst | 12.6 worst (ss_cold) | | | dB |
| Start-up, 1 us ramp to 1.62 V | to 1 % of the final current, input pair skewed 0 and 3 mV each way | 10.0 to 15.4 over corners | | | us |
| Start-up, 1 ms ramp to 1.62 V | after the ramp ends | 0 | 0 | 0 | us |
| Peak current during power-up | over the final current, both ramps | 1.18 worst (ss_cold, 1 ms ramp) | | | |
| Restart after a 10 us dip to 0.5 V | to 1 % of the final current | 9.6 to 11.3 over corners | | | us |
| Magnitude trim reach | against code 41 | +30.16, -30.56 worst | | | % |
| Largest magnitude step | adjacent codes | 1.368 worst (ff_hot) | | | % |
| Bank slope step | chord 27 to 85 C, per bank code | 56 to 81 | | | ppm/C |

The power-up locks at every crossing of these ranges that has been run (see the long runs in the
README's list). The curves below are drawn by `doc/plots.py` (`make plots`) from the run above.

The output current after trim over temperature, at each corner:

![trimmed output current against temperature](iout_vs_temperature.png)

Power-up with a 1 us ramp to 1.62 V. The start-up pulls the gate line down while it holds the
amplifier's second stage at its balance point, and hands over once the DTMOS units conduct:

![power-up](startup.png)

Supply sensitivity of output 1 against frequency for magnitude codes 0, 41 and 63. The ac source is
placed ahead of the 10 ohm and 100 pF supply network, as for the 1 MHz row. The sensitivity peaks
near 0.13 1/V between 150 and 650 kHz, dips near 1.2 MHz and passes 0.3 1/V above 3.5 MHz. Only the
dc and 1 MHz points are specified.

![supply sensitivity against frequency](psr.png)

Error-loop gain at the vga/vg break for codes 0, 41 and 63. The gain crosses 0 dB once, between 220
and 380 kHz. Above 8 MHz it climbs back to about -30 dB and levels off there.

![error-loop gain and phase](loop_gain.png)

## Trim

| Code | Pins | Range | Effect |
|---|---|---|---|
| bank | bank1, bank0 | 0 to 3, open reads 1 | K = 7 + code DTMOS units in the bank; each code raises the slope by 56 to 81 ppm/C |
| magnitude | mag5 to mag0 | 0 to 63, open reads 41 | all three resistors are (141 - code) units; a higher code gives more current |

The trim search runs at 1.8 V on the mean of the two outputs. It measures each bank code at
magnitude 41, estimates that bank's magnitude code for 2.00 uA, takes the chord of each bank between
27 and 85 C at that code, keeps the bank with the smallest chord, and then picks the magnitude code
nearest 2.00 uA at 27 C, widening its window until the candidates bracket the target. The codes are
then held. The picks of the run above were bank 1 and magnitude 40 at tt, bank 2 and 48 at ss_cold,
and bank 1 and 26 at ff_hot. The bank chords ran from -99 to +107 ppm/C at tt, -122 to +82 at ss_cold
and -78 to +128 at ff_hot.

## Error budget and area

The error budget, its .noise estimate and the model's agreement with the transistors wait for the
Python model. Until then the untrimmed spread above is the measured mismatch figure: sigma is 2.2 %
of the mean at tt over 30 samples, against the 5 % that the 15 % three-sigma limit allows. The
amplifier's offset is most of it (sigma 2.0 mV at tt over 30 samples of the amplifier testbench at
commit 22c3167).

The drawn core (DTMOS bank, keying switches, P1/P2 pair) covers 8258 um2 (104.4 um x 79.1 um, signoff's
`alfbiasref_core.area_um2`). The rest of the IP is not drawn.
