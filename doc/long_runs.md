# Long runs

Runs that take longer than CI are make targets. Their results are recorded here with the commit that
made them. All whole-circuit figures simulate the core as extracted from its layout and every other
block as its schematic, unless the section says otherwise. The earlier records of commit 4fddfed predate the
estimated wire loads (10 to 30 fF) that commit ea587ec put on the amplifier's and the start-up's inner
nodes. The sign-off run of ea587ec moved no locked figure by more than 0.5 us or 0.6 degrees from
that of 4fddfed.

## make crossings

`make crossings` of commit 4976bc9, about 9 min with five runs at a time. It runs each block's
shortest bench once at the four crossing corners of `long/crossings.toml`: ss at -20 C and 1.98 V
with high resistors and capacitors (ss_cold_high_supply), ff at 110 C and 1.62 V with low ones
(ff_hot_low_supply), ss at -20 C and 1.62 V with low ones (ss_cold_low_passives), and ff at 110 C
and 1.98 V with high ones (ff_hot_high_passives). The start-up rows run at 1.62 V, as the locked rows
do, and function_cold_high_supply adds a function run at 1.98 V at each corner. The powerdown and
brownout benches are not part of the target.

| Row | Limit | Worst over the four crossings | Where | Status |
|---|---|---|---|---|
| function_corners | 1.4 to 2.6 uA | 2.452 uA (1.701 to 2.452) | ss_cold_low_passives | met |
| function_cold_high_supply | 1.4 to 2.6 uA | 2.453 uA (1.701 to 2.453) | ss_cold_low_passives at 1.98 V | met |
| supply_current | at most 24 uA | 20.91 uA | ff_hot_low_supply | met |
| psr_dc | at most 0.01 /V | 0.0045 /V | ss_cold_low_passives | met |
| psr_1mhz | at most 0.3 /V | 0.178 /V | ss_cold_low_passives | met |
| phase_margin | at least 55 deg | 65.7 deg | ff_hot_low_supply | met |
| gain_margin | at least 10 dB | 10.09 dB | ss_cold_high_supply | met |
| loop_crossings | exactly 1 | 1 | every crossing | met |
| copy_loop_gain | at most 0.3 | 0.112 | ff_hot_low_supply | met |
| startup_fast | at most 20 us | 16.71 us | ff_hot_high_passives | met |
| startup_fast_margin (a margin row of the three corners) | at most 15 us | 16.71 us | ff_hot_high_passives | over, not judged here |
| startup_delay | at most 2 us | 1.95 us | ss_cold_high_supply | met |
| startup_slow | at most 20 us, no stall | 0 us | every crossing | met |
| startup_peak, startup_slow_peak | at most 1.5 | 1.002, 1.206 | ff_hot_low_supply, ss_cold_low_passives | met |
| startup_releases, startup_slow_releases | exactly 1 | 1 | every crossing | met |
| supplystep_peak | at most 5 % | 1.66 % | ss_cold_high_supply | met |
| supplystep_settle | at most 2 us | 0.78 us | ss_cold_low_passives | met |
| aggressor_shift | at most 0.1 % | 0.078 % | ss_cold_low_passives | met |
| aggressor_ripple | at most 1 % | 0.72 % | ss_cold_low_passives | met |
| erramp_gain | at least 66 dB | 88.1 dB | ff_hot_low_supply | met |
| erramp_headroom | at least 50 mV | 123 mV | ss_cold_low_passives | met |
| trimres_step | at most 1.36 % | 1.290 % | ss_cold_high_supply | met |
| trimres_ron | at most 0.5 % | 0.487 % | ff_hot_low_supply | met |
| trimres_monotonic | every step rises | monotonic | every crossing | met |
| dtmos_inversion | at most 0.1 | 0.094 | ss_cold_high_supply | met |

The make target exits 1 because `signoff sim` also applies function_typical, a row of the typical
corner alone (1.7 to 2.3 uA), to the crossing corners, where the untrimmed current reads 1.701 to
2.452 uA, and startup_fast_margin, which the project sets for the three corners. The corners' own
window, function_corners, holds there.

The slowest power-up is at ff with high passives (16.71 us), where the output filter's resistor is
high. The gain margin at ss_cold and 1.98 V (10.09 dB) and the start-up delay at ss_cold and 1.98 V
(1.95 us) are the thinnest margins of the run. The record of commit 56aff6b, before the start-up's
floor was switched and limited and before the power-down and the bank of two-thirds units, read
16.76 us, 10.07 dB and 1.64 us for the same three figures.

## make mismatch

`make mismatch` of commit 4976bc9 (the command of the target with six runs at a time, 40 min). The
start-up benches run at ss_cold and ff_hot on 30 mismatch samples, each sample from a power-up
transient, three times: with the input pair as drawn and skewed 3 mV each way. The trim chain bench
runs at tt on 30 samples, the whole trim search on 30 samples at tt and on 16 at each of ss_cold and
ff_hot, the amplifier bench on 30 samples at tt, and the powerdown bench on 10 samples at each of
ss_cold and ff_hot. The rows without a sample count run once at each corner as in CI, and all of
them are met. The commits after 4976bc9 change the model's bank choice, a fault patch, the
post scripts' shared code and the trim bench's parser (their output checked unchanged), tests and
documents, not the circuit.

| Row | Limit | Result | Status |
|---|---|---|---|
| startup_fast_mismatch, 1 us ramp to 1.62 V | at most 20 us | ss_cold 13.6 to 21.96 us (3 of 90 runs over 20 us, all on sample 7), ff_hot 11.3 to 13.1 us | missed |
| startup_delay_mismatch, supply at 1.62 V to 5 % of the final current | at most 2 us | ss_cold 1.64 to 3.55 us (12 of 30 samples over 2 us in at least one run, median 1.92 us), ff_hot 1.13 to 1.42 us | missed |
| startup_peak_mismatch | at most 1.5 | at most 1.071 | met |
| startup_releases_mismatch | exactly 1 | 1 in every run | met |
| startup_slow_mismatch, 1 ms ramp to 1.62 V | at most 20 us, no stall | 0 us in every run, no stall | met |
| startup_slow_peak_mismatch | at most 1.5 | at most 1.339 | met |
| startup_slow_releases_mismatch | exactly 1 | 1 in every run | met |
| trimres_step_mismatch, largest conductance step of one chain | at most 1.4 % | 1.2795 to 1.3030 % | met |
| trimres_monotonic_mismatch | every code step raises the conductance | monotonic in all 30 samples | met |
| iout_trimmed_mismatch, both outputs, tt | 1.96 to 2.04 uA | 1.981 to 2.019 uA | met |
| tc_trimmed_mismatch and tc_trimmed_stretch_mismatch, tt | at most 150 and 60 ppm/C | 38.3 to 55.1 ppm/C | met |
| trim_step_mismatch, tt | at most 1.4 % | 1.362 to 1.397 % | met |
| trim_range_up_mismatch, trim_range_down_mismatch, tt | at least 30 % | 30.41 to 30.82 %, 30.69 to 31.06 % | met |
| trim_powerup_unsettled_mismatch, tt | 0 | no sample needed a rerun | met |
| iout_trimmed_mismatch_corners, both outputs | 1.96 to 2.04 uA | 1.983 to 2.017 uA | met |
| tc_trimmed_mismatch_corners and tc_trimmed_stretch_mismatch_corners | at most 150 and 60 ppm/C | ss_cold 38.1 to 54.5, ff_hot 35.8 to 56.0 ppm/C | met |
| trim_step_mismatch_corners | at most 1.4 % | ss_cold 1.362 to 1.387 %, ff_hot 1.371 to 1.397 % | met |
| trim_range_up_mismatch_corners, trim_range_down_mismatch_corners | at least 30 % | up 30.30 % at worst (ss_cold), down 30.62 % at worst (ss_cold) | met |
| trim_powerup_unsettled_mismatch_corners | 0 | no sample needed a rerun, and no operating point was left unsolved | met |
| powerdown_wake_mismatch | at most 20 us | ss_cold 11.4 to 21.22 us (4 runs over 20 us, all on sample 7), ff_hot 7.9 to 10.0 us | missed |
| powerdown_wake_peak_mismatch | at most 1.5 | at most 1.187 | met |
| powerdown_wake_releases_mismatch | exactly 1 | 1 in every run | met |
| erramp_offset_mismatch, one sigma at 0.4 V | at most 1.0 mV | 1.903 mV | missed |

Every trimmed sample now meets the reach, the step, the trimmed current and the stretch coefficient
at the three corners, so the rows that stood on the pending list for them are gone. The smallest
margins are the step (1.397 % at tt and ff_hot) and the up reach (30.30 % at ss_cold), as the ratio
budget of the trim notes expects.

Four rows are missed, and they stand on the pending list. The slowest dies at ss_cold (samples 7, 9
and 25 on the ramp, 3, 7 and 9 on the wake) hold the output at 6 to 8 % of its final current for
several microseconds with the start-up still acting, the shelf of the startup waveform, before the
main rise. The deck of sample 7 rerun with the power-down's pull-down switch at W 16 and 200 um
instead of 4 um read 21.65 and 21.66 us against 21.72 us, so that switch is not the cause. The draw
of 70b3b1d had no sample this slow (at most 18.84 us), while those of 0b5993d and 4fddfed had one
each at 20.0 and 21.3 us.

Each sample runs the whole trim search on its own mismatch draw, on the mean of both outputs:

| Corner, sample | Bank, magnitude | Output 1, output 2 (uA) | Box TC (ppm/C) | Largest step (%) | Reach up, down (%) |
|---|---|---|---|---|---|
| tt 1 | 1, 42 | 2.0124, 2.0065 | 45.7 | 1.3832 | 30.66, 30.93 |
| tt 2 | 1, 40 | 1.9983, 1.9975 | 48.9 | 1.3836 | 30.81, 30.89 |
| tt 3 | 2, 37 | 2.0015, 2.0119 | 49.2 | 1.3666 | 30.53, 30.71 |
| tt 4 | 0, 43 | 1.9810, 2.0088 | 43.8 | 1.3824 | 30.81, 31.00 |
| tt 5 | 1, 41 | 1.9925, 1.9882 | 40.4 | 1.3769 | 30.60, 30.82 |
| tt 6 | 0, 45 | 2.0023, 1.9850 | 49.4 | 1.3861 | 30.77, 30.93 |
| tt 7 | 0, 44 | 1.9905, 1.9959 | 51.6 | 1.3924 | 30.80, 30.93 |
| tt 8 | 1, 43 | 2.0185, 1.9992 | 45.8 | 1.3918 | 30.73, 30.95 |
| tt 9 | 1, 43 | 1.9951, 1.9859 | 43.2 | 1.3774 | 30.63, 30.87 |
| tt 10 | 1, 41 | 1.9910, 1.9891 | 44.8 | 1.3829 | 30.61, 30.83 |
| tt 11 | 0, 45 | 2.0069, 2.0123 | 50.2 | 1.3836 | 30.72, 30.98 |
| tt 12 | 1, 41 | 2.0113, 2.0100 | 47.6 | 1.3906 | 30.67, 30.89 |
| tt 13 | 1, 40 | 2.0048, 2.0049 | 46.8 | 1.3895 | 30.71, 30.96 |
| tt 14 | 1, 39 | 2.0057, 2.0136 | 43.5 | 1.3867 | 30.69, 30.92 |
| tt 15 | 2, 36 | 1.9975, 2.0042 | 41.6 | 1.3733 | 30.53, 30.73 |
| tt 16 | 2, 37 | 1.9934, 1.9968 | 50.7 | 1.3783 | 30.42, 30.73 |
| tt 17 | 1, 42 | 2.0098, 2.0055 | 55.1 | 1.3885 | 30.76, 30.85 |
| tt 18 | 1, 39 | 1.9908, 1.9875 | 46.1 | 1.3748 | 30.52, 30.79 |
| tt 19 | 2, 38 | 2.0034, 1.9994 | 47.2 | 1.3661 | 30.42, 30.70 |
| tt 20 | 1, 41 | 1.9851, 1.9989 | 38.3 | 1.3822 | 30.63, 30.85 |
| tt 21 | 1, 39 | 1.9972, 2.0106 | 43.2 | 1.3736 | 30.63, 30.85 |
| tt 22 | 1, 42 | 1.9982, 1.9884 | 42.4 | 1.3765 | 30.43, 30.74 |
| tt 23 | 0, 45 | 1.9997, 1.9997 | 47.3 | 1.3969 | 30.82, 31.06 |
| tt 24 | 2, 36 | 2.0068, 2.0030 | 43.5 | 1.3621 | 30.41, 30.69 |
| tt 25 | 1, 39 | 2.0016, 1.9889 | 48.9 | 1.3802 | 30.57, 30.81 |
| tt 26 | 1, 40 | 1.9937, 1.9928 | 45.3 | 1.3781 | 30.57, 30.83 |
| tt 27 | 1, 40 | 2.0004, 1.9949 | 43.9 | 1.3715 | 30.46, 30.72 |
| tt 28 | 1, 41 | 2.0053, 2.0032 | 40.8 | 1.3856 | 30.67, 30.92 |
| tt 29 | 1, 40 | 1.9963, 2.0128 | 44.9 | 1.3790 | 30.47, 30.78 |
| tt 30 | 1, 41 | 2.0065, 2.0024 | 44.6 | 1.3864 | 30.76, 30.91 |
| ss_cold 1 | 1, 51 | 2.0030, 1.9972 | 50.8 | 1.3787 | 30.54, 30.84 |
| ss_cold 2 | 1, 49 | 1.9892, 1.9885 | 54.1 | 1.3786 | 30.68, 30.79 |
| ss_cold 3 | 2, 47 | 2.0051, 2.0155 | 43.4 | 1.3619 | 30.41, 30.62 |
| ss_cold 4 | 1, 51 | 1.9897, 2.0175 | 54.5 | 1.3771 | 30.67, 30.89 |
| ss_cold 5 | 2, 49 | 1.9898, 1.9856 | 52.2 | 1.3721 | 30.47, 30.73 |
| ss_cold 6 | 1, 53 | 2.0166, 1.9993 | 39.1 | 1.3804 | 30.62, 30.82 |
| ss_cold 7 | 1, 52 | 1.9999, 2.0053 | 49.2 | 1.3868 | 30.65, 30.82 |
| ss_cold 8 | 1, 52 | 2.0105, 1.9912 | 49.9 | 1.3874 | 30.62, 30.86 |
| ss_cold 9 | 1, 53 | 2.0115, 2.0023 | 41.5 | 1.3729 | 30.51, 30.78 |
| ss_cold 10 | 2, 49 | 1.9916, 1.9897 | 38.1 | 1.3776 | 30.48, 30.73 |
| ss_cold 11 | 1, 52 | 1.9934, 1.9988 | 48.1 | 1.3782 | 30.58, 30.87 |
| ss_cold 12 | 1, 50 | 1.9999, 1.9987 | 48.1 | 1.3859 | 30.55, 30.80 |
| ss_cold 13 | 1, 49 | 1.9935, 1.9936 | 54.4 | 1.3845 | 30.59, 30.86 |
| ss_cold 14 | 2, 47 | 2.0030, 2.0107 | 53.3 | 1.3815 | 30.55, 30.82 |
| ss_cold 15 | 3, 45 | 2.0066, 2.0133 | 48.9 | 1.3684 | 30.40, 30.63 |
| ss_cold 16 | 2, 47 | 1.9975, 2.0010 | 44.7 | 1.3736 | 30.30, 30.64 |
| ff_hot 1 | 0, 30 | 2.0011, 1.9953 | 48.9 | 1.3878 | 30.78, 31.02 |
| ff_hot 2 | 0, 28 | 1.9921, 1.9914 | 35.9 | 1.3886 | 30.95, 30.99 |
| ff_hot 3 | 1, 24 | 1.9899, 2.0003 | 35.8 | 1.3709 | 30.65, 30.80 |
| ff_hot 4 | 0, 30 | 1.9868, 2.0147 | 49.3 | 1.3866 | 30.92, 31.09 |
| ff_hot 5 | 1, 28 | 2.0058, 2.0015 | 46.3 | 1.3809 | 30.70, 30.90 |
| ff_hot 6 | 0, 32 | 2.0006, 1.9833 | 35.9 | 1.3904 | 30.88, 31.02 |
| ff_hot 7 | 0, 31 | 1.9950, 2.0005 | 40.8 | 1.3968 | 30.91, 31.02 |
| ff_hot 8 | 0, 31 | 2.0053, 1.9860 | 54.6 | 1.3967 | 30.85, 31.04 |
| ff_hot 9 | 0, 32 | 2.0017, 1.9926 | 49.6 | 1.3822 | 30.76, 30.97 |
| ff_hot 10 | 1, 28 | 2.0005, 1.9986 | 36.6 | 1.3872 | 30.72, 30.91 |
| ff_hot 11 | 0, 32 | 2.0075, 2.0130 | 41.0 | 1.3878 | 30.83, 31.06 |
| ff_hot 12 | 0, 29 | 2.0040, 2.0026 | 43.1 | 1.3955 | 30.80, 30.99 |
| ff_hot 13 | 0, 28 | 1.9970, 1.9972 | 37.1 | 1.3944 | 30.84, 31.06 |
| ff_hot 14 | 1, 25 | 2.0030, 2.0109 | 56.0 | 1.3908 | 30.79, 31.00 |
| ff_hot 15 | 1, 24 | 2.0055, 2.0123 | 37.1 | 1.3779 | 30.65, 30.82 |
| ff_hot 16 | 1, 25 | 1.9993, 2.0027 | 37.2 | 1.3831 | 30.54, 30.82 |


### Start-up part of d7713f2

`signoff sim long/mismatch.toml startup -j 8` of commit d7713f2 (16 min), on the circuit of 4976bc9.
It runs the 1 us ramp on 30 mismatch samples at ss_cold and ff_hot as above, and on 30 more with
ss_cold's transistors and passives at 110 C (row startup_fast_mismatch_warm), each three times with
the input pair as drawn and skewed 3 mV each way. The runs at ss_cold and ff_hot repeat those of
4976bc9 figure for figure, since the draw and the circuit are the same.

| Row | Limit | Result | Status |
|---|---|---|---|
| startup_fast_mismatch, 1 us ramp to 1.62 V | at most 20 us | ss_cold 13.6 to 21.96 us (3 of 90 runs over 20 us, all on sample 7), ff_hot 11.35 to 13.07 us | missed |
| startup_fast_mismatch_warm, ss_cold at 110 C | at most 20 us | 20.29 to 23.59 us, all 90 runs over 20 us (samples 7 and 23 the slowest) | missed |
| startup_delay_mismatch | at most 2 us | ss_cold 1.64 to 3.55 us (12 of 30 samples over 2 us), ff_hot 1.14 to 1.42 us | missed |
| startup_peak_mismatch | at most 1.5 | at most 1.071 | met |
| startup_releases_mismatch | exactly 1 | 1 in every run | met |

At 110 C every sample also released once, peaked at 1.020 times its final current at most and
passed 5 % of it 1.55 to 2.12 us after the supply reached 1.62 V; no row judges those three there.
The waveforms of the warm runs as drawn show the nominal die's shelf on every sample (design notes,
Start-up with slow transistors when warm): 5.6 to 8.1 % of the final current at 4 us, under 20 % at
8 us, and the release 11.5 to 14.1 us after the ramp starts.

### Earlier record of 70b3b1d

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
