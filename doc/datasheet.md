# alfbiasref datasheet

alfbiasref sources two copies of a 2.00 uA reference current into the mirror inputs of analog blocks
on a SKY130 processor die. The current is the sum of a CTAT part, the DTMOS voltage across R1, and a
PTAT part, the difference of two DTMOS voltages across R2. A two-bit bank code sets the slope and a
six-bit magnitude code sets the current after manufacture. Both codes are static pins.

Every figure below is a schematic figure from one `signoff run signoff/alfbiasref.toml` of commit
7332bbf, unless its line names another run. None is from an extracted layout or from the model, which are
not built yet. Untrimmed figures use the nominal codes (bank 1, magnitude 40). Trimmed figures use
the codes that the trim search picks at each corner at 1.8 V, held at the corner's supply.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 110 | C |
| Output load (NMOS mirror input) | | 0.9 | 1.0 | V |
| Supply source | 10 ohm series with 100 pF on die | | | |

The power-up does not lock at one crossing of these ranges: slow devices at -20 C with a 1.98 V
supply, where the output swings between 0 and 18 uA (5.09 uA average, `signoff sim function
--corner ss_cold --at vdd=1.98` at commit 7332bbf). Every other combination of the three corners
with 1.62 V and 1.98 V locks.

## Characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Output current, untrimmed | nominal codes, each output | 2.017 | 1.803 | 2.313 | uA |
| Untrimmed spread, mean and 3 sigma | 30 mismatch samples | 1.916 to 2.126 | | | uA |
| Output current after trim | 27 C | 1.995 to 2.009 over corners | | | uA |
| Temperature coefficient after trim | box, -20 to 110 C | 41 to 71 over corners | | | ppm/C |
| Supply sensitivity at dc | codes 0 and 63 | 0.0042 worst (ss_cold) | | | 1/V |
| Supply sensitivity at 1 MHz | codes 0, 40 and 63 | 0.154 worst (ss_cold) | | | 1/V |
| Supply current | outputs included | 16.9 | | | uA |
| Error-loop phase margin | codes 0, 40 and 63 | 72 worst (ff_hot) | | | deg |
| Start-up, 1 us ramp to 1.62 V | to 1 % of the final current, input pair skewed 0 and 3 mV each way | 7.8 to 15.0 over corners | | | us |
| Start-up, 1 ms ramp to 1.62 V | after the ramp ends | 0 | 0 | 0 | us |
| Magnitude trim reach | against code 40 | +32.3, -30.2 worst | | | % |
| Largest magnitude step | adjacent codes | 1.396 worst (ff_hot) | | | % |
| Bank slope step | chord 27 to 85 C, per bank code | 56 to 81 | | | ppm/C |

The two curves below are drawn by `doc/plots.py` (`make plots`) from that run.

The output current after trim over temperature, at each corner:

![trimmed output current against temperature](iout_vs_temperature.png)

Power-up with a 1 us ramp to 1.62 V. The output carries 5 or 6 bursts of up to 9.8 uA in the first
5 us while the start-up hands the gate line to the amplifier (see the design notes):

![power-up](startup.png)

## Trim

| Code | Pins | Range | Effect |
|---|---|---|---|
| bank | bank1, bank0 | 0 to 3, open reads 1 | K = 7 + code DTMOS units in the bank; each code raises the slope by 56 to 81 ppm/C |
| magnitude | mag5 to mag0 | 0 to 63, open reads 40 | all three resistors are (139.25 - code) units; a higher code gives more current |

The trim search runs at 1.8 V. It measures each bank code at magnitude 40, estimates that bank's
magnitude code for 2.00 uA, takes the chord of each bank between 27 and 85 C at that code, keeps the
bank with the smallest chord, and then picks the magnitude code nearest 2.00 uA at 27 C among five
candidates. The codes are then held. The picks of the run above were bank 1 and magnitude 39 at tt,
bank 2 and 47 at ss_cold, and bank 1 and 25 at ff_hot. The bank chords ran from -101 to +104 ppm/C at
tt, -124 to +79 at ss_cold and -84 to +122 at ff_hot.

## Error budget and area

The error budget, its .noise estimate and the model's agreement with the transistors wait for the
Python model, and the area waits for the drawn core. Until then the untrimmed spread above is the
measured mismatch figure: sigma is about 1.7 % of the mean at tt over 30 samples, against the 5 %
that the 15 % three-sigma limit allows.
