# Trim chain and decoder notes

## Design problems met

| Problem | Cause | Fix |
|---|---|---|
| The netlist of `alfbiasref_trimres` has no parameters on its `.subckt` line | xschem 3.4.7 writes only the pins on the top-level `.subckt` line when `top_is_subckt` is set. The K block template is used only when the cell is netlisted below a parent symbol. | The defaults are given as `.param` lines in the schematic's spice attribute, which xschem places inside the subcircuit. ngspice lets `w=`, `l=` and `wsw=` on the instance line override them. |
| Wrong switch junction areas | The kit symbol's default `ad`, `pd` and `nrd` expressions use `W` and `nf`. Inside a cell with its own `w` parameter, ngspice resolves `W` case-insensitively to the resistor width. | Every switch carries explicit expressions in `wsw` and its finger count. |
| Switch on-resistance 0.53% at 48 um | The kit default `nrd = nrs = 0.29/W` adds about 3 Ohm to the channel at the LSB. | `wsw` was raised to 64 um (R1) and 384 um (R2). |
| Switch widths | Segment i has 2^i units, so a constant Ron/R needs W = wsw/2^i, with the widest switch on the LSB. | Applied as such. |
| Pull-up model fails at ss, -20 C | BSIM4 parameter check (Pclm negative) for L = 20 um. | Pulls use stacked L = 10 um devices. |
| Loop vectors lost in ngspice control scripts | Every `op` makes a new current plot. | Loop vectors are kept in the const plot. Note that `>` in a `let` is an output redirect, so `gt` is used. |

## Chain figures

The chain was first built with a fixed part of 75 units, so R(code) = (138 - code) units. In the whole
circuit the current goes as R to the power -(1 + e) with e near 0.062, not the 0.03 the chain was sized
for, and the top step read 1.42 % against the 1.4 % limit. The fixed part is now 76 units, which
trades a little of the down reach (30.2 % at tt) for a top step of 1.40 %. Both margins are thin, and
the trim bench reports them at every corner.

With all three resistors scaled by one series chain, the current steps grow towards the top code, so
the largest step sits where the 30 % down reach forces it: at a fixed part of 76.25 units the top step
is 1.393 to 1.396 % over the corners, and the 30-sample run of `make mismatch` adds a sigma of about
0.016 % to the largest step. No fixed part meets both the step and the reach once mismatch is counted.
A chain whose switched segments add conductance in parallel would give nearly equal current steps of
about 1 % over the same reach, at the cost of a change to the plan's series chain.
