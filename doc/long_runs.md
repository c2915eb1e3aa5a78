# Long runs

Runs that take longer than CI are make targets. Their results are recorded here with the commit that
made them. All whole-circuit figures simulate the core as extracted from its layout and every other
block as its schematic, unless the section says otherwise. The records of commit 4fddfed predate the
estimated wire loads (10 to 30 fF) that commit ea587ec put on the amplifier's and the start-up's inner
nodes. The sign-off run of ea587ec moved no locked figure by more than 0.5 us or 0.6 degrees from
that of 4fddfed.

## make crossings

`make crossings` of commit 4fddfed, about 13 min with two runs at a time. It runs each block's
shortest bench once at the four crossing corners of `long/crossings.toml`: ss at -20 C and 1.98 V
with high resistors and capacitors (ss_cold_high_supply), ff at 110 C and 1.62 V with low ones
(ff_hot_low_supply), ss at -20 C and 1.62 V with low ones (ss_cold_low_passives), and ff at 110 C
and 1.98 V with high ones (ff_hot_high_passives). The start-up rows run at 1.62 V, as the locked rows
do, and function_cold_high_supply adds a function run at 1.98 V at each corner.

| Row | Limit | Worst over the four crossings | Where | Status |
|---|---|---|---|---|
| function_corners | 1.4 to 2.6 uA | 2.434 uA (1.699 to 2.434) | ss_cold_low_passives | met |
| function_cold_high_supply | 1.4 to 2.6 uA | 2.435 uA (1.699 to 2.435) | ss_cold_low_passives at 1.98 V | met |
| supply_current | at most 24 uA | 16.99 uA | ff_hot_low_supply | met |
| psr_dc | at most 0.01 /V | 0.0062 /V | ss_cold_low_passives | met |
| psr_1mhz | at most 0.3 /V | 0.198 /V | ss_cold_low_passives | met |
| phase_margin | at least 55 deg | 61.2 deg | ff_hot_low_supply | met |
| gain_margin | at least 10 dB | 12.8 dB | ss_cold_high_supply | met |
| loop_crossings | exactly 1 | 1 | every crossing | met |
| copy_loop_gain | at most 0.3 | 0.132 | ff_hot_low_supply | met |
| startup_fast | at most 20 us | 15.8 us | ss_cold_high_supply | met |
| startup_slow | at most 20 us, no stall | 0 us | every crossing | met |
| startup_peak, startup_slow_peak | at most 1.5 | 1.087, 1.198 | ff_hot_low_supply, ss_cold_high_supply | met |
| startup_releases, startup_slow_releases | exactly 1 | 1 | every crossing | met |
| erramp_gain | at least 66 dB | 88.8 dB | ff_hot_low_supply | met |
| trimres_step | at most 1.36 % | 1.277 % | ss_cold_high_supply | met |
| trimres_ron | at most 0.5 % | 0.482 % | ff_hot_low_supply | met |
| trimres_monotonic | every step rises | monotonic | every crossing | met |
| dtmos_inversion | at most 0.1 | 0.094 | ss_cold_high_supply | met |

The make target exits 1 because `signoff sim` also applies function_typical, a row of the typical
corner alone (1.7 to 2.3 uA), to the crossing corners, where the untrimmed current reads 1.699 to
2.434 uA. The corners' own window, function_corners, holds there.

The same target at commit dd54946, before the trim switches were widened, read a switch
on-resistance of 0.520 % at ff_hot_low_supply against the 0.5 % of trimres_ron. The switches are now
104 and 672 um wide (0.482 %). The first cut's crossings (one function run at ss_cold and 1.98 V,
which did not lock) are superseded by this record.

## make mismatch

`signoff sim long/mismatch.toml startup startup_slow trimres` of commit d61d9b3, 5 min on
8 cores. The start-up benches run at ss_cold on 30 mismatch samples, each sample from a power-up
transient, three times: with the input pair as drawn and skewed 3 mV each way. The trim chain bench
runs at tt on 30 samples over all 64 codes of both the R1 and the R2 chain. The make target exits 1
because one row is missed.

| Row | Limit | Result | Status |
|---|---|---|---|
| startup_fast_mismatch, 1 us ramp to 1.62 V | at most 20 us | 7.46 to 11.14 us over 90 runs | met |
| startup_slow_mismatch, 1 ms ramp to 1.62 V | at most 20 us, no stall | 0 us in every run, no stall | met |
| trimres_monotonic_mismatch | every code step raises the conductance | monotonic in all 30 samples | met |
| trimres_step_mismatch, largest conductance step of one chain | at most 1.4 % | 1.290 to 1.405 %, sample 25 over by 0.005 % | missed |

The final current under mismatch at ss_cold was 1.737 to 1.869 uA (sigma 0.034 uA) with the pair as
drawn, and the 3 mV skews moved it by about 3 % each way.

The missed step is the top step of one sample's chain. The current step is about 1.06 times the
conductance step, so that sample's current step is near 1.49 % against the 1.4 % limit of trim_step.
The nominal chain leaves no room for mismatch, because a fixed part large enough for the top step
eats into the 30 % down reach (see the trim notes). The chain has since been resized (Trim chain and decoder
notes, magnitude chain), and the same trimres command on commit 68ebc57 read a largest conductance step of
1.262 to 1.298 % over the 30 samples, monotonic in every one.

## Trim search under mismatch

`signoff sim long/mismatch.toml trim --corner tt --samples 30 -j 2` of commit 68ebc57, 39 min with two
runs at a time (76 CPU minutes). Each sample runs the whole trim search on its own mismatch draw:
bank chords at 27 and 85 C, the magnitude code nearest 2.00 uA, then the box coefficient and all 64
codes with the codes held. One sample takes about 2.2 min. The command exits 1 because one row is
missed.

| Row | Limit | Result | Status |
|---|---|---|---|
| iout_trimmed_mismatch, each output | 1.96 to 2.04 uA | 1.958 to 2.023 uA, output 2 of sample 28 at 1.958 | missed |
| tc_trimmed_mismatch | at most 150 ppm/C | 41.1 to 71.5 ppm/C | met |
| trim_step_mismatch, largest current step | at most 1.4 % | 1.347 to 1.394 % | met |
| trim_powerup_unsettled_mismatch | 0 | no point needed a power-up rerun | met |

| Sample | Bank, magnitude | Output 1 (uA) | Output 2 (uA) | Box TC (ppm/C) | Largest step (%) | Reach up, down (%) |
|---|---|---|---|---|---|---|
| none | 1, 40 | 1.9910 | 1.9910 | 41.6 | 1.3637 (62 to 63) | 30.25, 30.64 |
| 1 | 1, 40 | 2.0080 | 2.0180 | 47.7 | 1.3613 (61 to 62) | 30.29, 30.60 |
| 2 | 1, 40 | 1.9943 | 1.9952 | 47.7 | 1.3633 (62 to 63) | 30.14, 30.60 |
| 3 | 2, 36 | 1.9963 | 1.9683 | 65.6 | 1.3640 (61 to 62) | 30.07, 30.47 |
| 4 | 2, 36 | 1.9912 | 2.0036 | 63.0 | 1.3639 (62 to 63) | 30.18, 30.50 |
| 5 | 1, 40 | 1.9897 | 2.0043 | 41.5 | 1.3711 (62 to 63) | 30.35, 30.72 |
| 6 | 2, 37 | 2.0041 | 1.9979 | 60.8 | 1.3530 (62 to 63) | 30.07, 30.56 |
| 7 | 1, 40 | 2.0038 | 2.0140 | 44.5 | 1.3630 (61 to 62) | 30.21, 30.59 |
| 8 | 1, 40 | 1.9910 | 1.9737 | 48.3 | 1.3502 (61 to 62) | 30.24, 30.68 |
| 9 | 1, 40 | 1.9943 | 2.0102 | 41.2 | 1.3671 (61 to 62) | 30.22, 30.57 |
| 10 | 1, 43 | 1.9945 | 1.9980 | 55.4 | 1.3899 (62 to 63) | 30.39, 30.82 |
| 11 | 1, 42 | 2.0084 | 2.0214 | 47.6 | 1.3632 (62 to 63) | 30.37, 30.73 |
| 12 | 2, 37 | 1.9926 | 1.9823 | 69.5 | 1.3706 (62 to 63) | 30.26, 30.59 |
| 13 | 2, 36 | 1.9924 | 1.9757 | 62.3 | 1.3731 (62 to 63) | 30.07, 30.47 |
| 14 | 1, 42 | 1.9895 | 2.0103 | 59.5 | 1.3752 (62 to 63) | 30.51, 30.86 |
| 15 | 1, 39 | 1.9921 | 2.0008 | 45.5 | 1.3684 (62 to 63) | 30.22, 30.61 |
| 16 | 1, 44 | 2.0091 | 2.0004 | 70.0 | 1.3852 (62 to 63) | 30.69, 30.97 |
| 17 | 1, 40 | 1.9912 | 2.0066 | 42.4 | 1.3766 (61 to 62) | 30.37, 30.69 |
| 18 | 1, 42 | 1.9930 | 1.9980 | 52.7 | 1.3714 (59 to 60) | 30.46, 30.80 |
| 19 | 2, 35 | 1.9967 | 1.9916 | 58.3 | 1.3631 (61 to 62) | 30.03, 30.46 |
| 20 | 1, 41 | 1.9907 | 2.0089 | 47.9 | 1.3708 (61 to 62) | 30.34, 30.71 |
| 21 | 1, 41 | 1.9898 | 1.9787 | 63.1 | 1.3936 (61 to 62) | 30.45, 30.74 |
| 22 | 1, 39 | 1.9897 | 2.0025 | 45.4 | 1.3564 (55 to 56) | 30.05, 30.64 |
| 23 | 2, 37 | 1.9925 | 1.9689 | 67.3 | 1.3672 (62 to 63) | 30.20, 30.60 |
| 24 | 1, 40 | 1.9901 | 1.9854 | 43.3 | 1.3472 (62 to 63) | 30.15, 30.56 |
| 25 | 1, 40 | 2.0103 | 2.0227 | 44.5 | 1.3590 (62 to 63) | 30.15, 30.56 |
| 26 | 2, 37 | 2.0093 | 2.0079 | 71.5 | 1.3583 (62 to 63) | 30.21, 30.60 |
| 27 | 1, 41 | 1.9974 | 1.9960 | 41.1 | 1.3729 (62 to 63) | 30.31, 30.73 |
| 28 | 1, 40 | 1.9958 | 1.9580 | 44.6 | 1.3517 (61 to 62) | 30.24, 30.61 |
| 29 | 1, 41 | 2.0105 | 2.0053 | 46.1 | 1.3630 (62 to 63) | 30.25, 30.62 |
| 30 | 1, 40 | 1.9896 | 1.9762 | 41.2 | 1.3627 (62 to 63) | 30.20, 30.54 |

The search trims output 1, which stays within 1.9895 to 2.0105 uA. Output 2 is a second copy of the
same gate line and differs from output 1 by -1.90 to +1.04 % (sigma 0.74 % over the 30 samples), so
quantisation and copy mismatch together take it past the 2 % limit in sample 28. The magnitude window
never had to widen (5 candidates in every sample), and no operating point fell into the zero-current
state. The sample without mismatch repeats the trim run of the Trim chain and decoder notes
(results).

A first start of the same command on the same commit stopped after 26 min, during the held sweep of
samples 22 and 23, with no figures printed. Its finished samples 1 to 21 read exactly as above.
