# Trim decoder flow

The trim decoder (alfbiasref_trim_dec) is synthesised, placed and routed by the stock
OpenROAD-flow-scripts (ORFS) on the sky130hd platform, from the RTL where it lies. The project holds
only the design's configuration, its constraints and a driver. Every run of the flow starts from an
empty work folder, and nothing of ORFS is copied into the repository.

| File | Purpose |
|---|---|
| flow/config.mk | ORFS design configuration |
| flow/alfbiasref_trim_dec.sdc | constraints, read by the flow and by the bench |
| flow/run.sh | runs ORFS through to 6_final.odb in the folder it is given |
| flow/sta.tcl | times the routed design at one Liberty corner, with and without the derate |
| flow/gate_cap.sp | switch gate capacitance per um, for the output loads of the SDC |
| bench/flow.py | the `flow` bench: runs the flow, times it at both corners and prints the figures |

`make flow` runs the flow alone into build/flow. The bench runs it again in its own folder under
$SIGNOFF_DIR, so its figures never come from an earlier run:

    signoff sim signoff/alfbiasref.toml flow --corner tt --samples 0 --out build/signoff/sim_flow

## Constraints

The trim pins are static. They are driven by register outputs of the processor die, written after the
trim search and then held. A virtual clock (trim_clock) stands for the clock of that register bank, so
the design has no clock port.

| Constraint | Value |
|---|---|
| trim_clock period | 10 ns |
| input delay, max | 30% of the period (3 ns) |
| output delay, max | 30% of the period (3 ns) |
| input and output delay, min | 0 ns |
| input driver | sky130_fd_sc_hd__buf_2 |
| output load | the switch gates each output drives, see below |
| derate | 0.95 early, 1.05 late, on cell and net delays |

A 10 ns period is a plain register-bank clock on a processor die. The 3 ns at the inputs covers the
registers' clock-to-output delay and the wiring across the die, and the 3 ns at the outputs covers the
wiring to the trim switches. The decoder keeps the remaining 4 ns. With zero minimum delays the hold
check asks only that no path is faster than the external hold time, which is taken as zero. Because the
codes are static, a setup or hold miss would only delay a code change by a cycle, but the constraints
still bound every path so that the timing figures mean something.

Each output is loaded with the gate capacitance that it drives in the circuit. The gate capacitance per
um of switch width comes from `flow/gate_cap.sp` (nfet_01v8 at tt, 1 MHz, channel on with the gate at
1.8 V, run with plain ngspice at commit 7f4278f): 1.906 fF/um at L 0.2 um and 4.251 fF/um at L 0.5 um,
against 0.969 and 1.594 fF/um with the channel off. The power-down switches add 8.159 fF/um for an
nfet_01v8 at L 1 um and 3.966 fF/um for a pfet_01v8 at L 0.5 um with its gate low (the same deck,
run with plain ngspice at commit 4fdbabb). The quiet rail's buffer input is the Liberty pin
capacitance of buf_4 (2.414 fF).

| Output | Drives | Load |
|---|---|---|
| key[2:0] | one keying switch of the core (W 1.33, L 0.5 um) | 5.7 fF |
| magb[bit] | the bit's switch in R1A and in R1B (W 104 / 2^bit, L 0.2 um) and one quiet-rail buffer | 399 fF (bit 0) to 14.8 fF (bit 5) |
| pdx | the start-up's MPN and MAD (nfet, W 0.5, L 1 um) and MFQ and MTP (pfet, W 0.5, L 0.5 um) | 12.1 fF |
| pdxb | the start-up's MTN (nfet, W 0.5, L 1 um) and MPA, MPX, MSU (pfet, W 0.5, L 0.5 um) and MPG (W 2) | 18.0 fF |

R2's switches (W 672 / 2^bit) are driven by the quiet rail's own buffers, so they are not the flow's load.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both Liberty corners |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | slowest kit corner near 1.62 V and 110 C |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | fastest kit corner near 1.98 V and -20 C |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | repair target above the derated checks |
| DIE_AREA, CORE_AREA | 60 x 60 um, core 10 to 50 um | room for the 20 pins and for one supply and one ground stripe on met4 and met5 |
| PLACE_DENSITY | 0.4 | |
| GPL_TIMING_DRIVEN | 0 | see below |
| OR_SEED | 1 | fixed detailed-route seed |
| NUM_CORES | 1 | shared machine |

The kit has no Liberty corner at exactly the specification's supply ends (1.62 and 1.98 V), so the
nearest ones outside the range are used.

The timing-driven placer removes every synthesis buffer before it places. For this design that leaves
magb[2] a wire from its input pin, so the pin would carry about 0.1 pF of switch gate unbuffered (a run
with GPL_TIMING_DRIVEN = 1 at commit 976d170), and it is switched off.

Yosys runs with TMPDIR=/tmp, because its abc step hangs where TMPDIR is long.

## Figures

The bench times 6_final.odb with OpenROAD's timer in two sessions, one corner each. Each session reads
only that corner's Liberty, the committed SDC (with its derate) and the SPEF that the flow extracted
from the routed design with the platform's RC rules. A session fails unless every driver is annotated,
check_setup is clean and every output port has a finite setup and hold slack. The slack at a corner is
the worst of setup and hold.

Each session also proves that it timed the right corner and the derate. The report names the Liberty
file and the library that the timer read from it, and both must be the corner's own
(sky130_fd_sc_hd__ss_100C_1v60 for slow, sky130_fd_sc_hd__ff_n40C_1v95 for fast), whatever the flow's
configuration says. After the derated figures are taken, the session removes the derate and times every
endpoint's worst path again, and each path's late delay must be 1.05 times, and its early delay 0.95
times, the delay without it. A slow session timed with the fast Liberty file, or an SDC without its
derate, therefore fails the bench.

The violation count is the sum of:

- detailed-route DRC markers in 5_route_drc.rpt, which must agree with the route log's last count,
- antenna violations from check_antennas on the final database,
- max slew, max capacitance and max fanout violations in the flow's final report (6_finish.rpt).

The fanout count is taken from the flow's report because sta::max_fanout_violation_count crashes a
standalone OpenROAD session on this design (signal 11 in CheckFanouts).

Results of commit 680bf81, `signoff sim signoff/alfbiasref.toml flow --corner tt --samples 0` (about 3 min).

| Figure | Value | Limit | Worst path |
|---|---|---|---|
| slack_slow_ns | 0.6178 ns (hold), setup 2.645 ns | at least 0 | hold mag[5] to magb[5], setup bank[1] to key[0] |
| slack_fast_ns | 0.2328 ns (hold), setup 3.446 ns | at least 0 | hold mag[5] to magb[5], setup mag[0] to magb[0] |
| violations | 0 | at most 0 | |

## Routed decoder

From the flow's final report in the same run.

| Cells | Count | Area (um2) |
|---|---|---|
| sky130_fd_sc_hd__or2_1, sky130_fd_sc_hd__and2_2 | 2 | 13.8 |
| sky130_fd_sc_hd__inv_1 | 1 | 3.8 |
| buffers (buf_2, buf_4, buf_6) | 8 | 60.1 |
| timing repair buffers (clkdlybuf4s15_1, buf_4) | 14 | 133.9 |
| tap cells | 16 | 20.0 |
| Total without fill | 41 | 231.5 |

The die is 60 x 60 um (3600 um2), and the standard cells fill 15% of its core. Fill cells (173, 1275 um2)
take the rest of the rows. `make equiv` proves this netlist equal to the RTL (see the logic notes).

## Tools

The bench needs make, Python 3, yosys with read_slang, openroad and KLayout (the flow's GDS merge), the
ORFS flow folder in $FLOW_HOME and the kit in $PDK_ROOT.
