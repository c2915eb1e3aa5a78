Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working by hand
calculation from the requirements and the plan. A second pass over the revised plan added cases
S1 and S2. The table keeps each fault with its failing case, its fix and the run that covers it.
Where a run has not been made yet, or misses its limit, the last column says so.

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
     - ``psr`` bench: ac_per_v at codes 0, 40 and 63, and the 1 ns aggressor run
       (aggressor_pk_pct).
   * - R2
     - A bias load gated by vg with its drain on vg turns the second stage into a diode once vga
       and vg are joined, leaving 43 to 50 dB of amplifier gain.
     - Major
     - Bias from a PMOS copy on vg into an NMOS diode. Only the output stage has its drain on
       the amplifier output.
     - ``erramp`` block bench, row erramp_gain (66 dB over 0.27 to 0.6 V at every corner), and
       ``stb``.
   * - R3
     - A start-up window of 20 to 50 % of nominal overlaps the false operating point, so a die
       with a wrong-sign offset parks at 23 to 38 % of nominal.
     - Breaks startup_slow
     - The start-up senses vp through an lvt replica (gate on vp, body on vss) against a
       0.27 uA threshold, pulls vg low, holds the second-stage gate x at vdd and injects current
       into vp. A DTMOS replica was tried first and bent the temperature curve at 110 C through
       its body junctions.
     - ``function`` on 30 mismatch samples, each from a power-up transient
       (spread_untrimmed); ``startup`` and ``startup_slow``, each run three times with the input
       pair skewed by 0, +3 and -3 mV (delvto on one input device); ``make mismatch`` runs both
       ramps on 30 mismatch samples at ss_cold.
   * - R4
     - A 4 um x 4 um DTMOS unit at 1 uA is in moderate inversion, with dV near 80 mV and a slope
       the bank cannot reach.
     - Major
     - Unit W/L of 30 (W 30 um, L 1 um, six fingers). W/L 20 still read 0.10 to 0.14.
     - ``dtmos`` block bench, row dtmos_inversion: the current over the channel's specific
       current, at most 0.1 at 1.5 uA at every corner.
   * - R5
     - Scaling all three resistors moves the DTMOS current density and so the slope after the
       bank code was chosen.
     - Major
     - The trim search sweeps each bank code at the magnitude code its own 27 C point predicts,
       then picks the final magnitude code.
     - ``trim`` bench (tc_trimmed) and the unit test of the code choice on a known curve.
   * - R6
     - A 3 x 3 array holds only eight bank units, so K starts at 5 and the steps reach
       141 ppm/K.
     - Major
     - K = 7 + keyed count, ten bank units and DT0 in a 3 x 5 array with four dummies.
     - ``trim`` bench prints the chord slope of every bank code at every corner.
   * - R7
     - A window sized on resistance gives current steps over 1.4 % at the top codes.
     - Breaks trim_step
     - R(code) = (138 - code) Ru, so R(63) is 75 units and one unit is 1.33 % of it. Each switch
       is sized with its segment.
     - ``trim`` bench (trim_step, trim_range_up, trim_range_down), the ``trimres`` bench at all
       64 codes, and ``make mismatch`` on 30 samples. The measured exponent e is near 0.062, so
       the fixed part is 76 units, not 75.
   * - R8
     - The trim switches' on-resistance follows vdd and was missing from the dc supply budget.
     - Major
     - Switch width sized with the segment so that Ron/R is at most 0.5 %, the widest switch on
       the LSB.
     - ``psr`` bench, dc_per_v at codes 0 and 63.
   * - R9
     - The amplifier input range missed the hot branch voltage near 0.31 V.
     - Minor
     - Input range 0.27 to 0.6 V, low-threshold input pair.
     - ``erramp`` block bench over that range.
   * - R10
     - An open trim pin floats a decoder input, giving an undefined code and crowbar current.
     - Minor
     - A weak pull inside the IP on each trim pin towards the nominal code.
     - ``function_open`` bench, row function_open_pins.
   * - S1
     - The start-up rows take the final current as the last value of the ramp run, so a stalled
       or dead circuit reads as settled.
     - Major
     - The final current comes from an independent operating point at the same corner, supply
       and codes; a run that ends more than 1 % away prints a failing settle time.
     - ``startup`` and ``startup_slow`` (settle.py).
   * - S2
     - Switches sized for the dc budget put pF of vdd-driven gate capacitance on R2, and the
       nominal code hides the 1 MHz coupling that high codes show.
     - Major
     - R2's switch gates are driven from a quiet rail inside the decoder (300 kohm and 10 pF).
       ac_per_v and pm_deg are reported as the worst of codes 0, 40 and 63.
     - ``psr`` and ``stb`` at codes 0, 40 and 63.
   * - X1
     - Outside the review: at ss_cold with a 1.98 V supply the power-up relaxes between the
       start-up and the amplifier for the whole run (0 to 18 uA).
     - Breaks function at a crossing
     - Open. The amplifier's first stage must be biased before its output sink, and the vg
       pull-down must stop near the working point.
     - Row function_cold_high_supply, on the pending list.
