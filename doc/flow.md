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
| flow/sta.tcl | times the routed design at one Liberty corner |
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
| output load | 20 fF |
| derate | 0.95 early, 1.05 late, on cell and net delays |

A 10 ns period is a plain register-bank clock on a processor die. The 3 ns at the inputs covers the
registers' clock-to-output delay and the wiring across the die, and the 3 ns at the outputs covers the
wiring to the trim switches. The decoder keeps the remaining 4 ns. With zero minimum delays the hold
check asks only that no path is faster than the external hold time, which is taken as zero. Because the
codes are static, a setup or hold miss would only delay a code change by a cycle, but the constraints
still bound every path so that the timing figures mean something.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both Liberty corners |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | slowest kit corner near 1.62 V and 110 C |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | fastest kit corner near 1.98 V and -20 C |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | repair target above the derated checks |
| DIE_AREA, CORE_AREA | 60 x 60 um, core 10 to 50 um | room for the 23 pins and for one supply and one ground stripe on met4 and met5 |
| PLACE_DENSITY | 0.4 | |
| GPL_TIMING_DRIVEN | 0 | see below |
| OR_SEED | 1 | fixed detailed-route seed |
| NUM_CORES | 1 | shared machine |

The kit has no Liberty corner at exactly the specification's supply ends (1.62 and 1.98 V), so the
nearest ones outside the range are used.

The timing-driven placer removes every synthesis buffer before it places. For this design that joins
each magb and magq pair onto one net, drives two output pins from one node and leaves the magnitude
inputs unbuffered, so it is switched off. The R1 chains (magb) and the quiet-rail R2 chain (magq) then
keep their own buffers.

Yosys runs with TMPDIR=/tmp, because its abc step hangs where TMPDIR is long.

## Figures

The bench times 6_final.odb with OpenROAD's timer in two sessions, one corner each. Each session reads
only that corner's Liberty, the committed SDC (with its derate) and the SPEF that the flow extracted
from the routed design with the platform's RC rules. A session fails unless every driver is annotated,
check_setup is clean and every output port has a finite setup and hold slack. The slack at a corner is
the worst of setup and hold.

The violation count is the sum of:

- detailed-route DRC markers in 5_route_drc.rpt, which must agree with the route log's last count,
- antenna violations from check_antennas on the final database,
- max slew, max capacitance and max fanout violations in the flow's final report (6_finish.rpt).

The fanout count is taken from the flow's report because sta::max_fanout_violation_count crashes a
standalone OpenROAD session on this design (signal 11 in CheckFanouts).

Results of commit 122bda4, `signoff sim` as above (about 45 s). Commit d747b06 gave the same figures.

| Figure | Value | Limit | Worst path |
|---|---|---|---|
| slack_slow_ns | 0.6928 ns (hold), setup 2.537 ns | at least 0 | hold mag[1] to magq[1], setup bank to key[0] |
| slack_fast_ns | 0.2617 ns (hold), setup 3.525 ns | at least 0 | hold mag[1] to magq[1], setup bank to key[0] |
| violations | 0 | at most 0 | |

The flow's own two-corner report gave a worst setup slack of 2.54 ns, the same as the bench's slow
session.

## Routed decoder

| Cells | Count | Area (um2) |
|---|---|---|
| sky130_fd_sc_hd__or2_1, sky130_fd_sc_hd__and2_2 | 2 | 13.8 |
| sky130_fd_sc_hd__buf_4 (synthesis buffers) | 13 | 97.6 |
| sky130_fd_sc_hd__clkdlybuf4s15_1 (port buffers) | 17 | 170.2 |
| tap cells | 16 | 20.0 |
| Total without fill | 48 | 301.6 |

The die is 60 x 60 um (3600 um2), and the standard cells fill 20% of its 39.6 x 38.1 um core (14 rows). Fill cells
(170, 1205 um2) take the rest of the rows.

## Tools

The bench needs make, Python 3, yosys with read_slang, openroad and KLayout (the flow's GDS merge), the
ORFS flow folder in $FLOW_HOME and the kit in $PDK_ROOT.
