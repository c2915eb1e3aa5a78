# Long runs

Runs that take longer than CI are make targets. Their results are recorded here with the commit that
made them. All whole-circuit figures simulate the core as extracted from its layout and every other
block as its schematic, unless the section says otherwise. The earlier records of commit 4fddfed predate the
estimated wire loads (10 to 30 fF) that commit ea587ec put on the amplifier's and the start-up's inner
nodes. The sign-off run of ea587ec moved no locked figure by more than 0.5 us or 0.6 degrees from
that of 4fddfed.

## make crossings

`make crossings` of commit 0b5993d, about 7 min with two runs at a time (beside a `make mismatch`
run). It runs each block's shortest bench once at the four crossing corners of `long/crossings.toml`:
ss at -20 C and 1.98 V with high resistors and capacitors (ss_cold_high_supply), ff at 110 C and
1.62 V with low ones (ff_hot_low_supply), ss at -20 C and 1.62 V with low ones
(ss_cold_low_passives), and ff at 110 C and 1.98 V with high ones (ff_hot_high_passives). The
start-up rows run at 1.62 V, as the locked rows do, and function_cold_high_supply adds a function run
at 1.98 V at each corner. The supply-step and aggressor benches joined the list with the output
filter.

| Row | Limit | Worst over the four crossings | Where | Status |
|---|---|---|---|---|
| function_corners | 1.4 to 2.6 uA | 2.439 uA (1.694 to 2.439) | ss_cold_low_passives | met |
| function_cold_high_supply | 1.4 to 2.6 uA | 2.441 uA (1.694 to 2.441) | ss_cold_low_passives at 1.98 V | met |
| supply_current | at most 24 uA | 16.98 uA | ff_hot_low_supply | met |
| psr_dc | at most 0.01 /V | 0.0052 /V | ss_cold_low_passives | met |
| psr_1mhz | at most 0.3 /V | 0.170 /V | ss_cold_low_passives | met |
| phase_margin | at least 55 deg | 67.0 deg | ff_hot_low_supply | met |
| gain_margin | at least 10 dB | 11.3 dB | ss_cold_high_supply | met |
| loop_crossings | exactly 1 | 1 | every crossing | met |
| copy_loop_gain | at most 0.3 | 0.113 | ff_hot_low_supply | met |
| startup_fast | at most 20 us | 18.26 us | ff_hot_high_passives | met |
| startup_slow | at most 20 us, no stall | 0 us | every crossing | met |
| startup_peak, startup_slow_peak | at most 1.5 | 1.003, 1.168 | ff_hot_low_supply, ss_cold_low_passives | met |
| startup_releases, startup_slow_releases | exactly 1 | 1 | every crossing | met |
| supplystep_peak | at most 5 % | 1.67 % | ss_cold_high_supply | met |
| supplystep_settle | at most 2 us | 0.73 us | ss_cold_low_passives | met |
| aggressor_shift | at most 0.1 % | 0.067 % | ss_cold_low_passives | met |
| aggressor_ripple | at most 1 % | 0.69 % | ss_cold_low_passives | met |
| erramp_gain | at least 66 dB | 88.8 dB | ff_hot_low_supply | met |
| trimres_step | at most 1.36 % | 1.277 % | ss_cold_high_supply | met |
| trimres_ron | at most 0.5 % | 0.482 % | ff_hot_low_supply | met |
| trimres_monotonic | every step rises | monotonic | every crossing | met |
| dtmos_inversion | at most 0.1 | 0.094 | ss_cold_high_supply | met |

The make target exits 1 because `signoff sim` also applies function_typical, a row of the typical
corner alone (1.7 to 2.3 uA), to the crossing corners, where the untrimmed current reads 1.694 to
2.439 uA. The corners' own window, function_corners, holds there.

The slowest power-up is now at ff with high passives (18.26 us), where the output filter's resistor
is high. The brown-out bench is not part of the target.

## make mismatch

`make mismatch` of commit 0b5993d (the target's command run with five runs at a time instead of four),
about 30 min beside a `make crossings` run. The start-up benches run at ss_cold and ff_hot on 30
mismatch samples, each sample from a power-up transient, three times: with the input pair as drawn
and skewed 3 mV each way. The trim chain bench and the whole trim search run at tt on 30 samples.
The rows without a sample count run once at each corner as in CI. The target exits 1 because one row
is missed.

| Row | Limit | Result | Status |
|---|---|---|---|
| startup_fast_mismatch, 1 us ramp to 1.62 V | at most 20 us | 11.65 to 20.003 us over 180 runs; ss_cold 17.08 to 20.003, ff_hot 11.65 to 12.49 | missed in 1 of 180 runs (ss_cold, sample 25, pair skewed -3 mV) |
| startup_peak_mismatch | at most 1.5 | 1.000 to 1.005 | met |
| startup_releases_mismatch | exactly 1 | 1 in every run | met |
| startup_slow_mismatch, 1 ms ramp to 1.62 V | at most 20 us, no stall | 0 us in every run, no stall | met |
| startup_slow_peak_mismatch | at most 1.5 | 1.00 to 1.30 | met |
| startup_slow_releases_mismatch | exactly 1 | 1 in every run | met |
| trimres_step_mismatch, largest conductance step of one chain | at most 1.4 % | 1.263 to 1.299 % | met |
| trimres_monotonic_mismatch | every code step raises the conductance | monotonic in all 30 samples | met |
| iout_trimmed_mismatch, both outputs | 1.96 to 2.04 uA | 1.985 to 2.016 uA | met |
| tc_trimmed_mismatch | at most 150 ppm/C | 35.1 to 70.5 ppm/C | met |
| trim_step_mismatch, largest step of output 1's current | at most 1.4 % | 1.349 to 1.387 % | met |
| trim_powerup_unsettled_mismatch | 0 | no sample needed a rerun | met |

The output filter adds its settling to the 1 us power-up: at ss_cold the runs take 17.1 to 20.0 us,
against 14.2 to 21.3 us before it (4fddfed). Sample 16, the slowest of that run, now reads 18.1 us,
and sample 25 with the pair skewed -3 mV reads 20.003 us. The current still stays at zero for about
7 us after the ramp before the start-up acts. The case stands on the pending list.

With the copies at four times the area the two trimmed outputs of one sample differ by at most
0.014 uA (0.7 %), against 0.033 uA in the run of 4fddfed.

The magnitude reach is not a row of this run. Measured from each sample's nominal code it was 29.94
to 30.54 % up and 30.42 to 30.87 % down, so samples 16 and 20 fall 0.06 and 0.03 % short of 30 % up.
The reach is on the pending list.

Each sample runs the whole trim search on its own mismatch draw, on the mean of both outputs:

| Sample | Bank, magnitude | Output 1 (uA) | Output 2 (uA) | Box TC (ppm/C) | Largest step (%) | Reach up, down (%) |
|---|---|---|---|---|---|---|
| 1 | 1, 40 | 1.9962 | 1.9930 | 38.7 | 1.3664 | 30.26, 30.62 |
| 2 | 2, 33 | 1.9983 | 1.9905 | 53.1 | 1.3679 | 30.08, 30.47 |
| 3 | 1, 43 | 1.9910 | 1.9927 | 46.6 | 1.3723 | 30.38, 30.78 |
| 4 | 1, 39 | 2.0020 | 1.9958 | 45.3 | 1.3706 | 30.24, 30.54 |
| 5 | 1, 42 | 1.9851 | 1.9951 | 37.2 | 1.3628 | 30.23, 30.62 |
| 6 | 1, 41 | 2.0000 | 1.9995 | 43.1 | 1.3713 | 30.30, 30.63 |
| 7 | 1, 41 | 1.9979 | 1.9992 | 40.2 | 1.3489 | 30.12, 30.59 |
| 8 | 1, 40 | 2.0147 | 2.0026 | 54.0 | 1.3735 | 30.26, 30.62 |
| 9 | 1, 42 | 1.9945 | 1.9969 | 48.2 | 1.3613 | 30.39, 30.73 |
| 10 | 1, 40 | 2.0045 | 2.0116 | 55.0 | 1.3763 | 30.38, 30.73 |
| 11 | 1, 42 | 1.9977 | 1.9874 | 51.6 | 1.3667 | 30.37, 30.74 |
| 12 | 1, 42 | 1.9898 | 1.9918 | 35.1 | 1.3795 | 30.28, 30.60 |
| 13 | 1, 41 | 2.0000 | 2.0112 | 55.9 | 1.3763 | 30.48, 30.81 |
| 14 | 1, 44 | 2.0054 | 1.9978 | 62.1 | 1.3824 | 30.54, 30.87 |
| 15 | 1, 40 | 2.0025 | 1.9991 | 45.1 | 1.3609 | 30.28, 30.70 |
| 16 | 2, 33 | 2.0106 | 2.0055 | 49.4 | 1.3513 | 29.94, 30.42 |
| 17 | 1, 39 | 1.9918 | 1.9932 | 39.8 | 1.3568 | 30.12, 30.62 |
| 18 | 2, 36 | 2.0012 | 1.9985 | 69.3 | 1.3541 | 30.05, 30.54 |
| 19 | 1, 41 | 1.9997 | 1.9923 | 44.1 | 1.3637 | 30.23, 30.67 |
| 20 | 2, 37 | 2.0040 | 1.9994 | 52.5 | 1.3616 | 29.97, 30.48 |
| 21 | 1, 42 | 2.0031 | 1.9989 | 48.8 | 1.3688 | 30.39, 30.66 |
| 22 | 1, 40 | 2.0156 | 2.0037 | 46.9 | 1.3690 | 30.29, 30.59 |
| 23 | 1, 41 | 2.0086 | 2.0044 | 48.2 | 1.3598 | 30.23, 30.58 |
| 24 | 1, 43 | 2.0114 | 2.0043 | 53.5 | 1.3721 | 30.41, 30.71 |
| 25 | 1, 40 | 2.0139 | 2.0059 | 41.4 | 1.3756 | 30.36, 30.70 |
| 26 | 2, 39 | 1.9876 | 2.0002 | 67.6 | 1.3608 | 30.16, 30.58 |
| 27 | 2, 37 | 2.0150 | 2.0012 | 50.2 | 1.3643 | 30.08, 30.48 |
| 28 | 1, 45 | 2.0022 | 1.9974 | 63.7 | 1.3870 | 30.46, 30.79 |
| 29 | 1, 41 | 2.0071 | 2.0009 | 46.6 | 1.3549 | 30.17, 30.64 |
| 30 | 2, 36 | 1.9954 | 1.9982 | 70.5 | 1.3667 | 30.15, 30.67 |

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
