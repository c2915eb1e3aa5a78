# Model

The model (`model/alfbiasref_model.py`) solves the branch equations of the reference on
characteristics that its bench (`bench/model.py`, the `model` bench) takes from block simulations at
the same corner and supply. Nothing is read from an earlier run. Branch P carries DT0 and R1A, and
branch N carries R1B and, through R2, the keyed bank:

    I1 = V / R1 + Idt0(V)
    I2 = (V - Vos) / R1 + Ibank(vd)
    V - Vos - vd = Ibank(vd) R2
    iout = Iout(vg),  with I1 = P1(vg) and I2 = P2(vg)

Vos is vp - vn, the amplifier's systematic offset at its operating point. For each temperature the
model scans vp downward and bisects on the R2 equation, so it finds the operating point with the most
current, not the false point near zero. The chain law gives each chain's resistance at any code from
seven codes, because every segment is bypassed by its own switch:

    R(code) = R(63) + sum over the cleared bits k of (R(63 - 2^k) - R(63))

## Block simulations

| Run | Circuit | Characteristic |
|---|---|---|
| model_core | four cores (one a bank code) with P1 and P2 off, the deep-n-well junctions beside them | DT0 current against vp, bank current against vd, 0.15 to 0.65 V in 4 mV steps |
| model_chain | R1 and R2 chains at codes 63 and 63 - 2^k | resistance against node voltage, R2 with 55 mV across it |
| model_mirror | core pair and output mirror with vp, vn and vd held at the first solution's levels | P1, P2 and both copies against the gate line |
| model_offset | amplifier and start-up as in the circuit, output servoed to the gate line | vp - vn at 0.6, 1.0 and 1.5 times the branch current |
| model_mismatch_* | 30 instances each of the DTMOS units, the pair with its copies, the chains and the amplifier, mismatch on | one-sigma spread of each term |
| model_circuit | the whole circuit at the model's codes, ten temperatures and both supply ends | the currents that the model is judged against |
| model_noise | the whole circuit at the model's codes, .noise from 1 kHz to 1 MHz | integrated output noise by block |

The offset run holds the amplifier's output at the gate line's level, so the amplifier's finite gain
is part of the offset that the model uses. Every run is repeated at ten temperatures from -20 to 110 C where it applies, and a thermometer in
each deck checks that the devices ran at the temperature asked for. The first solution (ideal pair,
no offset) only sets the levels of the mirror and amplifier runs.

The model picks its codes as the trim search does. It estimates each bank's magnitude code at code
41, takes the chord from 27 to 85 C there, keeps the bank with the smallest chord, and then picks the
magnitude code nearest 2.00 uA at 27 C. `agree_pct` is the largest difference between the model's and
the whole circuit's output currents, both outputs, over the ten temperatures at those codes. The
project's `model_tc` row holds the model's own temperature coefficient at its codes to the
specification's 150 ppm/C, and catches the planted `wrong_r2_unit` fault, where R2's unit length is
typed as 2.51 um (the model then predicts 578 to 631 ppm/C over the corners, faults check of the
sign-off run of 41f729c).

## Error budget

Each mismatch term enters the model as a shift (a DTMOS voltage, the amplifier offset) or a scale (a
resistor, P2 against P1, a copy against P1). Its sensitivity is a central difference of the model's
output current, and its sigma is the spread of the 30 instances of its block. The untrimmed spread is
the root sum square of the terms and the noise at the nominal codes. After trim, what remains is half
the larger step next to the picked code, the supply sensitivity from 1.8 V to the supply ends (two
points of the whole circuit), and the random part that the trim cannot remove, the copy mismatch
between the two outputs (the search trims their mean) and the noise. The trimmed worst case adds the
first two to three sigma of the random part.

## Noise

`noise_pct` is an estimate from .noise of the whole circuit at the operating point, on the Sparse
solver (KLU breaks .noise, and the bench fails if the log names it). Output 1's current is read by a
current-controlled voltage source of 1 V per uA. The bench integrates every device's density over
the band, fails if they do not add up to the total, and fails if the poly resistors' body resistors
make no thermal noise. The kit gives the poly resistors no flicker noise, so their share is thermal
only.
