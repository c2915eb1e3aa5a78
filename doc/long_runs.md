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

`make mismatch` of commit 4fddfed, about 60 min with four runs at a time. The start-up benches run
at ss_cold and ff_hot on 30 mismatch samples, each sample from a power-up transient, three times:
with the input pair as drawn and skewed 3 mV each way. The trim chain bench and the whole trim search
run at tt on 30 samples. The make target exits 1 because one row is missed.

| Row | Limit | Result | Status |
|---|---|---|---|
| startup_fast_mismatch, 1 us ramp to 1.62 V | at most 20 us | 9.64 to 21.27 us over 180 runs; ss_cold 14.15 to 21.27, ff_hot 9.64 to 10.56 | missed in 1 of 180 runs (ss_cold, sample 16, pair as drawn) |
| startup_peak_mismatch | at most 1.5 | 1.00 to 1.10 | met |
| startup_releases_mismatch | exactly 1 | 1 in every run | met |
| startup_slow_mismatch, 1 ms ramp to 1.62 V | at most 20 us, no stall | 0 us in every run, no stall | met |
| startup_slow_peak_mismatch | at most 1.5 | 1.00 to 1.38 | met |
| startup_slow_releases_mismatch | exactly 1 | 1 in every run | met |
| trimres_step_mismatch, largest conductance step of one chain | at most 1.4 % | 1.263 to 1.299 % | met |
| trimres_monotonic_mismatch | every code step raises the conductance | monotonic in all 30 samples | met |
| iout_trimmed_mismatch, both outputs | 1.96 to 2.04 uA | 1.979 to 2.023 uA | met |
| tc_trimmed_mismatch | at most 150 ppm/C | 39.2 to 71.9 ppm/C | met |
| trim_step_mismatch, largest step of output 1's current | at most 1.4 % | 1.352 to 1.392 % | met |
| trim_powerup_unsettled_mismatch | 0 | no sample needed a rerun | met |

The slow start-up at ss_cold is the pull-down's floor phase. In sample 16 the brake stops the main
pull-down near 0.6 uA (a third of the final current), and the floor of about 0.17 uA then drags the
gate line, loaded by the held Miller capacitor, to the release point (near 80 % of the final current)
in about 8 us. A floor of four mirror units instead of two brought samples 1 to 20 at ss_cold to
13.7 to 15.4 us (sample 16 included), but the brown-out run then hung ngspice at tt and released
twice at ss, -20 C and 1.98 V, so it was not kept. The case stands on the pending list.

The slow-ramp peak of 1.38 (ss_cold, sample 9) is reached near a supply of 1.3 V, below the specified
range, 20 us after release, and the current settles to its final value before the ramp ends.

The magnitude reach is not a row of this run. Measured from each sample's nominal code it was 29.97
to 30.57 % up and 30.45 to 30.89 % down, so sample 6 falls 0.03 % short of 30 % up. The reach is
also on the pending list.

Each sample runs the whole trim search on its own mismatch draw, on the mean of both outputs:

| Sample | Bank, magnitude | Output 1 (uA) | Output 2 (uA) | Box TC (ppm/C) | Largest step (%) | Reach up, down (%) |
|---|---|---|---|---|---|---|
| 1 | 1, 40 | 1.9816 | 2.0081 | 43.3 | 1.3655 | 30.16, 30.60 |
| 2 | 2, 37 | 2.0040 | 1.9814 | 61.2 | 1.3679 | 30.11, 30.52 |
| 3 | 1, 40 | 2.0080 | 1.9896 | 45.8 | 1.3559 | 30.22, 30.64 |
| 4 | 1, 41 | 2.0079 | 1.9836 | 47.8 | 1.3604 | 30.15, 30.61 |
| 5 | 1, 39 | 1.9849 | 1.9938 | 47.2 | 1.3717 | 30.25, 30.64 |
| 6 | 2, 35 | 2.0164 | 1.9948 | 67.1 | 1.3584 | 29.97, 30.50 |
| 7 | 1, 42 | 2.0046 | 2.0057 | 39.2 | 1.3559 | 30.19, 30.69 |
| 8 | 1, 43 | 1.9911 | 2.0034 | 64.7 | 1.3872 | 30.54, 30.89 |
| 9 | 2, 34 | 1.9951 | 1.9992 | 71.9 | 1.3523 | 30.11, 30.57 |
| 10 | 1, 43 | 2.0234 | 1.9914 | 47.5 | 1.3752 | 30.38, 30.78 |
| 11 | 1, 40 | 1.9841 | 1.9990 | 55.7 | 1.3649 | 30.36, 30.71 |
| 12 | 1, 40 | 2.0062 | 1.9985 | 45.4 | 1.3667 | 30.19, 30.65 |
| 13 | 2, 37 | 1.9984 | 1.9893 | 63.8 | 1.3529 | 30.04, 30.45 |
| 14 | 1, 39 | 2.0079 | 2.0008 | 49.4 | 1.3624 | 30.12, 30.55 |
| 15 | 1, 42 | 2.0004 | 1.9794 | 54.8 | 1.3657 | 30.48, 30.73 |
| 16 | 1, 39 | 1.9942 | 1.9961 | 48.8 | 1.3726 | 30.25, 30.62 |
| 17 | 1, 40 | 2.0065 | 1.9959 | 48.9 | 1.3536 | 30.19, 30.58 |
| 18 | 1, 41 | 1.9846 | 2.0005 | 60.8 | 1.3670 | 30.34, 30.80 |
| 19 | 1, 44 | 1.9972 | 2.0106 | 59.0 | 1.3877 | 30.53, 30.76 |
| 20 | 1, 46 | 1.9925 | 2.0051 | 66.0 | 1.3667 | 30.57, 30.85 |
| 21 | 1, 39 | 2.0071 | 2.0085 | 47.2 | 1.3721 | 30.14, 30.64 |
| 22 | 2, 38 | 2.0113 | 1.9974 | 64.5 | 1.3573 | 30.07, 30.48 |
| 23 | 1, 44 | 2.0091 | 2.0041 | 60.8 | 1.3916 | 30.41, 30.76 |
| 24 | 1, 41 | 2.0164 | 2.0007 | 48.8 | 1.3666 | 30.19, 30.65 |
| 25 | 1, 41 | 1.9970 | 1.9912 | 40.9 | 1.3708 | 30.26, 30.65 |
| 26 | 1, 42 | 1.9992 | 2.0102 | 58.0 | 1.3880 | 30.50, 30.79 |
| 27 | 1, 43 | 2.0124 | 1.9975 | 52.2 | 1.3739 | 30.35, 30.71 |
| 28 | 1, 41 | 1.9864 | 1.9934 | 47.0 | 1.3659 | 30.22, 30.64 |
| 29 | 1, 43 | 2.0050 | 1.9985 | 63.9 | 1.3773 | 30.48, 30.77 |
| 30 | 1, 40 | 1.9884 | 1.9978 | 41.0 | 1.3651 | 30.28, 30.62 |

## Earlier records

`signoff sim long/mismatch.toml startup startup_slow trimres` of commit d61d9b3 (first cut) met the
start-up rows at ss_cold over 90 runs and missed trimres_step_mismatch (1.405 % in one sample), which
led to the wider R1 unit. The trim search on 30 samples at commit 68ebc57, which trimmed output 1
alone, read output 2 at 1.958 uA in sample 28, against 1.96 uA, which led to trimming the mean of
both outputs. The start-up run on 30 samples at commit b27897a (before the load, switch and wire-load
changes) met every start-up row at ss_cold and ff_hot, 9.1 to 14.6 us on the 1 us ramp.
