# Model

The model (`model/alfbiasref_model.py`) solves the branch equations of the reference on
characteristics that its bench (`bench/model.py`, the `model` bench) takes from block simulations at
the same corner. Nothing is read from an earlier run. Branch P carries DT0 and R1A, and branch N
carries R1B and, through R2, the keyed bank:

    I1 = V / R1 + Idt0(V)
    I2 = (V - Vos) / R1 + Ibank(vd)
    V - Vos - vd = Ibank(vd) R2(vd, V - Vos - vd)
    iout = Iout(vg),  with I1 = P1(vg) and I2 = P2(vg)

Vos is vp - vn, the amplifier's systematic offset at its operating point. For each temperature the
model scans vp downward and bisects on the R2 equation, so it finds the operating point with the most
current, not the false point near zero. The chain law gives each chain's resistance at any code from
seven codes, because every segment is bypassed by its own switch:

    R(code) = R(63) + sum over the cleared bits k of (R(63 - 2^k) - R(63))

R2 is characterised with 30, 90 and 150 mV across it. Its current is read linearly in the drop
between those, and its resistance follows at the drop that the solution itself gives. At the model's
codes that drop runs from 57.1 mV at -20 C to 84.3 mV at 110 C at tt, and from 60.3 to 89.1 mV at
ss_cold (figures `r2_drop_low_mv` and `r2_drop_high_mv`, runs listed under Results). The
switches' junctions leak a nearly fixed current, so at 110 C R2's apparent resistance moves by up to
6e-5 of itself from 30 to 150 mV on some law codes, and by up to 1.3e-5 at 27 C (model_chain with
four drops, tt, commit 4b7782a). A fixed leak makes the current exactly linear in the drop, which is why
the current and not the resistance is read between drops.

## Block simulations

The core, chain, mirror and offset runs are repeated at ten temperatures from -20 to 110 C at the
corner's supply, and at 27 C at 1.62, 1.8 and 1.98 V. A thermometer in each deck and a reading of vdd check that the devices
ran at the temperature and supply asked for.

| Run | Circuit | Characteristic |
|---|---|---|
| model_core | four cores (one a bank code) with P1 and P2 off, the deep-n-well junctions beside them | DT0 current against vp, bank current against vd, 0.15 to 0.65 V in 4 mV steps |
| model_chain | R1 and R2 chains at codes 63 and 63 - 2^k | resistance against node voltage, R2 at three drops |
| model_mirror | core pair and output mirror with vp, vn and vd held at the first solution's levels | P1, P2 and both copies against the gate line |
| model_offset | amplifier and start-up as in the circuit, output servoed to the gate line | vp - vn at 0.6, 1.0 and 1.5 times the branch current |
| model_mismatch_* | 30 instances each of the DTMOS units, the pair with both copies, the R1A, R1B and R2 chains, and the amplifier, mismatch on, at 27 C | each value on each instance |
| model_circuit | the whole circuit at the model's codes, ten temperatures at the corner's supply and 27 C at 1.62, 1.8 and 1.98 V | the currents that the model is judged against |
| model_noise | the whole circuit at the model's codes, .noise from 1 kHz to 1 MHz, at the corner's temperature (and at 27 C as model_noise_room where the corner is elsewhere) | integrated output noise by block |

The offset run holds the amplifier's output at the gate line's level, so the amplifier's finite gain
is part of the offset that the model uses. The first solution (ideal pair, no offset) only sets the
levels of the mirror and amplifier runs.

The model picks its codes as the trim search does. It estimates each bank's magnitude code at code
41, takes the chord from 27 to 85 C there, keeps the bank whose chord lies nearest -17 ppm/C, and then picks the
magnitude code nearest 2.00 uA at 27 C. `agree_pct` is the largest difference between the model's and
the whole circuit's output currents, both outputs, over the ten temperatures at those codes. The
project's `model_tc` row holds the model's own temperature coefficient at its codes to the
specification's 150 ppm/C, and catches the planted `wrong_r2_unit` fault, where R2's unit length is
typed as 9.45 um for 5.49 um. With that fault the model predicts 522.6 ppm/C at tt (model bench on a
copy of commit d3d3369 with the fault's patch applied). A swap of the two last digits (4.59 um) was
tried first and read 129.9 ppm/C at tt, so it would not be caught there.

## Error budget

Each mismatch term enters the model as a shift (a DTMOS voltage, the amplifier offset) or a scale (a
resistor, P2 against P1, output 1 against P1). Its sensitivity is a central difference of output 1 at
the nominal codes and 27 C. The mismatch runs hold the nodes at the model's nominal operating point
at 27 C, and each DTMOS unit carries its own current there. At ss_cold and ff_hot the untrimmed
spread is therefore that of the corner's process and supply at 27 C.

Terms drawn from the same instances are correlated, so they are never added as independent. On each
instance the relative error of output 1 is the sum over the group's terms of sensitivity times that
instance's own deviation, and the group's sigma is the sample sigma of those 30 sums. P2 and output 1
are both read against P1 of their instance, so the two mirror terms share P1's deviation (correlation
+0.65). Summed per instance the mirror group gives 1.06 % at tt, where a root sum square of the two
terms would give 1.48 %. The groups are drawn apart (units, pair, chains, amplifier), so their sigmas
and the noise add as a root sum square to the untrimmed sigma.

Every sigma from 30 instances is printed with its 95 % confidence bounds from the chi-square
distribution with 29 degrees of freedom, 0.796 and 1.344 times the estimate (figures ending in
`_low_pct` and `_high_pct`). The bounds of the untrimmed spread put every group at its own bound
together, so they are wider than that of a single sigma.

The trimmed current is judged at 27 C, so the trimmed terms are all worked there.

| Term | How it is worked | Figure |
|---|---|---|
| Quantisation | half the larger step to the two neighbouring magnitude codes, on the model at 27 C and 1.8 V | `quantisation_pct` |
| Supply | the model solved on block characteristics at 27 C and 1.62, 1.8 and 1.98 V, largest change of the mean output from 1.8 V | `supply_pct` |
| Copy mismatch | output 1 against output 2 on each pair instance, (out1 - out2) / (out1 + out2), its sample sigma | `copy_sigma_pct` |
| Noise | .noise of the whole circuit at 27 C, 1 kHz to 1 MHz | `noise_room_pct` |

The search trims the mean of both outputs, so the copy mismatch is the part of the mismatch that the
trim leaves. `trimmed_worst_pct` adds quantisation and supply in full to three times the root sum
square of copy mismatch and noise. `trimmed_worst_high_pct` is the same sum with the copy sigma at
its upper bound. The whole circuit at the same three supplies gives `supply_circuit_pct` as a check
on the supply term.

## Results

Figures from the model bench at commit 2bc76a9, one `signoff sim` run a corner with `--samples 0`
(the bench draws its own 30 instances). All are in % of the output current and one sigma unless
marked.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Codes picked (bank, magnitude) | 1, 40 | 2, 48 | 1, 27 |
| DTMOS units (DT0 and the bank) | 0.62 | 0.61 | 0.63 |
| Amplifier offset | 1.44 | 1.48 | 1.41 |
| Mirror, summed per instance | 1.06 | 1.09 | 1.01 |
| Mirror, as if independent | 1.48 | 1.53 | 1.41 |
| Resistors (R1A, R1B, R2) | 0.07 | 0.07 | 0.07 |
| Untrimmed spread, 3 sigma (95 % bounds) | 5.68 (4.53 to 7.63) | 5.82 (4.64 to 7.82) | 5.54 (4.42 to 7.45) |
| Half the larger magnitude step, 27 C | 0.53 | 0.58 | 0.47 |
| Supply, 1.8 V to 1.62 or 1.98 V, 27 C, model | 0.024 | 0.029 | 0.014 |
| Supply, the same, whole circuit | 0.023 | 0.028 | 0.014 |
| Copy mismatch (95 % bounds) | 0.247 (0.197 to 0.332) | 0.256 (0.204 to 0.344) | 0.236 (0.188 to 0.317) |
| Noise at 27 C | 0.073 | 0.070 | 0.075 |
| Trimmed worst case at 27 C | 1.33 | 1.40 | 1.23 |
| Trimmed worst case, copy sigma at its upper bound | 1.58 | 1.66 | 1.47 |

The trimmed worst case stays under 1.5 % at every corner, but with the copy sigma at its upper
bound it does not at tt and ss_cold, so 30 instances cannot show that margin at 95 % confidence.

## Noise

`noise_pct` is an estimate from .noise of the whole circuit at the operating point, on the Sparse
solver (KLU breaks .noise, and the bench fails if the log names it). Output 1's current is read by a
current-controlled voltage source of 1 V per uA. The bench integrates every device's density over
the band, fails if they do not add up to the total, and fails if the poly resistors' body resistors
make no thermal noise. The kit gives the poly resistors no flicker noise, so their share is thermal
only.

## Design notes

The first budget had four slips. The two mirror terms were taken as separate sigmas from the same
instances and added as independent, which overstated the mirror group by about half. It is now
summed per instance, and the copy term is read as output 1 against output 2 instead of half of
output 1 against P1, which carried P1's own deviation. The trimmed terms were worked at the corner's
temperature, though the trimmed-current row is at 27 C. The supply term came from two whole-circuit
points instead of the blocks. R2 was characterised at a typed drop of 55 mV, while the solution
gives 57 to 89 mV, which moved the figures very little because R2 depends on its drop only through
the switches' leak. With those slips the trimmed worst case read 1.48 % at tt, 1.67 % at ss_cold and
1.28 % at ff_hot in the sign-off run of 293ae14.

The first run after R2 was read at its drop stopped at the first operating point, because the bench
still built R2 as a chain of one drop. The bench now builds it from several drops, and the model's
tests do the same.

R2 read linearly in resistance between 30 and 150 mV moved the model's current at 110 C by 3e-5
against a reading from four drops (model bench, tt, commits b639a7b and 4b7782a), because the leak
makes the resistance follow the inverse of the drop. The current is now read instead, between three
drops.

A mismatch deck that set 27 C by reset and option temp parsed its 30 instances twice, which took
half of the 93 s that the chains' mismatch deck took. A .temp line after the header's own sets the same temperature
with one parse and gives the same draws.

The amplifier and output stage of 2bc76a9 have more devices than before, so the same seed gives
the mismatch decks another draw (the copy deviations of the two draws correlate by
-0.06). On the draw of f202d6a the copy sigma read 0.186 % at tt and the trimmed worst case 1.15,
1.22 and 1.06 % at tt, ss_cold and ff_hot. The new copy sigma lies inside the earlier draw's 95 %
bounds (0.148 to 0.250 %), and the earlier one just under the new draw's (0.197 to 0.332 %).
