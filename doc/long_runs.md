# Long runs

Runs that take longer than CI are make targets. Their results are recorded here with the commit that
made them. All are schematic figures.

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
eats into the 30 % down reach (see the trim notes). The item stands on the pending list.
