Design review
=============

The design was reviewed before design work by reviewers who had no part in it, working by hand
calculation from the requirements and the design documents (cases R1 to R10). A second pass added
S1 and S2. The first cut was then read and run (cases C1 to C11), and the revised amplifier and
start-up were reviewed by hand before they were built (cases A1 to A5). The model's error budget
added M1. The signed-off design was then read and run again (cases V1 to V14), and the revision
that answers it was reviewed by hand before it was built (cases W1 to W4); the rows below hold the
cases that the output stage, the start-up, the amplifier and the model's budget answer. The table keeps each
fault with its failing case, its fix and the run that covers it. The last column says whether that
run met, missed or did not judge the case. Unless it names another run, "sign-off run" means
``signoff run`` of both configurations at commit 41f729c, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An NMOS second stage on vg acts as a 30 to 55 uS diode to ground at 1 MHz through the
       Miller capacitor, so vg lags vdd and the 1 MHz supply sensitivity is 0.8 to 3.8 /V.
     - Breaks psr_1mhz
     - PMOS-input first stage folded into NMOS cascodes, PMOS common-source second stage with
       its source on vdd, vg decoupled to vdd.
     - Row psr_1mhz at codes 0, 41 and 63: met in the sign-off run. The 1 ns aggressor run
       prints aggressor_pk_pct, which no row judges.
   * - R2
     - A bias load gated by vg with its drain on vg turns the second stage into a diode once vga
       and vg are joined, leaving 43 to 50 dB of amplifier gain.
     - Major
     - Bias from degenerated lvt PMOS copies of vg into NMOS diodes. Only the output stage and
       the output capacitor connect to the amplifier output.
     - Rows erramp_gain (66 dB over 0.27 to 0.6 V at every corner) and phase_margin: met in the
       sign-off run.
   * - R3
     - A start-up window of 20 to 50 % of nominal overlaps the false operating point, so a die
       with a wrong-sign offset parks at 23 to 38 % of nominal.
     - Breaks startup_slow
     - The start-up senses vp through an lvt replica (gate on vp, body on vss) against a
       pull-up of 0.16 uA, with 0.31 uA more while it acts (tt). While it acts it pulls vg low
       and holds the second-stage gate x at the load-diode level. A DTMOS replica was tried
       first and bent the temperature curve at 110 C through its body junctions. The first
       cut also injected current into vp, which the held amplifier cannot use (A1 below).
     - Row spread_untrimmed (30 mismatch samples, each from a power-up transient) and the
       start-up rows, each run with the input pair as drawn and skewed by 3 mV each way: met in
       the sign-off run. ``make mismatch`` of 4fddfed runs both ramps on 30 samples at ss_cold
       and ff_hot: no stall, one run of 21.27 us on the 1 us ramp (pending list).
   * - R4
     - A 4 um x 4 um DTMOS unit at 1 uA is in moderate inversion, with dV near 80 mV and a slope
       the bank cannot reach.
     - Major
     - Unit W/L of 30 (W 30 um, L 1 um, six fingers). W/L 20 still read 0.10 to 0.14.
     - Row dtmos_inversion (the current over the channel's specific current, at most 0.1 at
       1.5 uA at every corner): met in the sign-off run.
   * - R5
     - Scaling all three resistors moves the DTMOS current density and so the slope after the
       bank code was chosen.
     - Major
     - The trim search sweeps each bank code at the magnitude code its own 27 C point predicts,
       then picks the final magnitude code.
     - Row tc_trimmed: met in the sign-off run. Unit tests of the code choice on known curves.
   * - R6
     - A 3 x 3 array holds only eight bank units, so K starts at 5 and the steps reach
       141 ppm/K.
     - Major
     - K = 7 + keyed count, ten bank units and DT0 in a 3 x 5 array with four dummies.
     - The trim bench prints the chord slope of every bank code at every corner, which no row
       judges. Row tc_trimmed: met in the sign-off run.
   * - R7
     - A window sized on resistance gives current steps over 1.4 % at the top codes.
     - Breaks trim_step
     - R(code) = (141 - code) units, a fixed part of 78 units with the nominal code at 41, so
       one unit is 1.28 % of R(63) and the current steps are under 1.37 % with the measured
       exponent (e near 0.062). Each switch is sized with its segment.
     - Rows trim_step, trim_range_up, trim_range_down and trimres_step: met in the sign-off run.
       ``make mismatch`` of 4fddfed on 30 samples: step met, upward reach 29.97 % in one sample
       (pending list).
   * - R8
     - The trim switches' on-resistance follows vdd and was missing from the dc supply budget.
     - Major
     - Switch width sized with the segment so that Ron/R is at most 0.5 %, the widest switch on
       the LSB.
     - Row psr_dc at codes 0 and 63: met in the sign-off run.
   * - R9
     - The amplifier input range missed the hot branch voltage near 0.31 V.
     - Minor
     - Input range 0.27 to 0.6 V, low-threshold input pair.
     - Row erramp_gain over that range: met in the sign-off run.
   * - R10
     - An open trim pin floats a decoder input, giving an undefined code and crowbar current.
     - Minor
     - A weak pull inside the IP on each trim pin towards the nominal code.
     - Row function_open_pins: met in the sign-off run.
   * - S1
     - The start-up rows take the final current as the last value of the ramp run, so a stalled
       or dead circuit reads as settled.
     - Major
     - The final current comes from an independent operating point at the same corner, supply
       and codes; a run that ends more than 1 % away prints a failing settle time.
     - Rows startup_fast and startup_slow: met in the sign-off run. Tests of settle.py with a
       stall, a dead output and a 0.6 uA plateau.
   * - S2
     - Switches sized for the dc budget put pF of vdd-driven gate capacitance on R2, and the
       nominal code hides the 1 MHz coupling that high codes show.
     - Major
     - R2's switch gates are driven from a quiet rail inside the decoder (300 kohm and 10 pF).
       ac_per_v and pm_deg are reported as the worst of codes 0, 41 and 63.
     - Rows psr_1mhz and phase_margin at codes 0, 41 and 63: met in the sign-off run.
   * - X1
     - Outside the review: at ss_cold with a 1.98 V supply the power-up relaxes between the
       start-up and the amplifier for the whole run (0 to 18 uA).
     - Breaks function at a crossing
     - Fixed with C1 (the amplifier's bias chain and the start-up hand-over).
     - Row function_cold_high_supply: met in the sign-off run.
   * - X2
     - Outside the review: slow transistors at 110 C start in 20.4 to 23.0 us.
     - Breaks startup_fast at 110 C
     - None kept; four attempts dropped (design notes).
     - Rows startup_fast_temperature_ends and startup_fast_warm_codes: missed, on the pending list.
   * - C1
     - The power-up relaxes between the start-up and a half-biased amplifier: 0 to 18 uA for the
       whole run at ss_cold and 1.98 V, 5 or 6 bursts of up to 10 uA at every corner.
     - Breaks function at a crossing
     - Every amplifier bias (tail, sink diode, cascode diode) comes from its own lvt copy of vg
       with 100 squares of degeneration, which conducts before the main pair. The start-up holds
       x at the load-diode level, fades its vg pull-down as the branch current comes up, and
       releases only once the replica on vp conducts and nbias is up.
     - Rows function_cold_high_supply, startup_peak, startup_slow_peak, startup_releases,
       startup_slow_releases, brownout_settle, brownout_final and brownout_releases: met in the
       sign-off run and at the four crossings (``make crossings`` of 4fddfed). ``make mismatch``
       of 4fddfed: peak and release rows met in all 180 runs; the 1 us ramp missed 20 us in one
       run at ss_cold (21.27 us), on the pending list.
   * - C2
     - The function figures are averages, so a limit cycle of 0 to 4 uA reads 2.0 uA.
     - Major
     - The function benches print the least and greatest current of each output over the last
       10 us. iout1_ua is the extreme farther from 2.00 uA.
     - Rows function_typical, function_corners, function_open_pins, spread_untrimmed: met in the
       sign-off run. Test: the function decks run on a rippled stand-in and fail it.
   * - C3
     - The nulling zero sits below the crossover, so the loop gain has a shelf at 0 dB and the
       crossover moves by a decade with the code.
     - Major
     - Miller capacitor 5 pF with a 600-square nulling resistor, and a 5 pF capacitor from the
       gate line to vdd. The loop gain crosses 0 dB once, near -20 dB/decade, at 222 to 375 kHz
       over codes and corners.
     - Rows phase_margin, gain_margin, loop_crossings: met in the sign-off run.
   * - C4
     - The start-up check passes a loop parked at the false point (a flat 0.6 uA reads settled).
     - Major
     - settle.py fails a final current outside 1.40 to 2.60 uA. The mismatch start-up run covers
       ff_hot as well as ss_cold.
     - Test: a 0.6 uA plateau fails. ``make mismatch`` of 4fddfed at ss_cold and ff_hot: no
       stall in 360 runs.
   * - C5
     - The trim search accepts transient operating points and unchecked reruns, and its
       magnitude window need not bracket 2.00 uA.
     - Major
     - No transient fallback (``optran 1 1 1 0 10u 0``, and a log with 'Transient op' fails),
       reruns checked for settling and counted, the window widened until it brackets the target.
       The search trims the mean of both outputs.
     - Row trim_powerup_unsettled: met in the sign-off run. Tests: a 'Transient op' log, an
       unsettled rerun, the exponent-2 chain in both directions.
   * - C6
     - Device sizes without a valid model at a corner (the 0.42 x 20 um pull-ups at ss and
       -20 C).
     - Major
     - Sizes chosen so that ngspice's parameter check passes at every corner and crossing, the
       trim switches at L 0.2 um among them.
     - ``make modelcheck``, a step of ``make test``: met at all seven corners. The decoder's
       sky130_fd_sc_hd transistors print 5 (ss) and 71 (ff) warnings, counted apart and not
       judged, because they are the kit's sizes.
   * - C7
     - The chain's mismatch record is of a superseded chain and counted in conductance.
     - Major
     - R1 unit of four times the area (1.41 x 13.73 um), a 78-unit fixed part and the nominal
       code 41, which give 1.36 % steps with about 3 sigma of margin under mismatch.
     - Row trim_step: met in the sign-off run. ``make mismatch`` of 4fddfed (trim search on 30
       samples, step in output current): 1.352 to 1.392 %, met. The upward reach read 29.97 % in
       one sample, on the pending list.
   * - C8
     - Crossings were run for one bench only.
     - Major
     - ``long/crossings.toml`` with the four crossing corners and ``make crossings`` over the
       function, startup, startup_slow, stb, psr, erramp, trimres and dtmos benches.
     - ``make crossings`` of 4fddfed: every row met at the four crossings (function_typical,
       a row of the typical corner, is not judged there).
   * - C9
     - The decoder bench cannot see two swapped magnitude bits.
     - Minor
     - Codes walk ones and zeros through the magnitude bits, for every bank code.
     - Row trim_dec_errors: met in the sign-off run. A swap of bits 2 and 4 reads 32 errors.
   * - C10
     - The amplifier bench loads its output with 16 pF to vdd and leaves x open.
     - Minor
     - The bench loads out with the core pair, the output mirror and the start-up, and x
       through the start-up's hold switch.
     - Row erramp_gain: met in the sign-off run.
   * - C11
     - The documents run ahead of the runs.
     - Minor
     - Every figure names its run and netlist. This table says met, missed or not judged.
     - Not judged by a check.
   * - A1
     - Holding x at vdd makes the 1.5 peak rule unreachable: x must fall 0.4 to 0.7 V through
       the Miller capacitor after release.
     - Breaks the peak rule
     - x is held at the load-diode level. The output device is two load units against four sink
       units, so it balances the sink there.
     - Rows startup_peak and startup_slow_peak: met in the sign-off run.
   * - A2
     - A switched pull-down of tens of uA overshoots during the comparator's delay.
     - Major
     - A 6:1 mirror of a 0.64 uA pull-up (tt), from which a copy of one main-device finger
       subtracts, so it fades as the branch current comes up. A floor of about 0.2 uA stays on
       until release.
     - Rows startup_fast and startup_peak: met in the sign-off run.
   * - A3
     - Putting the output sink behind pbias makes it slew on an eighth of the output current.
     - Major
     - The tail, the sink diode and the cascode diode each have their own copy of vg. The copy to
       sink loop is held under 0.3 by the degeneration of the copies.
     - Rows copy_loop_gain (second Tian break at the copies' gate line) and startup_fast: met in
       the sign-off run.
   * - A4
     - One threshold cannot release for good: the first cut re-engaged five times.
     - Major
     - Hysteresis on the sense node (0.31 uA of the pull-up switched off at release, tt), and a
       release that waits for nbias.
     - Rows startup_releases, startup_slow_releases and brownout_releases: met in the sign-off
       run.
   * - A5
     - No bench measured the new rules.
     - Major
     - peak_ratio and releases are printed by the start-up and brown-out benches and held by
       rows. ``make modelcheck`` loads every device size at every corner with the check on.
     - Those rows and that target: met.
   * - M1
     - The trimmed-current budget (quantisation, supply, extraction) leaves out the mismatch
       between the two output copies, which the trim cannot remove because the search trims their
       mean. At one sigma of 0.35 to 0.47 % a copy after trim, the model's trimmed worst case
       (half step, supply, three sigma of copy mismatch and noise) is 1.60 to 2.09 %, over the
       2 % limit at ss_cold.
     - Minor: the specification's row is judged without mismatch and is met
     - None yet. Larger output and pair devices, or a trim of each output, would cut the term.
     - Model bench figures copy_sigma_pct and trimmed_worst_pct in the sign-off run (no row).
       ``make mismatch`` at commit 4fddfed: both outputs within 1.979 to 2.023 uA after trim over
       30 samples at tt.
   * - V1
     - The output copies (W 16, L 8 um) differ from the mean of both by 0.43 % one sigma, which the
       trim cannot remove. With half a step and the supply the trimmed worst case at 27 C is
       1.97 % at ss_cold against 2 %.
     - Major
     - Copies at four times the area at the same W/L (W 32, L 16 um), behind the output filter so
       vg does not carry their gate capacitance.
     - Row trimmed_budget (at most 1.5 % at every corner): 1.33, 1.40 and 1.23 % at tt, ss_cold
       and ff_hot, model bench at 2bc76a9, copy sigma 0.236 to 0.256 %; with the copy sigma at its
       upper 95 % bound 1.58 and 1.66 % at tt and ss_cold. ``make mismatch`` of 2119e9b: both
       trimmed outputs within 1.984 to 2.016 uA on 30 samples at tt, met.
   * - V2
     - The magnitude reach has no margin. The up reach is 30.155 % at ss_cold, and over 30 samples
       at tt it reads 30.27 % with a sigma of 0.161 %, so a few dies in a hundred at tt and more at
       ss_cold fall under 30 %.
     - Major
     - The trim notes (Magnitude chain, Ratio budget) work the budget of six linear binary
       segments. The spread of the circuit's exponent between dies and corners and the chain's own
       step mismatch take about 0.024 of the 0.023 spare in the logarithm of the ratio, so three
       sigma on every die is out of reach. The fixed part is placed in the window that the worst
       samples leave (77.25 units, a = 77.71), and the two lsb segments are built at four times the
       area, which halves the spread of the top steps.
     - Rows trim_range_up_mismatch, trim_range_down_mismatch and trim_step_mismatch at tt (30
       samples) and at ss_cold and ff_hot (16 samples each) in ``make mismatch`` of 4976bc9: reach
       30.30 % and step 1.397 % at worst. Met, with the margins that the budget leaves.
   * - V3
     - After a 1 us ramp the output stays at zero for 5 to 7.5 us before the start-up acts, and
       one mismatch sample at ss_cold takes 21.27 us against 20 us.
     - Major
     - A pull-down about eight times as strong (pull-up at L 8 um, copies at L 1 um), a fade held
       by short brake units once it has tripped, a floor fed from the amplifier's load diode so it
       does not grow with the supply and limited from the supply, the filter bypass at W 4 um and
       the main cascodes held on
       while the start-up acts. The design notes keep the attempts that failed.
     - Rows startup_delay (at most 2 us) and startup_fast_margin (at most 15 us) at every corner
       and startup_fast_mismatch on 30 samples at ss_cold and ff_hot. ``.ci/run`` of 70b3b1d: delay
       0.96 to 1.88 us and power-up 11.8 to 14.3 us, met. ``make mismatch`` of 70b3b1d: power-up
       11.3 to 18.8 us over 180 runs, one release and a peak of at most 1.05 in each, met; the delay
       under mismatch 1.14 to 3.40 us, over 2 us in 15 of 30 samples at ss_cold, missed (pending
       list, row startup_delay_mismatch).
   * - V4
     - The amplifier's tail copy sits at the edge of saturation (11 mV at ss_cold and 1.62 V);
       with the input at 0.6 V and 1.62 V it is in triode (-169 mV at ss_cold).
     - Major
     - Tail and cascode bias from their own vg copies through an NMOS diode and an lvt PMOS
       mirror in weak inversion, wider cascodes.
     - Row erramp_headroom (at least 50 mV): 121 mV at worst (ss_cold, 1.62 V) in the amplifier
       testbench at commit 7b12b3a, 121 to 178 mV at the crossings. Met.
   * - V5
     - A 0.18 V supply step in 1 ns moves the output by +14 and -13 % at tt for about 50 ns and
       leaves a -1.3 % tail for 3 us. A 100 mV, 20 MHz aggressor shifts the average by -0.18 to
       -0.37 %. The tail comes from R2's gates on a 3 us quiet rail.
     - Major
     - Output filter near 100 kHz, 1 pF on each output against the cascode's junction and overlap
       coupling, R2's gate rail at 30 us with a switch that charges it while the start-up acts, and
       the start-up replica's gate fed through 0.93 Mohm so the active node's edges do not reach
       vp.
     - Rows supplystep_peak (at most 5 %), supplystep_settle (at most 2 us), aggressor_shift (at
       most 0.1 %) and aggressor_ripple (at most 1 %): met in the sign-off run of 293ae14.
   * - V6
     - The output noise from 1 kHz to 1 MHz is 0.127 % rms at tt and 0.133 % at ff_hot against the
       0.1 % stretch row, flat to the loop's 300 kHz crossover and mostly the amplifier's.
     - Minor (stretch)
     - The output filter cuts the amplifier's and core's noise above its corner. Its resistor's own
       noise is in the .noise estimate.
     - Row noise_stretch: met in the sign-off run of 293ae14.
   * - V7
     - The model's budget adds sigma(P2/P1) and sigma(out1/P1), drawn from the same instances
       (correlation +0.62), as independent, works the trimmed terms at the corner's temperature
       instead of 27 C, takes the supply term from two whole-circuit runs, and characterises R2 at
       a typed 55 mV drop (57 to 89 mV in the solution).
     - Minor
     - Terms summed per instance within each group of instances, the copy term read as output 1
       against output 2, trimmed terms at 27 C, supply from the model on block runs at 1.62, 1.8
       and 1.98 V, R2 read at its solved drop, every 30-sample sigma with its 95 % chi-square
       bounds.
     - Model tests with correlated instances. Model bench at 2bc76a9: mirror group 1.06 % summed
       per instance against 1.48 % as independent at tt; trimmed_worst_pct 1.33, 1.40 and 1.23 %
       at tt, ss_cold and ff_hot.
   * - V8
     - The flow bench took each corner's Liberty file from the flow's configuration, so with the
       slow and fast files swapped it passed and printed the fast slack as slow. The derate was not
       checked.
     - Major
     - Each timing session reports the library that the timer read, which must be the corner's own
       (ss_100C_1v60 slow, ff_n40C_1v95 fast), and times every endpoint's worst path again without
       the derate. Late delays must be 1.05 times and early delays 0.95 times those.
     - Unit tests with a slow report timed on the fast Liberty file and with one without the
       derate, both failing for that reason. Flow bench at 680bf81: slack_slow 0.6178 ns,
       slack_fast 0.2328 ns, no violations. Met.
   * - V9
     - The routed decoder had other cells than the simulated one, no quiet rail and a 0.02 pF
       load, while the simulated netlist drove R2's gates from vddq inside the decoder.
     - Major
     - R2's six gate buffers are in the quiet rail leaf (magb in, magq out), so the decoder has one
       supply and vddq is no supply of the decoder in the proof. Each output is loaded in the SDC
       with the gates it drives (keys 8.5 fF, magb 399 to 14.8 fF, from flow/gate_cap.sp). make
       equiv proves the routed netlist equal to the RTL as well, and fails when it is missing.
     - make equiv at 41d984a: both netlists proven. function at tt (2.0119 uA), supplystep at
       ff_hot (peak 0.953 %, settle 0 us) and brownout at ss_cold (10.43 us, one release) at
       409e4b3. Met.
   * - V10
     - The reset testbench passed its own open codes into the pull model, so a wrong default in the
       model still read 41.
     - Minor
     - The pull model is instanced with its own defaults, and the open code and the pd level are
       read from the outputs with no code held by the testbench.
     - Planted fault wrong_open_mag_pull: logic_open_mag missed at 43 on a patched copy. Logic bench
       at 976d170: codes 1 and 41 and pd 0. Met.
   * - V11
     - loop.py's printed margins, the swapped-corner flow test, settle.py's lower window bound,
       read_table and the plot test could not fail for their stated reason.
     - Minor
     - Known-answer tests: a three-pole loop with a closed-form crossover, phase margin and
       6.02 dB gain margin read from loop.py's printed output, the swapped-corner test with every
       other report present and matched on its message, a 1.0 uA plateau that must stall,
       one-row and 1e999 tables rejected by both readers, and plot tests that compare each drawn
       line with its file.
     - make unit at 41d984a: 468 passed. Doubling, negating or halving each printed margin,
       halving the window bound and each plot mutation fail a test.
   * - W1
     - A 40 kHz output filter settles in 17 to 18 us after a release at 51 % of the final current,
       which comes 3 to 6 us after the ramp starts: 20 to 24 us against 20 us.
     - Major
     - Corner near 100 kHz (98 kHz at ss_cold with high passives, 1.62 us), bypassed while the
       start-up acts. The budget, release time plus 4.2 time constants, is in the design notes
       (19.2 us at ss_cold).
     - Row startup_fast: met in the sign-off run of 293ae14. ``make mismatch`` of 2119e9b at
       ss_cold and ff_hot: 11.6 to 18.8 us, met; the draw of 0b5993d had one run of 180 at
       20.003 us, missed (pending list).
       Row powerdown_wake: 13.8 to 16.7 us at ss_cold (powerdown bench of e585269), met.
   * - W2
     - A power-down hold device on the filter node leaking 1 nA at ff_hot moves the copies' gate by
       0.70 mV through the filter resistor, 0.8 % of the output at 110 C alone.
     - Major
     - No device on the filter node but the resistor, its bypass and the copies' gates. The
       bypass's leak moves the node by 3.8 nV at ff_hot (operating point of the psr deck of the
       sign-off run of 293ae14). The bypass switches
       are W 4 um since commit 2c21050 (eight times that width); the leak was not read again.
       In power-down the bypass PMOS alone closes (acting is held low) and the filter node follows
       the gate line to vdd. No hold device was added (commit d98116f).
     - Row tc_trimmed at ff_hot: met in the sign-off run of 293ae14.
   * - W3
     - Four-times copies drawn in 8 um fingers take another pfet_01v8 bin than P1/P2's 4 um
       fingers, a ratio error of up to 10 % at 27 C and about 180 ppm/C over temperature.
     - Major
     - Every mirror device on vg or vf in 4 um fingers with a length in the 8 to 20.2 um bin. A
       stack of P1's finger was tried and dropped (design notes): it drifts by 2.3 % over
       temperature even with its own well.
     - ``tests/test_mirror_bins.py`` on the netlists, in ``make test``; row tc_trimmed at every
       corner: met in the sign-off run of 293ae14.
   * - W4
     - An amplifier offset of 1.7 to 2.0 mV one sigma leaves three-sigma dies past half a bank step
       once the steps are halved.
     - Minor
     - Offset at most 1.0 mV one sigma. With the offset still at 1.90 mV, bank steps of two thirds
       of a unit (K = 8 to 10) and a bank choice aimed at the chord of the least box coefficient
       (-17 ppm/C), so that the four codes cover a slope shift of -89 to +71 ppm/C between dies
       (trim notes, Bank steps). Half-unit steps covered about 1.3 sigma each way.
     - Row erramp_offset_mismatch: 1.90 mV over 30 samples at commit 7b12b3a. Missed; three
       attempts are recorded in the amplifier notes and the row stands on the pending list.
       Row tc_trimmed_stretch at every corner: 41.2, 47.9 and 46.1 ppm/C at tt, ss_cold and
       ff_hot (trim bench of 504362f), met. ``make mismatch`` (Long runs) judges it on every trimmed
       sample.
