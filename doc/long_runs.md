# Long runs

Runs that take longer than CI are make targets. Their results are recorded here with the commit that
made them. All whole-circuit figures simulate the core as extracted from its layout and every other
block as its schematic, unless the section says otherwise. The earlier records of commit 4fddfed predate the
estimated wire loads (10 to 30 fF) that commit ea587ec put on the amplifier's and the start-up's inner
nodes. The sign-off run of ea587ec moved no locked figure by more than 0.5 us or 0.6 degrees from
that of 4fddfed.

## make crossings

`make crossings` of commit 56aff6b, about 12 min with two runs at a time (beside a `make mismatch`
run). It runs each block's shortest bench once at the four crossing corners of `long/crossings.toml`:
ss at -20 C and 1.98 V with high resistors and capacitors (ss_cold_high_supply), ff at 110 C and
1.62 V with low ones (ff_hot_low_supply), ss at -20 C and 1.62 V with low ones
(ss_cold_low_passives), and ff at 110 C and 1.98 V with high ones (ff_hot_high_passives). The
start-up rows run at 1.62 V, as the locked rows do, and function_cold_high_supply adds a function run
at 1.98 V at each corner.

| Row | Limit | Worst over the four crossings | Where | Status |
|---|---|---|---|---|
| function_corners | 1.4 to 2.6 uA | 2.440 uA (1.694 to 2.440) | ss_cold_low_passives | met |
| function_cold_high_supply | 1.4 to 2.6 uA | 2.441 uA (1.694 to 2.441) | ss_cold_low_passives at 1.98 V | met |
| supply_current | at most 24 uA | 20.85 uA | ff_hot_low_supply | met |
| psr_dc | at most 0.01 /V | 0.0044 /V | ss_cold_low_passives | met |
| psr_1mhz | at most 0.3 /V | 0.174 /V | ss_cold_low_passives | met |
| phase_margin | at least 55 deg | 65.4 deg | ff_hot_low_supply | met |
| gain_margin | at least 10 dB | 10.07 dB | ss_cold_high_supply | met |
| loop_crossings | exactly 1 | 1 | every crossing | met |
| copy_loop_gain | at most 0.3 | 0.109 | ff_hot_low_supply | met |
| startup_fast | at most 20 us | 16.76 us | ff_hot_high_passives | met |
| startup_fast_margin (a margin row of the three corners) | at most 15 us | 16.76 us | ff_hot_high_passives | over, not judged here |
| startup_delay | at most 2 us | 1.64 us | ss_cold_high_supply | met |
| startup_slow | at most 20 us, no stall | 0 us | every crossing | met |
| startup_peak, startup_slow_peak | at most 1.5 | 1.029, 1.249 | ss_cold_low_passives | met |
| startup_releases, startup_slow_releases | exactly 1 | 1 | every crossing | met |
| supplystep_peak | at most 5 % | 1.67 % | ss_cold_high_supply | met |
| supplystep_settle | at most 2 us | 0.81 us | ss_cold_high_supply | met |
| aggressor_shift | at most 0.1 % | 0.079 % | ss_cold_low_passives | met |
| aggressor_ripple | at most 1 % | 0.72 % | ss_cold_low_passives | met |
| erramp_gain | at least 66 dB | 88.1 dB | ff_hot_low_supply | met |
| erramp_headroom | at least 50 mV | 123 mV | ss_cold_low_passives | met |
| trimres_step | at most 1.36 % | 1.277 % | ss_cold_high_supply | met |
| trimres_ron | at most 0.5 % | 0.482 % | ff_hot_low_supply | met |
| trimres_monotonic | every step rises | monotonic | every crossing | met |
| dtmos_inversion | at most 0.1 | 0.094 | ss_cold_high_supply | met |

The make target exits 1 because `signoff sim` also applies function_typical, a row of the typical
corner alone (1.7 to 2.3 uA), to the crossing corners, where the untrimmed current reads 1.694 to
2.440 uA, and startup_fast_margin, which the project sets for the three corners. The corners' own
window, function_corners, holds there.

The slowest power-up is at ff with high passives (16.76 us, 18.25 us in the run of 2119e9b before the
start-up's rework), where the output filter's resistor is high. The gain margin at ss_cold and 1.98 V
is 10.07 dB, the thinnest margin of the run. The brown-out bench is not part of the target.

## make mismatch

`make mismatch` of commit 2119e9b (the target's command run with five runs at a time instead of four),
about 40 min beside a `make crossings` run. The start-up benches run at ss_cold and ff_hot on 30
mismatch samples, each sample from a power-up transient, three times: with the input pair as drawn
and skewed 3 mV each way. The trim chain bench and the whole trim search run at tt on 30 samples.
The rows without a sample count run once at each corner as in CI, and all of them are met.

| Row | Limit | Result | Status |
|---|---|---|---|
| startup_fast_mismatch, 1 us ramp to 1.62 V | at most 20 us | 11.59 to 18.77 us over 180 runs; ss_cold 16.61 to 18.77, ff_hot 11.59 to 12.48 | met |
| startup_peak_mismatch | at most 1.5 | 1.000 to 1.004 | met |
| startup_releases_mismatch | exactly 1 | 1 in every run | met |
| startup_slow_mismatch, 1 ms ramp to 1.62 V | at most 20 us, no stall | 0 us in every run, no stall | met |
| startup_slow_peak_mismatch | at most 1.5 | 1.00 to 1.34 | met |
| startup_slow_releases_mismatch | exactly 1 | 1 in every run | met |
| trimres_step_mismatch, largest conductance step of one chain | at most 1.4 % | 1.263 to 1.299 % | met |
| trimres_monotonic_mismatch | every code step raises the conductance | monotonic in all 30 samples | met |
| iout_trimmed_mismatch, both outputs | 1.96 to 2.04 uA | 1.984 to 2.016 uA | met |
| tc_trimmed_mismatch | at most 150 ppm/C | 38.6 to 74.5 ppm/C | met |
| trim_step_mismatch, largest step of output 1's current | at most 1.4 % | 1.351 to 1.390 % | met |
| trim_powerup_unsettled_mismatch | 0 | no sample needed a rerun | met |

The clamp that commit 2119e9b added to the quiet rail is the only netlist change from the run of
0b5993d, yet the same seeds gave other samples (sample 16 picked bank 2, magnitude 33 in one run and
bank 1, magnitude 44 in the other), so the added device moves the draws of the others. The run of
0b5993d, on a circuit whose power-up and trim never turn the clamp on, missed two limits, and both
stand on the pending list because the margin they show is real:

| Row | Run of 0b5993d | Run of 2119e9b |
|---|---|---|
| startup_fast_mismatch | 11.65 to 20.003 us; 1 of 180 runs over 20 us (ss_cold, sample 25, pair skewed -3 mV) | 11.59 to 18.77 us |
| magnitude reach up, from each sample's nominal code (no row) | 29.94 to 30.54 %; samples 16 and 20 under 30 % | 30.01 to 30.61 % |
| iout_trimmed_mismatch, both outputs | 1.985 to 2.016 uA | 1.984 to 2.016 uA |
| tc_trimmed_mismatch | 35.1 to 70.5 ppm/C | 38.6 to 74.5 ppm/C |
| trim_step_mismatch | 1.349 to 1.387 % | 1.351 to 1.390 % |

The output filter adds its settling to the 1 us power-up: at ss_cold the runs take 16.6 to 20.0 us
over both draws, against 14.2 to 21.3 us before it (4fddfed). The current still stays at zero for
about 7 us after the ramp before the start-up acts, and that dead time leaves the margin.

With the copies at four times the area the two trimmed outputs of one sample differ by at most
0.021 uA (1.1 %), against 0.033 uA in the run of 4fddfed.

The magnitude reach is not a row of this run. Measured from each sample's nominal code it was 30.01
to 30.61 % up and 30.47 to 30.86 % down.

Each sample runs the whole trim search on its own mismatch draw, on the mean of both outputs:

| Sample | Bank, magnitude | Output 1 (uA) | Output 2 (uA) | Box TC (ppm/C) | Largest step (%) | Reach up, down (%) |
|---|---|---|---|---|---|---|
| 1 | 1, 41 | 2.0007 | 1.9994 | 38.6 | 1.3754 | 30.33, 30.70 |
| 2 | 1, 42 | 2.0005 | 2.0062 | 46.8 | 1.3642 | 30.28, 30.72 |
| 3 | 2, 37 | 1.9950 | 1.9974 | 69.0 | 1.3703 | 30.21, 30.55 |
| 4 | 1, 41 | 2.0047 | 2.0123 | 45.3 | 1.3690 | 30.29, 30.69 |
| 5 | 1, 39 | 1.9912 | 1.9952 | 48.9 | 1.3622 | 30.29, 30.65 |
| 6 | 1, 39 | 1.9964 | 1.9844 | 49.4 | 1.3583 | 30.01, 30.48 |
| 7 | 1, 41 | 1.9999 | 1.9987 | 51.6 | 1.3656 | 30.40, 30.74 |
| 8 | 1, 40 | 1.9952 | 1.9888 | 61.6 | 1.3704 | 30.52, 30.76 |
| 9 | 2, 35 | 1.9931 | 1.9941 | 67.0 | 1.3585 | 30.23, 30.56 |
| 10 | 1, 40 | 1.9931 | 2.0061 | 40.8 | 1.3650 | 30.36, 30.72 |
| 11 | 1, 43 | 1.9893 | 1.9991 | 61.2 | 1.3647 | 30.44, 30.77 |
| 12 | 1, 38 | 1.9977 | 1.9936 | 47.9 | 1.3677 | 30.33, 30.69 |
| 13 | 1, 38 | 1.9892 | 1.9939 | 48.5 | 1.3691 | 30.31, 30.65 |
| 14 | 2, 34 | 1.9892 | 2.0106 | 66.5 | 1.3658 | 30.16, 30.62 |
| 15 | 2, 36 | 1.9973 | 1.9919 | 62.3 | 1.3590 | 30.16, 30.53 |
| 16 | 1, 44 | 2.0017 | 1.9911 | 70.9 | 1.3897 | 30.61, 30.85 |
| 17 | 1, 42 | 2.0001 | 2.0084 | 55.2 | 1.3651 | 30.36, 30.78 |
| 18 | 1, 42 | 1.9957 | 1.9902 | 45.0 | 1.3788 | 30.27, 30.69 |
| 19 | 1, 40 | 1.9983 | 2.0109 | 54.2 | 1.3668 | 30.43, 30.75 |
| 20 | 1, 40 | 1.9936 | 1.9987 | 55.9 | 1.3698 | 30.37, 30.74 |
| 21 | 2, 34 | 2.0099 | 2.0088 | 57.7 | 1.3513 | 30.10, 30.47 |
| 22 | 1, 44 | 1.9947 | 2.0046 | 74.5 | 1.3707 | 30.54, 30.86 |
| 23 | 1, 42 | 2.0081 | 2.0106 | 63.5 | 1.3764 | 30.40, 30.80 |
| 24 | 1, 41 | 2.0064 | 1.9987 | 53.6 | 1.3636 | 30.43, 30.73 |
| 25 | 1, 42 | 2.0051 | 2.0159 | 40.5 | 1.3690 | 30.32, 30.67 |
| 26 | 2, 34 | 1.9943 | 2.0035 | 59.9 | 1.3572 | 30.14, 30.52 |
| 27 | 1, 40 | 1.9984 | 2.0037 | 45.7 | 1.3706 | 30.25, 30.67 |
| 28 | 1, 41 | 1.9878 | 2.0030 | 59.1 | 1.3696 | 30.52, 30.80 |
| 29 | 1, 40 | 1.9928 | 2.0004 | 44.2 | 1.3687 | 30.19, 30.67 |
| 30 | 1, 40 | 2.0101 | 2.0054 | 48.5 | 1.3510 | 30.19, 30.59 |

## Earlier records

`make mismatch` of commit 4fddfed, before the output filter and the larger copies: the 1 us
power-up took 9.64 to 21.27 us over 180 runs (ss_cold, sample 16, missed 20 us), every other start-up
row was met, and the trim search on 30 samples at tt kept both outputs within 1.979 to 2.023 uA, tc
39.2 to 71.9 ppm/C and the step at 1.352 to 1.392 %; the upward reach of sample 6 read 29.97 %.

`make crossings` of commit 4fddfed, before the output filter, met every row at the four crossings:
startup_fast 15.8 us at worst (ss_cold_high_supply), phase margin 61.2 deg, psr_1mhz 0.198 /V.
The same target at commit dd54946, before the trim switches were widened, read a switch
on-resistance of 0.520 % at ff_hot_low_supply against the 0.5 % of trimres_ron; the switches are now
104 and 672 um wide.

`signoff sim long/mismatch.toml startup startup_slow trimres` of commit d61d9b3 (first cut) met the
start-up rows at ss_cold over 90 runs and missed trimres_step_mismatch (1.405 % in one sample), which
led to the wider R1 unit. The trim search on 30 samples at commit 68ebc57, which trimmed output 1
alone, read output 2 at 1.958 uA in sample 28, against 1.96 uA, which led to trimming the mean of
both outputs. The start-up run on 30 samples at commit b27897a (before the load, switch and wire-load
changes) met every start-up row at ss_cold and ff_hot, 9.1 to 14.6 us on the 1 us ramp.
