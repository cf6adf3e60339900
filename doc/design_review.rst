Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan, and again later for three more cases. The table keeps each fault with its failing case, its
severity, the fix, and the test or run that now covers it. Every test or run named here exists in
the project and was run on the schematic; the corner it was run at is in the datasheet's records.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Test mode ran one way alone. A lone peaking way sees 12 to 35 ohm, so its detector reads
       0 to 30 mV. Way 1 alone sees about 210 ohm and reaches about 1.75 V of Vce at ff_cold.
     - high
     - The sequencer steps each way through rows of the Doherty code table (start row, code 8
       step, code 56, full), so every test state is a normal operating point.
     - testmode bench (detector_delta, vce_peak_testmode); seq_cosim bench checks all 16 steps
   * - 2
     - A triode tail switch with a DC replica lets the LO amplitude set the cell current (1.6 to
       2.3 times the replica's), pushing supply power to about 240 mW.
     - high
     - The tail is a current source whose gate is held at a mirror level VTAIL. The plan's
       version switched that gate between VSS and VTAIL, which collapsed VTAIL at code steps
       (see the design failures), so the gate now stays at VTAIL and a switch driven between
       VSS and VDD sits above the source.
     - cell_tail bench (row tail_current_lo, at most 5 % for 70 mV to 130 mV of LO); power_full
   * - 3
     - The arrays draw 45 uA to 200 uA of base current, more than a replica fed by the 100 uA
       IREF can give, so the base bias sags with code.
     - high
     - VBASE comes from a replica at 2 mA or more with a fast shunt loop, reaching the bases
       through the base-tank centre taps.
     - pa bench prints vbase_shift_mv (rows vbase_shift_low and vbase_shift_high, within 5 mV);
       bias_step bench
   * - 4
     - Untuned LO followers need 7 mA to 10 mA a side to drive way 1's base bus, which breaks the
       180 mW row, and a current-source pull-down has no headroom at ss_cold.
     - high
     - Each base bus is resonated by a lumped differential inductor with its centre tap at VBASE,
       and the follower pull-down is an rppd resistor.
     - power_full; pa bench prints base_swing_full_mv at every corner
   * - 5
     - Output power was overstated, and with the swing capped by headroom the margin at the slow
       corners was 0.4 dB to 0.8 dB.
     - high
     - Way currents and turns ratios were chosen against the lossy network for a 0.8 V swing.
     - pout_sat at every corner
   * - 6
     - With way 2 starting at m = 0.25, way 1's primary loss keeps it short of full swing and the
       11.5 dB point falls in a valley at 9.9 % efficiency.
     - high
     - Way 2 starts at m = 0.33, and array capacitance is kept low.
     - eff_backoff at every corner; sweep bench records the efficiency curve at tt
   * - 7
     - An idle bench that steps VCC with a static LO excites only the common mode, so a
       differential oscillation would never start.
     - medium
     - The idle bench runs an LO burst that stops with the LO pins 20 mV apart.
     - idle bench (array_stability)
   * - 8
     - The combiner table gave only Lp and n; reading Ls as Lp/n^2 makes three transformers look
       unbuildable.
     - medium
     - The combiner states Lp, Ls, k and n = sqrt(Lp/Ls)/k.
     - combiner bench with current-source ways
   * - 9
     - cap_cmim moves with the cap corner while C_bc moves with the HBT corner, so where the two
       cross, LO feedthrough rises to -30.5 dBc to -33 dBc.
     - medium
     - The crossed corners are run and recorded by ``make corners``, misses included.
     - ``make corners`` (results/corners.csv)
   * - 10
     - With self-heating, each code change needs about 16 ns to settle, so CI would take 90 to
       180 minutes.
     - high
     - Whole-amplifier benches set selft = 0 and a single-cell bench shows the self-heating
       effect; states last about 1.2 ns (pa) and 0.3 ns to 1.3 ns (testmode).
     - cell_tail bench prints heat_shift_pct; the README gives each bench's CPU time from CI
   * - 11
     - A code step can briefly leave way 1 at a higher code than the peaking ways, saturating it.
     - medium
     - Code-driver delays are matched, and Vce is taken over the whole run, code steps included.
     - seq_cosim bench (driver_skew_ps); vce_peak and vce_peak_testmode

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With RFOUT open, as on a tester without an RF probe, way 1's secondary carries no current,
       its primary sees only its winding loss, and test mode overstresses good parts.
     - high
     - An on-chip RFOUT termination that TEST enables, with its off-state loading included in the
       combiner.
     - testmode bench runs with RFOUT open (vce_peak_testmode)
   * - 2
     - A dead way still passes its detector test, because its neighbours set its primary voltage.
     - high
     - The sequence holds, for each way, a step that raises only that way's code to 8 around its
       start row, so the tester can read that way's VCC current step.
     - testmode bench prints vcc_step_way1_ma to vcc_step_way4_ma
   * - 3
     - Skew between cell enables through the routed sequencer lets way 1 run alone after a code
       step.
     - high
     - The benches apply a 50 ps bit-to-bit skew budget with way 1 on first and off last; 0.3 ns
       gave 2.13 V of Vce. The routed sequencer must meet the budget.
     - pa and testmode benches (code_skew); the flow's skew report is not built yet
