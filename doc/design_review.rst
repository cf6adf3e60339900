Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan, and again later for three more cases. The table keeps each fault with its failing case, its
severity, the fix, and the test or run that now covers it. Every test or run named here exists in
the project and runs in CI, except the make targets named as such.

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
     - The crossed corners have a configuration of their own, run in CI, misses listed.
     - signoff/crossed.toml (pa and every block bench at seven crossings)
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

Review of the first landing
---------------------------

The first transistor-level landing was reviewed by reading its netlists and rerunning the pa
bench with 0 V probes on each way's collectors. Rows 12 to 22 come from that review and rows 23 to
27 from a second reading of the revised plan. "Open" means that the row is in signoff/pending
with its attempts in the attempts record.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - VTAIL, shared by every cell, rose 40 mV within 70 ps of the step to full code, so the way
       currents overshot by up to 37 %.
     - high
     - A small inverter on each code line drives a MIM of 2.6 fF a tail unit into VTAIL,
       cancelling the drains' kick, and the drivers slew every way's gates at one rate.
     - code_step bench (code_step_overshoot at every corner, on the schematic and, in
       signoff/array_main.toml, on the extracted array)
   * - 13
     - On the step to zero, the ways that switched off drew one LO period of about twice their
       full current through the switch gate's coupling into the emitter node.
     - high
     - Slower gate edges cut the peak from 232 % to 127 % (tt). The switch's channel charge still
       leaves through the emitters, and the fix left is inside dpa_cell. Open.
     - code_step bench (code_step_turnoff)
   * - 14
     - With the 50 ps enable skew, way 1 ran alone for about one LO period and reached 1.70 V of
       Vce (tt), 1.99 V (ff_cold).
     - high
     - Slope-limited drivers, as row 24. A slow gate does not slope the current, which turns over
       within about 0.1 V of gate swing, so way 1 still runs alone. Open.
     - pa and testmode benches with the skew applied (vce_peak, vce_peak_testmode)
   * - 15
     - At ss_hot way 2's base swing fell to 144 mV and its fundamental current to 61 % of 2/pi of
       its tail, and way 3 stood 40 degrees off antiphase.
     - high
     - LO followers scaled with each way's tail, LO drive of 0 dBm differential, primary tuning
       moved to centre each way's phase over the corners.
     - pa bench prints each way's fundamental share, tuning, base swing at every corner;
       pout_sat
   * - 16
     - Base-collector forward bias at the collector trough reached 0.61 V (tt) and 0.70 V
       (ff_cold), and ff_cold's steady Vce was 1.50 V.
     - high
     - The swing is set for the slow corners. The ff_cold spread remains, from load modulation
       by the peaking ways. Open under vce_peak.
     - pa bench prints each way's trough forward bias, steady Vce and tail source's smallest Vds
   * - 17
     - rfout_term off: the thin-oxide switch's drain swung -0.47 V to +2.08 V at tt full power.
     - high
     - See rfout_term's notes in the design failures.
     - rfout_term bench, DC blocks started at their self-biased level (term_vds, term_vgd)
   * - 18
     - rfout_term on: the switch left triode, and at ss_hot the termination looked like 79 to
       89 ohm.
     - high
     - The on state is sized for ss_hot with TEST at 1.14 V.
     - rfout_term bench (term_on_ohm); detector_delta and vce_peak_testmode
   * - 19
     - The detector settled in 2.0 to 2.8 ns, and testmode read it after 1.3 ns steps.
     - high
     - Detector poles moved to settle within 1 ns; testmode reads settled rows.
     - detector bench (detector_settling); testmode bench
   * - 20
     - Dropping TEST with CODE at full drove full code into an open RFOUT with the termination
       off.
     - medium
     - The termination and the code mux follow one sequencer signal, and the enables are held at
       zero with the termination on until the exit completes.
     - seq_cosim bench (seq_cosim_entry, seq_cosim_exit); test_exit bench (test_exit_vce)
   * - 21
     - The project ran its benches through its own runner, which wrote its own corner headers.
     - medium
     - The runner is gone; every make target calls ``signoff sim``, and the device tables are the
       command bench ``tables``.
     - make typ, corners, mismatch, blocks, crossed, testmode, tables
   * - 22
     - The VBASE and VTAIL shunt loops are feedback amplifiers with no stability or start-up row.
     - medium
     - Rows beside the bias mirror. The VBASE loop rings 22 % to 44 % after a kick. Open.
     - bias_loops bench (bias_loop_stability_vtail, bias_loop_stability_vbase, bias_startup)
   * - 23
     - At VCC = 0.95 V only the trough edge binds, and the usable swing at the slow corners is
       about 0.35 V single-ended.
     - high
     - The LO drive and followers were raised so that every way switches hard at ss_hot, which
       brought ss_hot from 9.2 dBm to 11.3 dBm within the 180 mW supply row (161.8 mW at tt).
     - pa bench at every corner (pout_sat, power_full); the output-power attempts record
   * - 24
     - No order of ways is safe for a full-scale step in a series combiner.
     - high
     - Slope-limited drivers after every source of change (attempt 9 of the Vce record). Open.
     - pa with the skew budget (vce_peak)
   * - 25
     - The exit rule, a termination driven from the TEST pin and the asynchronous TRSTN
       conflicted.
     - high
     - One sequencer signal drives the termination and the mux; exit holds the enables at zero
       with the termination on; TRSTN clears to way 1 with the enables at zero.
     - seq_cosim bench (entry and exit rows); test_exit bench (TEST falling at full code and TRSTN
       during a full row, RFOUT open)
   * - 26
     - "Within 10 % of 50 ohm at every corner" cannot be met, and the DC block pumps the off
       switch's drain over microseconds.
     - high
     - The termination serves detector_delta and vce_peak_testmode and keeps every device within
       its rating; its bench starts the DC blocks at their self-biased level.
     - rfout_term bench (term_vds, term_vgd, term_on_ohm); pa's output power with it off
   * - 27
     - CI time grew past the plan's 30 minutes.
     - medium
     - The README keeps a table of runs and CPU time per bench from the CI run; testmode reads
       the four full levels from one full row, and the exit and reset cases have their own bench.
     - README, table of bench run times

Review of the drawn array, the model and the sequencer's flow
-------------------------------------------------------------

Findings 28 to 41 came from a review of the drawn array, the model and the sequencer's flow, and
42 to 45 from a review of the plan revised after them. 46 and 47 came from later runs of test mode
with RFOUT open. The figures of the findings are in the
plan's review; the fixes below are those built here.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - With TEST high and the termination not yet on, the code mux still passed CODE, for two
       TCLK edges and for as long as TCLK was stopped.
     - high
     - One code flag, set asynchronously by TEST high or TRSTN low and cleared only at the TCLK
       edge that ends the exit; while it is set the enables come only from the registered test
       rows.
     - seq_bench (test_rise_full, stop_after_rise, power_up cases; seq_failures)
   * - 29
     - Two slips (EXIT back into ROWS, TEST falling in ENTRY straight to MISSION) passed the
       testbench, and three transitions were never exercised.
     - medium
     - A testbench case for every transition, all judged by one rule (no enable high with the
       termination off unless the flag is clear); both slips are planted faults.
     - seq_bench; faults seq_exit_to_rows, seq_entry_to_mission, seq_hold_short
   * - 30
     - The flow's skew pooled unlike events (629 ps and 680 ps from the select trees), and
       mission-mode CODE to ENABLE was 76 ps against the benches' 50 ps.
     - high
     - Registered enable stages of the kit's double-strength cells, CODE and ENABLE pins spread
       evenly on one edge, and a skew report per event on like edges.
     - seq_flow (seq_code_skew, seq_row_skew, seq_reset_skew, seq_enable_skew)
   * - 31
     - The benches applied the skew in one order only.
     - high
     - The skew model applies each event's routed skew with ways 1 and 2 ahead, then flips to
       ways 3 and 4 ahead within the same run.
     - pa (states 6 and 7), testmode (from step 6), test_exit (second entry and reset)
   * - 32
     - Way 1's collector buses were fed at one end, and the benches saw none of their inductance.
     - high
     - The buses are fed at their centre; their inductance is estimated from the strips'
       geometry and carried at way 1's feed as a lumped coupled pair, because an extraction may
       hold no inductor (pending, tool).
     - pa, sweep and code_step on the extraction; tests of tools/bus_ladder.py
   * - 33
     - tail_current_lo judged 70 mV to 130 mV a side, while pa drives the bases at 113 mV to
       173 mV.
     - high
     - The VTAIL replica sits on its way's base bus and sees the LO; the row's window is 100 mV
       to 190 mV a side.
     - cell_tail (tail_current_lo)
   * - 34
     - The VBASE loop's lead zero sat near 160 MHz while the loop crossed at 1.25 GHz.
     - high
     - The sense lead and VBASE's capacitance were recompensated; each loop's phase margin is
       printed from an .ac run with the loop opened.
     - bias_loops and bias_loop_ac (bias_loop_stability_vbase, phase margins)
   * - 35
     - The termination's top drain swings 3.0 V above the substrate at ff_cold.
     - medium
     - Each stack device sits in an isolated p-well of its own, tied to its drain and source by
       MIMs and biased half a VDD below the stack off and at VSS on, with each deep n-well at VDD
       through 20 kohm; the bench drives 14.97 dBm, 0.56 dB above the highest corner's output.
     - rfout_term (term_vds, term_vgd, term_vgs, term_vgb, term_vdb, term_forward, term_iso_well,
       term_iso_sub, term_off_loss)
   * - 36
     - VTAIL was shared by all four ways, so a step of one way moved the others' currents.
     - medium
     - One VTAIL loop per way, with its replica on that way's base bus.
     - way_isolation bench (way 1's current error while ways 2 to 4 step)
   * - 37
     - The tail switch's channel charge left through the emitters at turn-off (142 %).
     - medium
     - A dummy switch, 0.9 of the tail switch, on each emitter node, driven by a complement whose
       rising edge trails the switch gate by one stage and whose falling edge is slow.
     - code_step (code_step_turnoff, code_step_overshoot); lo_feedthrough
   * - 38
     - The model compared power only, with no transistor point below m = 0.165.
     - medium
     - A table node at m = 0.08 (way 1's code 5), the phase fitted span by span between the
       ways' starts, and the held-out phase error printed as a row of its own (at most 2 deg).
     - model bench (model_agreement, model_phase_agreement)
   * - 39
     - The model's own measurements had no tests.
     - medium
     - Tests with answers worked by hand for the held-out errors in both orders, the phase wrap,
       the PCHIP slopes, the noise integral, the nearest-row look-up, bad tables, and an error on
       the preamble alone, which does not commute with the equaliser.
     - make check (tests/test_model.py, tests/test_evm.py)
   * - 40
     - The way-2 LO fault's catch crashed, and the dead-way fault ran the whole test sequence.
     - medium
     - The dead-way fault now aims at the vcc_step bench (each way raised to code 8 in normal
       mode, 5.7 ns). The way-2 LO fault and the neutralisation fault aim at the lo_zero bench
       (zero code, 1.5 ns), and their figures are in results/faults.txt.
     - vcc_step (way_vcc_step); lo_zero (lo_quadrature for the LO fault, lo_neutralisation for
       the neutralisation fault); sign-off's fault stage
   * - 41
     - CI took 444 CPU-minutes.
     - medium
     - The faults run short benches, the whole-amplifier benches and array_main's code-step runs
       integrate trapezoidally at reltol 1e-3 (half the time of gear at 1e-4, within 0.02 dB and
       4 mV of it), the model walk is 11 ns instead of 16, and crossed runs pa at the one crossing
       that binds and its block rows at their two worst crossings. The total stays above 200
       CPU-minutes; the README's table says where it goes.
     - the README's run-time table
   * - 42
     - A fixed stagger of the cells cannot hold Vce; the combiner's own build-up is the largest
       mechanism on a step into full code.
     - high
     - Per-way, per-edge lags in the code drivers (rppd and MIM): way 2 on about 40 ps and way 1
       on about 145 ps after ways 3 and 4, way 1 off about 45 ps after them, each above the
       routed skew at every corner.
     - driver_lag (driver_offset rows); pa and make steps (vce_peak)
   * - 43
     - The test-mode rule failed where TCLK did not run (power-up with TEST high, TCLK stopped,
       TRSTN in a full row, a TEST glitch).
     - high
     - The flag of finding 28; TRSTN clears the rows at the next TCLK edge, and a delay chain
       behind TRSTN clears them only when TCLK is stopped. The datasheet gives the conditions of
       use.
     - seq_bench (power_up, glitch_stopped, reset_row, reset_stopped cases); test_exit
   * - 44
     - A swing trade in every way breaks detector_delta, because the detectors read
       square-law.
     - high
     - Only ways 3 and 4 may trade load for current; way 2 keeps its swing. Not built: with the
       common mode of way 1's collector buses taken out, vce_peak is met without it (1.56 V at
       ff_cold), and way 2's detector couplers were enlarged where its reading fell.
     - detector_delta, pout_sat at ss_hot, power_full
   * - 45
     - 200 CPU-minutes cannot be reached by aiming faults alone.
     - medium
     - Not reached; see finding 41 and the README's run-time table.
     - the README's run-time table
   * - 46
     - With RFOUT open at a 30 fF pad, test mode read 1.630 V at ff_hot_high and 1.604 V at
       ff_cold.
     - medium
     - The termination switches a MIM onto the combiner's first shunt arm with its stack.
     - testmode and test_exit with 30 fF at RFOUT; ff_hot_high in crossed
   * - 47
     - With TCLK stopped, TRSTN cleared the enables through an unbalanced tree (875 ps); ways 3
       and 4 stopping 0.15 ns early read 1.694 V at ff_cold.
     - medium
     - The enables' registers take the clear from a buffer tree of their own (15.2 ps).
     - seq_flow (seq_clear_skew); trstn_clear at ff_cold and ff_hot_high
   * - 48
     - A step from zero to full code after a busy code history, ways 1 and 2 ahead, was reported
       at 1.633 V at ff_cold.
     - low
     - None needed: on this design the step reads 1.566 V in both LO phases.
     - history and history_late at ff_cold
