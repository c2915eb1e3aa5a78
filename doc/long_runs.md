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
is 10.07 dB, the thinnest margin of the run. The brown-out bench is not part of the target. The
floor's switched gate (a059384) and its limit from the supply (70b3b1d) came after this run, and
`make crossings` was not run again on them.

## make mismatch

`make mismatch` of commit 70b3b1d, about 50 min beside a `.ci/run`. The start-up benches run at
ss_cold and ff_hot on 30 mismatch samples, each sample from a power-up transient, three times: with
the input pair as drawn and skewed 3 mV each way. The trim chain bench runs at tt on 30 samples, the
whole trim search on 30 samples at tt and on 16 at each of ss_cold and ff_hot, and the amplifier bench
on 30 samples at tt. The rows without a sample count run once at each corner as in CI, and all of
them are met.

| Row | Limit | Result | Status |
|---|---|---|---|
| startup_fast_mismatch, 1 us ramp to 1.62 V | at most 20 us | 11.27 to 18.84 us over 180 runs; ss_cold 13.09 to 18.84, ff_hot 11.27 to 13.08 | met |
| startup_delay_mismatch, supply at 1.62 V to 5 % of the final current | at most 2 us | ss_cold 1.58 to 3.40 us (15 of 30 samples over 2 us in at least one run, median 1.97 us), ff_hot 1.14 to 1.46 us | missed |
| startup_peak_mismatch | at most 1.5 | 1.000 to 1.050 | met |
| startup_releases_mismatch | exactly 1 | 1 in every run | met |
| startup_slow_mismatch, 1 ms ramp to 1.62 V | at most 20 us, no stall | 0 us in every run, no stall | met |
| startup_slow_peak_mismatch | at most 1.5 | 1.00 to 1.35 | met |
| startup_slow_releases_mismatch | exactly 1 | 1 in every run | met |
| trimres_step_mismatch, largest conductance step of one chain | at most 1.4 % | 1.263 to 1.299 % | met |
| trimres_monotonic_mismatch | every code step raises the conductance | monotonic in all 30 samples | met |
| iout_trimmed_mismatch, both outputs, tt | 1.96 to 2.04 uA | 1.986 to 2.015 uA | met |
| tc_trimmed_mismatch, tt | at most 150 ppm/C | 40.1 to 74.9 ppm/C on 29 samples; sample 15 3222 ppm/C (68.0 ppm/C with the revised bench, below) | missed, then met |
| trim_step_mismatch, tt | at most 1.4 % | 1.349 to 1.385 % | met |
| trim_powerup_unsettled_mismatch, tt | 0 | no sample needed a rerun | met |
| iout_trimmed_mismatch_corners, both outputs | 1.96 to 2.04 uA | ss_cold 1.984 to 2.015 uA on 15 samples, ff_hot 1.991 to 2.014 uA on 16 | not measured (ss_cold sample 2) |
| tc_trimmed_mismatch_corners | at most 150 ppm/C | ss_cold 45.3 to 72.9, ff_hot 33.7 to 78.6 ppm/C | not measured (ss_cold sample 2) |
| trim_step_mismatch_corners | at most 1.4 % | ss_cold 1.346 to 1.381 %, ff_hot 1.355 to 1.390 % | not measured (ss_cold sample 2) |
| trim_powerup_unsettled_mismatch_corners | 0 | no sample needed a rerun | not measured (ss_cold sample 2) |
| erramp_offset_mismatch, one sigma at 0.4 V | at most 1.0 mV | 1.90 mV (samples from -3.17 to 4.38 mV) | missed |

Four things were missed or not measured; three stand on the pending list:

- The start-up delay keeps 0.12 us of margin at ss_cold without mismatch, and half the samples there
  pass 2 us. The power-up itself meets its 20 us row on every run with 1.2 us to spare, and the
  1 ms ramp releases once on every run.
- The trim search of sample 15 at tt held its code (bank 2, magnitude 37) over temperature by plain
  operating points, and at -20 C the operating point solved to 1.197 uA with the start-up
  released, against 1.986 to 1.998 uA at every other temperature, hence 3222 ppm/C. A 1 us power-up
  of the same sample, code and temperature (an ngspice run of the bench's own deck with a supply
  ramp) settles at 1.981 uA. The bench reruns from a power-up only the points that read near zero,
  so this point at 60 % of the current is judged as the operating point found it. That operating
  point has the start-up's active node at 0.69 V, the unstable middle of its latch, and a transient
  started from it reaches 1.981 uA within 50 us. The trim bench of commit 31a99e7 also reruns such points
  from a power-up. `signoff sim long/mismatch.toml trim --corner tt` at 31a99e7 (the same 30 samples at
  tt, about 20 min) read 40.1 to 74.9 ppm/C with sample 15 at 68.0 ppm/C after one rerun, both
  outputs within 1.986 to 2.015 uA and the step at 1.349 to 1.385 %, and met every row at tt.
- The trim search of sample 2 at ss_cold stopped when the operating point at 70 C, held code, did
  not converge, so the four corner rows have no value from that sample. The run of commit 7e81ee7
  met the same failure at tt (magnitude codes 9 and 35), which the floor's switched gate removed.
- The amplifier's offset is the figure of the amplifier notes; four attempts at 1.0 mV are recorded
  there and on the pending list.

The magnitude reach is not a row of this run. Measured from each sample's nominal code it was 30.00
to 30.67 % up and 30.49 to 30.91 % down at tt, 29.89 to 30.56 % up at ss_cold and 30.12 to 30.81 %
up at ff_hot. The two trimmed outputs of one sample differ by at most 0.020 uA (1.0 %).

Each sample at tt runs the whole trim search on its own mismatch draw, on the mean of both outputs:

| Sample | Bank, magnitude | Output 1 (uA) | Output 2 (uA) | Box TC (ppm/C) | Largest step (%) | Reach up, down (%) |
|---|---|---|---|---|---|---|
| 1 | 1, 42 | 1.9904 | 2.0008 | 52.2 | 1.3733 | 30.38, 30.64 |
| 2 | 1, 39 | 1.9969 | 2.0035 | 40.1 | 1.3540 | 30.25, 30.63 |
| 3 | 2, 36 | 2.0109 | 2.0060 | 63.4 | 1.3698 | 30.05, 30.49 |
| 4 | 1, 39 | 1.9901 | 2.0009 | 48.9 | 1.3618 | 30.23, 30.57 |
| 5 | 1, 39 | 1.9946 | 2.0014 | 44.9 | 1.3779 | 30.35, 30.64 |
| 6 | 2, 33 | 2.0045 | 2.0041 | 49.8 | 1.3506 | 30.00, 30.49 |
| 7 | 1, 42 | 2.0080 | 2.0096 | 57.0 | 1.3741 | 30.50, 30.80 |
| 8 | 1, 43 | 1.9983 | 1.9977 | 68.3 | 1.3848 | 30.67, 30.91 |
| 9 | 1, 42 | 2.0080 | 1.9991 | 45.4 | 1.3678 | 30.17, 30.62 |
| 10 | 1, 40 | 1.9996 | 2.0041 | 45.1 | 1.3799 | 30.33, 30.69 |
| 11 | 1, 42 | 1.9976 | 1.9969 | 45.8 | 1.3645 | 30.39, 30.70 |
| 12 | 1, 44 | 1.9928 | 1.9985 | 66.7 | 1.3728 | 30.46, 30.81 |
| 13 | 1, 43 | 2.0067 | 2.0145 | 55.9 | 1.3703 | 30.40, 30.77 |
| 14 | 1, 41 | 2.0046 | 2.0053 | 41.0 | 1.3641 | 30.26, 30.62 |
| 15 | 2, 37 | 1.9939 | 1.9962 | 3222.2 | 1.3663 | 30.21, 30.56 |
| 16 | 1, 43 | 2.0081 | 2.0083 | 65.9 | 1.3717 | 30.43, 30.77 |
| 17 | 1, 42 | 1.9954 | 1.9970 | 60.6 | 1.3608 | 30.34, 30.76 |
| 18 | 2, 34 | 1.9975 | 2.0138 | 74.6 | 1.3636 | 30.14, 30.61 |
| 19 | 1, 39 | 1.9893 | 1.9930 | 49.6 | 1.3603 | 30.42, 30.72 |
| 20 | 1, 44 | 1.9977 | 1.9979 | 74.9 | 1.3779 | 30.52, 30.79 |
| 21 | 1, 41 | 2.0001 | 1.9965 | 42.5 | 1.3490 | 30.17, 30.60 |
| 22 | 1, 41 | 1.9892 | 2.0001 | 58.2 | 1.3816 | 30.55, 30.80 |
| 23 | 1, 43 | 1.9922 | 1.9881 | 60.0 | 1.3770 | 30.51, 30.81 |
| 24 | 1, 41 | 1.9990 | 2.0052 | 52.4 | 1.3778 | 30.38, 30.79 |
| 25 | 1, 41 | 1.9960 | 1.9981 | 41.4 | 1.3807 | 30.30, 30.63 |
| 26 | 1, 41 | 2.0056 | 2.0130 | 45.0 | 1.3548 | 30.20, 30.58 |
| 27 | 1, 40 | 2.0083 | 1.9887 | 45.1 | 1.3686 | 30.27, 30.68 |
| 28 | 1, 44 | 2.0003 | 1.9993 | 72.5 | 1.3741 | 30.49, 30.85 |
| 29 | 1, 40 | 1.9952 | 1.9858 | 43.3 | 1.3679 | 30.25, 30.57 |
| 30 | 1, 43 | 2.0089 | 2.0072 | 42.9 | 1.3668 | 30.29, 30.72 |

## Earlier records

`make mismatch` of commit 2119e9b, before the start-up's rework and the amplifier's new bias: the 1 us
power-up took 11.59 to 18.77 us over 180 runs, every start-up row was met, and the trim search on 30
samples at tt kept both outputs within 1.984 to 2.016 uA, tc 38.6 to 74.5 ppm/C and the step at 1.351
to 1.390 %; the upward reach read 30.01 % at worst. The draw of 0b5993d missed the power-up once
(20.003 us at ss_cold, sample 25) and read an upward reach of 29.94 and 29.97 % on samples 16 and 20.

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
