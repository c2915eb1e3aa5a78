# Trim chain and decoder notes

## Design problems met

| Problem | Cause | Fix |
|---|---|---|
| The netlist of `alfbiasref_trimres` has no parameters on its `.subckt` line | xschem 3.4.7 writes only the pins on the top-level `.subckt` line when `top_is_subckt` is set. The K block template is used only when the cell is netlisted below a parent symbol. | The defaults are given as `.param` lines in the schematic's spice attribute, which xschem places inside the subcircuit. ngspice lets `w=`, `l=` and `wsw=` on the instance line override them. |
| Wrong switch junction areas | The kit symbol's default `ad`, `pd` and `nrd` expressions use `W` and `nf`. Inside a cell with its own `w` parameter, ngspice resolves `W` case-insensitively to the resistor width. | Every switch carries explicit expressions in `wsw` and its finger count. |
| Switch on-resistance 0.53% at 48 um | The kit default `nrd = nrs = 0.29/W` adds about 3 Ohm to the channel at the LSB. | `wsw` was raised to 64 um (R1) and 384 um (R2). |
| Switch widths | Segment i has 2^i units, so a constant Ron/R needs W = wsw/2^i, with the widest switch on the LSB. | Applied as such. |
| Pull-up model fails at ss, -20 C | BSIM4 parameter check (Pclm negative) for L = 20 um. | Pulls use stacked L = 10 um devices. |
| Trim switches of L 0.15 um warn in ngspice's model check at ff and 110 C (Eta0 negative) | Their kit bin has a negative Eta0 at that corner. | L 0.2 um, with wsw 104 um (R1) and 672 um (R2), so the on-resistance stays under 0.5 % of its segment at every corner and crossing (0.48 % at ff, 110 C and 1.62 V, `make crossings` at commit 4fddfed). Widths of 108 and 690 um hung ngspice's transient in the brown-out dip at tt. |
| Loop vectors lost in ngspice control scripts | Every `op` makes a new current plot. | Loop vectors are kept in the const plot. Note that `>` in a `let` is an output redirect, so `gt` is used. |
| Trim points taken from a transient operating point | When gmin and source stepping fail, ngspice 45 falls back to a transient (optran, armed by default as `optran 1 1 1 100n 10u 0`) and reports only that it finished. `optran 0 0 0 100n 10u 0` does not switch it off: the first three fields are restored by `reset`, and given after `reset` they skip Newton, gmin and source stepping, so every point comes from the transient (0.18 to 0.30 % higher at tt). | Every trim deck gives `optran 1 1 1 0 10u 0` before its first `reset`, because a zero step deselects the fallback for the whole session. The parser also rejects any log line with "Transient op". |

## Trim search checks

Every point of the search must be a true DC solution. The decks deselect ngspice's transient fallback, and a log that mentions a transient operating point fails the bench. A point whose operating point lands in the zero-current state (under 0.2 uA) is rerun from a 1 us supply ramp and read at 60 us. The rerun counts as settled when both outputs stay within 0.1 % of their final value over the last 10 us and the final value lies within 1.40 to 2.60 uA times the code's expected share of the nominal current, ((141 - 41) / (141 - code))^1.06. The loop settles in a few microseconds, so 10 us that are flat to 0.1 % leave no slow tail worth counting, and the window rejects the false operating point near 0.6 uA. The bench prints powerup_reruns and powerup_unsettled, and the row trim_powerup_unsettled holds the second at zero. A point whose operating point ngspice cannot solve (gmin and source stepping both fail, as at 70 C for sample 2 at ss_cold in `make mismatch` of 70b3b1d) is taken from a power-up rerun in the same way and counted in op_unsolved. The parser accepts that failure only where the point's block is empty, one 'could not be simulated' line stands for each such point, and every other error names a vector that the point reads; any other error still fails the session.

The magnitude candidates start at the estimate and two codes each way. While the lowest candidate's current is above 2.00 uA the window grows downwards by its own width, and while the highest is below it grows upwards, until the currents bracket the target or the code range ends. The point at the estimate is simulated in both the chord and the magnitude session, and the two values must agree within 0.01 %, which also shows that both sessions drew the same mismatch.

## Magnitude chain

All three chains share one code, and each is R(code) = (140.25 - code) units. The fixed part is 77 units in series with four more in parallel, and the six binary segments of 32 to 1 units are each bypassed by a switch sized with its segment. The two lsb segments are built from two parallel strings of twice the units, so they hold four times the resistor area of the others. Open pins read code 41. The output current goes as the chain conductance to the power x, which is near 1.07 and is read from each trim run as x = ln(1 + reach up) / ln((a + 22) / a). Here a is the resistance at code 63 in units, the fixed part plus the on switches (0.46 units), and 22 is the count of codes above the nominal one.

### Ratio budget

| Figure | Expression |
|---|---|
| top step | ((a + 1) / a)^x - 1 |
| reach up | ((a + 63 - N) / a)^x - 1 |
| reach down | 1 - ((a + 63 - N) / (a + 63))^x |

With N the nominal code, the ratio of the highest to the lowest current is ((a + 63) / a)^x. A top step of exactly 1.4 % at x = 1.072 needs a = 76.9 and then gives a ratio of 1.90, against 1.3 / 0.7 = 1.857 for exactly 30 % each way. The spare is 2.3 % of ratio, or 0.023 in its logarithm, and three things share it.

The largest share is the spread of x itself. Taken from the up reach of each of the 30 trimmed samples at tt in `make mismatch` of 70b3b1d, x has a mean of 1.0717 and a sigma of 0.0047. The down reach of the same samples gives x within 0.003 of it, so the spread is in the circuit's exponent and not in the chain. A die's x follows its bank and its current at the nominal code: the three samples that picked bank 2 read 1.0615 to 1.0658, and those that picked magnitude 43 or 44 read 1.070 to 1.082. The corners move x by about -0.004 (ss_cold) and +0.004 (ff_hot). The die with the lowest x sets the reach and the one with the highest sets the step, so over 1.0575 to 1.0865 the logarithm of the ratio that the rows need grows by 2.7 %, which is 0.017.

The chain's own mismatch takes the rest. After the x of each sample is taken out, the largest step still spreads by 0.0068 % one sigma, and three sigma of that is 1.5 % of a, or 0.007 in the logarithm of the ratio. The reach's own part is near 0.04 %, from the unit sigmas (0.56 % for R1 and 0.74 % for R2) and the current's sensitivities to each chain given below. The sum, 0.024, is more than the spare, so no fixed part and nominal code meet the reach and step rows with three sigma of margin on every die. Six linear binary segments cannot do better, because a chain with more ratio under the same top step needs segments that are not binary-weighted.

The nominal code stays at 41, the open-pin code, which leaves 22 codes above it. The reach of the lowest-x die then bounds a from above and the step of the highest-x die bounds it from below. At a = 78.46 the worst samples of `make mismatch` of 70b3b1d read an up reach of 29.89 % at ss_cold and a step of 1.390 % at ff_hot. The up reach moves by -0.39 % and the step by -0.018 % for each unit of a, which leaves a window from 77.9 to 78.2 on that draw with no margin at either end. Two changes widen it and move the chain into it. The lsb segments at four times the area halve the spread of the steps they set, and the fixed part comes down by 0.75 units to a = 77.71.

| Run (commit b1d27ae) | Figure | a = 78.46 | a = 77.71, lsb at four times the area |
|---|---|---|---|
| `signoff sim long/mismatch.toml trimres --corner tt`, 30 samples | largest conductance step | 1.262 to 1.298 % about 1.2746 % | 1.2795 to 1.3032 % about 1.2880 % |
| `signoff sim signoff/alfbiasref.toml trim --corner ss_cold` | reach up, reach down, step | 30.15, 30.56, 1.3601 % | 30.45, 30.72, 1.3733 % |
| `signoff sim signoff/alfbiasref.toml trim --corner ff_hot` | reach up, reach down, step | 30.40, 30.75, 1.3695 % | 30.69, 30.91, 1.3828 % |
| `signoff sim long/mismatch.toml trim --corner ff_hot --samples 8` | step, reach up | 1.355 to 1.390 %, 30.12 % at worst (16 samples, 70b3b1d) | 1.3751 to 1.3899 %, 30.61 % at worst |

The a = 78.46 column of the first three rows is from the sign-off run of 8498040 and the trimres run in `make mismatch` of 70b3b1d.

`make mismatch` of 4976bc9, with the two-thirds bank of the next section, met the reach and the step on every trimmed sample: up 30.41 to 30.82 % and down 30.69 to 31.06 % with a largest step of 1.362 to 1.397 % on the 30 samples at tt, and up 30.30 % and down 30.62 % at worst with a step of at most 1.397 % on the 16 samples at each of ss_cold and ff_hot (Long runs). The two smallest margins, 0.30 % of reach at ss_cold and 0.003 % of step at tt and ff_hot, are what the budget above leaves, so another draw can miss either by a few hundredths. A fixed part of 77.5 units (a = 77.96, not kept) read 30.35 % up at ss_cold and a step of 1.3783 % at ff_hot with the one-unit lsb segments.

### Step under mismatch

This subsection and the next two are of the chain before the present one, with a fixed part of 78 units and one-unit lsb segments.

A step between codes c and c + 1 that carries into bit k swaps 2^(k+1) - 1 units, so its spread grows with the square root of that count. res_high_po mismatch is 2.06 % um over the square root of W x L for the body and 6.3 % um^0.5 over the square root of W for the contact head (about 346 ohm um over the width), which is as large as the body term for a 0.69 um unit. The output current does not average the three chains. An operating point at bank 1, code 40 with each chain's unit body 1 % longer in turn (trim deck of commit b833452, tt, edited by hand and not kept) gave current sensitivities to the chain conductances of -0.379 (R1A), +0.938 (R1B) and +0.519 (R2).

| Unit | W x L (um) | R (ohm) | Head share | Sigma of one unit |
|---|---|---|---|---|
| R1, first chain | 0.69 x 6.19 | 3446 | 11.9 % | 1.26 % |
| R1, now | 1.41 x 13.73 | 3445 | 6.4 % | 0.56 % |
| R2, first chain | 2.85 x 5.28 | 746 | 15.4 % | 0.73 % |
| R2, now | 2.85 x 5.21 | 738 | 15.6 % | 0.74 % |

The current step then spreads by sqrt(0.379^2 + 0.938^2) sigma(R1) and 0.519 sigma(R2) in quadrature, over the exponent 1.070, which is 1.24 % of a one-unit step with the first units and 0.64 % now. The steps nearest the limit, with their spread and the distance to 1.4 % in sigmas, are

| Step | Units swapped | First chain | z | Now | z |
|---|---|---|---|---|---|
| 62 to 63 | 1 | 1.395 +- 0.017 % | 0.3 | 1.364 +- 0.009 % | 4.2 |
| 61 to 62 | 3 | 1.377 +- 0.030 % | 0.8 | 1.347 +- 0.015 % | 3.6 |
| 59 to 60 | 7 | 1.343 +- 0.044 % | 1.3 | 1.314 +- 0.022 % | 3.9 |
| 55 to 56 | 15 | 1.278 +- 0.061 % | 2.0 | 1.252 +- 0.031 % | 4.8 |
| 47 to 48 | 31 | 1.167 +- 0.081 % | 2.9 | 1.145 +- 0.040 % | 6.3 |

Summed over these steps, a sample misses with a chance of about 2e-4, so below 1 % for a run of 30 samples. The nominal code and the fixed part alone (a = 78.46 with the first units) leave z at 1.8 to 2.1, and R1's unit area alone with N = 40 leaves the top step at 0.6 sigma. The first chain's 30-sample trimres run (`signoff sim long/mismatch.toml trimres --corner tt --samples 30 -j 2` on b833452) read a largest conductance step of 1.290 to 1.402 %. Its one miss was the step from 59 to 60 of R1 in sample 25, a carry into bit 2, 0.16 % above its neighbours.

### Sizes and side effects

R1's unit is four times its first area. The unit resistance is kept within 0.1 %, so the switches (wsw 72 um for R1, 460 um for R2) keep their on-resistance ratio. The head carries no temperature coefficient in the kit model, so its smaller share raises R1's coefficient from 453 to 481 ppm/K. With R2 unchanged that moved every bank chord by about -15 ppm/C at tt (chords -116, -35, +32 and +89 ppm/C, bank 2 picked, box coefficient 72 ppm/C, against 41 before), in a trim run at tt of the working tree with only R1 widened, which was not committed. R2's unit is therefore 1 % shorter (R1/R2 from 4.62 to 4.67), which puts the chords back within 3 ppm/C of the first chain.

Each R1 chain now holds about 2700 um^2 of resistor body against 600, and about 330 fF of poly-to-substrate capacitance spread along the chain against 85 fF, on vp and vn.

### Results

| Run (commit 68ebc57) | Figure | First chain | Now |
|---|---|---|---|
| `signoff sim signoff/alfbiasref.toml trim --corner tt --samples 0` | iout_ua | 1.9955 | 1.9910 |
| | tc_ppm | 41.44 | 41.58 |
| | chords, banks 0 to 3 (ppm/C) | -100.7, -19.8, +48.0, +103.9 | -103.0, -21.5, +46.6, +102.8 |
| | range_up_pct, range_down_pct | 32.37, 30.28 | 30.25, 30.64 |
| | step_max_pct | 1.3951 | 1.3637 |
| | bank, magnitude code | 1, 39 | 1, 40 |
| `signoff sim signoff/alfbiasref.toml trimres --corner tt,ss_cold,ff_hot --samples 0` | step_max_pct (conductance) | 1.3015 to 1.3043 | 1.2723 to 1.2752 |
| | range_up_pct, range_down_pct (conductance) | 29.97 to 29.98, 28.61 to 28.63 at tt | 27.99 to 28.04, 28.95 to 28.98 |
| | ron_ratio_pct | 0.345 to 0.447 | 0.348 to 0.449 |
| `signoff sim long/mismatch.toml trimres --corner tt --samples 30 -j 2` | step_max_pct (conductance), 30 samples | 1.290 to 1.402 (b833452) | 1.262 to 1.298 |
| `signoff sim long/mismatch.toml trim --corner tt --samples 30 -j 2` | step_max_pct (current), 30 samples | | 1.347 to 1.394 |
| | tc_ppm, 30 samples | | 41.1 to 71.5 |
| | iout_ua, 30 samples, both outputs | | 1.958 to 2.023 (output 2 of sample 28 misses 1.96) |

Over those 30 trim samples the steps spread by 0.0112 % (62 to 63), 0.0182 % (61 to 62), 0.0225 % (59 to 60) and 0.0308 % (55 to 56), which is 0.63 to 0.82 % of a one-unit step against the 0.64 % above. The 30 trimres samples give 0.60 % for one R1 unit and 0.73 % for one R2 unit, as the kit's coefficients predict. The worst sample (21) reached 1.394 % on the carry from 61 to 62, 2.5 measured sigmas above the mean of that step.

The first chain's figures come from the trim command on b833452, from the signoff run of 7332bbf (trimres step and on-resistance over the corners) and from the nominal tt run inside the 30-sample trimres run on b833452 (conductance reach).

## Bank steps

The bank holds eight fixed units and three keyed units of two thirds, so bank codes 0 to 3 give K = 8, 8 2/3, 9 1/3 and 10. A keyed unit is four of the six 5 um fingers of a full unit (W 20 um, L 1 um), which keeps it in the full unit's model bin, and sits in its own deep n-well. Its keying switch is W 1.33 um, L 0.5 um, two thirds of a full unit's, so it drops what a full unit's switch drops. DT0 has nine parallel switches, the mean K of the four codes.

### Span that four codes must cover

The chord moves by about 570 ppm/C per unit of ln K at R1/R2 near 4.5, and ff_hot sits about 50 ppm/C above ss_cold at every code. A die whose slope is shifted by d from its corner's own is trimmed within 60 ppm/C when some code leaves it a chord inside that corner's window (the chords for which the box coefficient stays within 60 ppm/C, given below). The ss_cold window bounds d from below through code 3 and the ff_hot window bounds it from above through code 0, so with a step s between codes the covered range of d is about 3 s plus the difference of the two window edges less the corners' spread.

The slope's mismatch was first estimated from the kit's coefficients.

| Source | One sigma | Slope, one sigma |
|---|---|---|
| Amplifier offset | 1.90 mV (make mismatch of 70b3b1d) | 15.2 ppm/C at 8 ppm/C per mV |
| DT0 against the bank | 0.65 mV (3.36 mV um over the square root of 30 um2, times the square root of 1 + 1/8.75) | 5.2 ppm/C |
| P1 against P2 | 0.73 % of the current (0.73 mV at a gm/I near 10 /V), twice that in ln K because the units carry about half of each branch | 8.3 ppm/C |
| Sum in quadrature | | 18.1 ppm/C |

The half-unit bank of commit ab54feb (K = 8 to 9.5, steps of 29 to 35 ppm/C) measured a spread of 30 ppm/C one sigma on 8 samples of `signoff sim long/mismatch.toml trim --corner ss_cold --samples 8 -j 2`, and its four codes covered only about 1.3 sigma each way. Steps of two thirds of a unit raise the step to 40 to 51 ppm/C. With the windows of the runs below (ss_cold from -55 ppm/C, ff_hot up to +21 ppm/C) the covered range is d = -89 to +71 ppm/C, which is -3.9 to +3.1 sigma at the 23 ppm/C measured under mismatch below. The amplifier offset of review case W4 (1.0 mV) would narrow that spread further.

### Chord target

The trim search keeps the bank whose chord from 27 to 85 C lies nearest a target, and the trimmed current is concave over temperature, so a chord of zero is not the box optimum. Each trimmed curve was tilted by a constant slope to find the chord of its least box coefficient and the chords that keep it within 60 ppm/C.

| Run | Corner | Chord of the least box coefficient (ppm/C) | Least box coefficient (ppm/C) | Chords within 60 ppm/C |
|---|---|---|---|---|
| ab54feb, half units | tt | -17 | 41 | -55 to +16 |
| ab54feb, half units | ss_cold | -15 | 47 | -44 to +8 |
| ab54feb, half units | ff_hot | -19 | 37 | -62 to +20 |
| 504362f, two-thirds units | tt | -18.1 | 38.8 | -59.0 to +17.9 |
| 504362f, two-thirds units | ss_cold | -18.0 | 41.3 | -55.0 to +14.0 |
| 504362f, two-thirds units | ff_hot | -19.8 | 35.3 | -64.8 to +21.2 |

The target is the mean of the three box optima of the half-unit curves, -17 ppm/C, and the trim bench is run with `--chord-target -17`. The curves of the two-thirds bank put the optima 1 to 3 ppm/C lower, well inside the residual that a step leaves. With the largest step (51 ppm/C, codes 0 to 1 at ss_cold) a die keeps a chord within -42.5 to +8.5 ppm/C, inside the ss_cold window with 12 and 5 ppm/C to spare.

### Centring

R1/R2 was lowered so that the code nearest -17 ppm/C is an inner code at ss_cold and ff_hot and the covered range of d sits about zero. A linear fit of the half-unit chords in M = (R1/R2) ln K at ss_cold (123.5 ppm/C per unit of M) gave R1/R2 = 4.46 for a code 0 chord near -101 ppm/C. R2's unit is 5.49 um long (771 ohm, R1/R2 = 4.47) instead of 5.36 um.

| Run (commit 504362f, extracted core) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Chords of codes 0 to 3 (ppm/C) | -73.1, -24.1, +19.2, +59.1 | -100.8, -49.9, -6.3, +33.8 | -50.0, -1.1, +42.2, +81.9 |
| Bank, magnitude code | 1, 40 | 2, 48 | 1, 26 |
| Output current after trim (uA) | 1.9999 | 1.9970 | 1.9947 |
| Box coefficient after trim (ppm/C) | 41.2 | 47.9 | 46.1 |

Each column comes from `signoff sim signoff/alfbiasref.toml trim --corner CORNER --samples 0`. The steps between codes are 39.7 to 50.9 ppm/C, larger than 570 ppm/C per unit of ln K predicts for the first step.

### Under mismatch

`signoff sim long/mismatch.toml trim --corner ss_cold --samples 8 -j 2` on commit 504362f read a box coefficient of 46.4 to 54.2 ppm/C, and the same command at ff_hot read 36.1 to 52.6 ppm/C, so all 16 trimmed samples meet 60 ppm/C. The last two columns of each corner are the tilt analysis above applied to each sample's trimmed curve.

| Sample | ss_cold chords, codes 0 to 3 (ppm/C) | Bank | Box (ppm/C) | Box optimum chord (ppm/C) | Window (ppm/C) |
|---|---|---|---|---|---|
| 1 | -88.9, -37.3, +6.3, +46.4 | 1 | 53.6 | -16.8 | -50.7 to +13.1 |
| 2 | -83.3, -33.5, +9.7, +48.7 | 1 | 54.2 | -19.1 | -47.0 to +4.8 |
| 3 | -125.9, -74.8, -31.8, +8.7 | 2 | 48.8 | -15.9 | -55.8 to +19.0 |
| 4 | -61.7, -12.5, +29.9, +70.2 | 1 | 51.8 | -20.9 | -52.9 to +7.1 |
| 5 | -98.1, -45.7, -1.6, +38.1 | 2 | 51.5 | -16.9 | -54.9 to +16.1 |
| 6 | -53.5, -3.8, +40.9, +80.1 | 1 | 49.1 | -21.6 | -59.6 to +12.4 |
| 7 | -64.3, -12.5, +31.9, +71.1 | 1 | 50.3 | -19.5 | -47.5 to +3.5 |
| 8 | -75.5, -24.1, +20.3, +60.4 | 1 | 46.4 | -17.0 | -49.0 to +9.9 |

| Sample | ff_hot chords, codes 0 to 3 (ppm/C) | Bank | Box (ppm/C) | Box optimum chord (ppm/C) | Window (ppm/C) |
|---|---|---|---|---|---|
| 1 | -40.0, +9.5, +53.8, +92.6 | 0 | 52.6 | -15.6 | -54.5 to +18.3 |
| 2 | -26.3, +21.7, +65.3, +103.2 | 0 | 36.1 | -26.9 | -68.8 to +15.1 |
| 3 | -71.7, -23.0, +19.2, +59.1 | 1 | 36.8 | -18.7 | -66.6 to +25.3 |
| 4 | -14.7, +33.1, +75.3, +113.8 | 0 | 45.7 | -22.0 | -62.0 to +15.0 |
| 5 | -51.9, -2.1, +42.1, +80.6 | 1 | 45.9 | -12.8 | -53.7 to +21.2 |
| 6 | -4.0, +45.7, +88.8, +127.6 | 0 | 45.5 | -27.3 | -74.3 to +19.7 |
| 7 | -14.8, +34.8, +77.8, +116.7 | 0 | 42.4 | -23.4 | -64.3 to +15.6 |
| 8 | -30.9, +18.8, +62.9, +101.6 | 0 | 51.0 | -12.7 | -46.6 to +15.3 |

The chords spread by 23 ppm/C (ss_cold) and 22 ppm/C (ff_hot) one sigma, and their mean lies about 19 ppm/C above the corner's own at both corners. Six of the eight samples take code 0 at ff_hot, and sample 6 is left at -4.0 ppm/C, 24 ppm/C inside its window. The draws are not those of the half-unit runs, so sample numbers cannot be compared across the two banks. The half-unit bank was therefore run again on the present commit for the comparison below.

The half-unit bank was run on a copy of commit 0ffad82 with R2's unit at 5.44 um and `--chord-target -16`, the settings of the first pass's trial, and with the same two commands. Its nominal chords were -91.0, -55.8, -25.2 and +4.2 ppm/C at ss_cold (code 2, 50.5 ppm/C) and -39.9, -5.2, +27.7 and +56.8 ppm/C at ff_hot (code 1, 44.9 ppm/C).

| Bank (8 samples each) | ss_cold box (ppm/C) | ff_hot box (ppm/C) | Samples within 60 ppm/C | Chord spread, one sigma (ppm/C) | Covered range of d (ppm/C) |
|---|---|---|---|---|---|
| Half units, R2 5.44 um, target -16 (copy of 0ffad82) | 47.3 to 61.4 | 33.2 to 50.4 | 14 of 16 | 30.6, 27.7 | -48 to +60 |
| Two-thirds units, R2 5.49 um, target -17 (504362f) | 46.4 to 54.2 | 36.1 to 52.6 | 16 of 16 | 23.1, 22.2 | -89 to +71 |

The half-unit bank missed at ss_cold sample 2 (61.4 ppm/C), whose chords sit 52 ppm/C below the corner's own and leave code 3 at -47.6 ppm/C, and at sample 3 (60.2 ppm/C) with a chord of -1.8 ppm/C, where the curvature of that die is at fault. The two-thirds bank is kept. The two designs do not draw the same dies for a sample number, so the comparison rests on the covered range and the worst margins, 5.8 ppm/C against -1.4 ppm/C.

At ff_hot sample 7 of the two-thirds bank the largest magnitude step read 1.4037 %, over the 1.4 % of the step row, with bank 0 and magnitude 31. The half-unit run kept its steps within 1.3725 to 1.391 % at ff_hot. The step follows the die's exponent and the chain's own mismatch, whose margin the magnitude chain section above already puts near zero, and this draw has six of its eight ff_hot samples on bank 0.

### Problems met

| Problem | Cause | Fix |
|---|---|---|
| The planted `wrong_r2_unit` fault no longer applied | Its context line held R2's old unit length. | The patch was regenerated against the 5.49 um line, with the digits swapped to 4.59 um. |
| The mismatch samples of the two-thirds bank could not be set beside those of ab54feb | The keyed units' new finger count changes which die each sample number draws, and the half-unit bank on the present commit still draws the dies of the first pass. | The half-unit bank with its chord-target trial settings was rerun on a copy of commit 0ffad82, and the two are compared by covered range and worst margin. |
