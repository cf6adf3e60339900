Attempts on unmet rows
======================

Each attempt names what changed and the figures of the pa bench that followed, from schematic
simulation (`signoff sim signoff/godohertyarray.toml pa --corner C --samples 0`). "Ideal bias" runs replaced the bias mirror by ideal VTAIL and VBASE
sources in a scratch copy of the top level while the mirror was reworked; every other run uses
the project's circuits as committed at the time.

Peak Vce (vce_peak, at most 1.6 V)
----------------------------------

In steady full-code operation the cells reach 1.31 V to 1.33 V. Every peak above about 1.45 V
falls within 0.4 ns of a code step: on the step from m = 5/16 to full code, way 1 switches first
and reaches 1.49 V differential before the peaking ways build up, and on the step from full code
to zero the way that switches off last overshoots while the combiner's stored energy rings down.

.. list-table::
   :header-rows: 1
   :widths: 8 44 12 12 24

   * - Attempt
     - Change
     - vce_peak_v
     - pout (dBm)
     - Note
   * - 1
     - Base-tank and primary half-windings coupled at 0.75 instead of 0.3 (ideal bias)
     - 1.65
     - 10.72
     - removes the common-mode oscillation
   * - 2
     - Primary half-windings coupled at 0.9, which cuts the 2 f0 common mode on the collectors
       from 0.16 V to 0.04 V (ideal bias)
     - 1.64
     - 12.29
     - steady Vce 1.31 V
   * - 3
     - Attempt 2 with the reworked bias mirror, skew budget 50 ps
     - 1.71
     - 12.38
     - the bench's present state
   * - 4
     - Attempt 3 with a 20 ps skew budget
     - 1.65
     - 12.38
     -
   * - 5
     - Attempt 2 with no skew at all (ideal bias)
     - 1.57
     - 12.30
     - no routed logic can promise this
   * - 6
     - Attempt 2 with way 1 on last and off first (ideal bias)
     - 1.79
     - 12.29
     - the rising step is clean (1.32 V), the falling step worse
   * - 7
     - Code drivers four and eight times weaker, for edges near 200 ps and 400 ps
     - none
     - 12.44
     - the step to zero stopped with a time step too small in an npn of way 1
   * - 8
     - A smaller test-mode termination (28 um switch, 20 ohm) to cut its off-state loading
       (ideal bias)
     - 1.65
     - 12.43
     - fails its own purpose: way 1 swings 1.44 V with RFOUT open

Attempts 1 to 8 came before the code-step repairs. The next ones put slope-limited drivers and
charge cancellation after every source of change (the code drivers), as the code-step rule asks.

.. list-table::
   :header-rows: 1
   :widths: 8 56 12 12 12

   * - Attempt
     - Change
     - tt (V)
     - ff_cold (V)
     - Note
   * - 9
     - Code drivers with L = 0.5 um output stages scaled with their load (gate edges near 0.5 ns
       at every way), and an inverter on each gate line driving 2.6 fF a unit into VTAIL to
       cancel the drains' kick
     - 1.668
     - 1.932
     - way 1 still runs alone at turn-on (4.72 ns at tt)
   * - 10
     - Attempt 9 with output stages twice as strong (0.25 ns edges at tt), the output-power
       attempts' drive and tuning, and way 1 from its extraction (CI run of this landing)
     - 1.613
     - 1.800
     - ff_cold's steady Vce is 1.54 V

Attempt 9 keeps way currents within 7 % of steady at turn-on (way 1: 28.1 mA against 26.2 mA, from
38 mA before) and the VTAIL overshoot within 1 %, but a slow gate ramp does not slope the
current: the tail switch turns the current over while its gate crosses about 0.1 V near
threshold, which takes 50 ps to 80 ps even with a 0.5 ns ramp, so the 50 ps skew budget still lets
way 1 run alone for about one LO period. At ff_cold the steady Vce is already 1.50 V (see the
output-power attempts), so no code-step mechanism alone brings that corner under 1.6 V. The row
stays pending with 1.613 V at tt and 1.800 V at ff_cold from attempt 10 (pa bench, way 1
extracted). With 40 ps bridge ramps (CI run of be00357) it reads 1.608 V and 1.791 V.

Peak Vce with per-way driver lags
---------------------------------

From here the code drivers carry a lag stage per way (see Code steps in the README), and the pa
bench applies the routed code skew in both orders in one run (ways 1 and 2 ahead, then behind).
Figures are pa's vce_peak_v, way 1 extracted.

.. list-table::
   :header-rows: 1
   :widths: 8 56 12 12 12

   * - Attempt
     - Change
     - tt (V)
     - ff_cold (V)
     - Note
   * - 11
     - Lag stages, way 1 on about 100 ps and off about 41 ps after ways 3 and 4, way 2 on about
       38 ps; no skew; 30-period states
     - none
     - 1.552
     - tt stopped with a time step too small at the step to zero; ff_cold's peak is its steady
       full-code Vce (1.55 V)
   * - 12
     - Attempt 11 with 20 ps of skew in both orders and 36-period states
     - 1.375
     - 1.627
     - ff_cold's peak is the step into full code with ways 1 and 2 ahead by the skew, so way 1
       came on only 64 ps after ways 3 and 4
   * - 13
     - Way 1 on about 145 ps after ways 3 and 4, a dummy switch on every emitter node, a VTAIL
       loop per way, and way 1's collector buses at its feed as a coupled pair (35.7 pH, K 0.607)
     - 1.406
     - 2.604
     - way 1 falls to 52 % (tt) and 36 % (ff_cold) of its fundamental current, its tuning to
       89 degrees at ff_cold; the buses' common mode (57 pH a side) carries the 2 f0 current
   * - 14
     - Attempt 13 with the buses in difference mode only (14.1 pH a side, uncoupled)
     - 1.476
     - 1.722
     - way 1 back to 80 % of its fundamental current, but its steady Vce is 1.46 V (tt) and
       1.71 V (ff_cold), because the buses detune its primary
   * - 15
     - Attempt 14 with xt1 retuned for the buses (lp 252 pH, ls 360 pH, k 0.501, n and the
       270 pH arm kept)
     - 1.430
     - 1.674
     - ss_hot 1.187 V with 11.28 dBm; the steps now add 0.01 V at ff_cold, whose peak is way 1's
       steady Vce (1.661 V)

   * - 16
     - Attempt 15 with 5 ohm across a 100 pH feed at xt1's centre tap, which damps the common
       mode of way 1's collectors and carries no difference-mode current
     - not run
     - 1.637
     - output 0.33 dB lower at ff_cold (14.09 dBm), because the 2 f0 current now dissipates in
       the damping; idle bench 0.18 mV
   * - 17
     - Attempt 15 with the buses' pair coupled at -0.995 (14.1 pH a side in difference mode,
       0.04 pH in common mode)
     - 1.391
     - 1.559
     - ff_cold output unchanged (14.41 dBm); idle bench 0.17 mV, where attempt 15 oscillated

Attempt 17 is the design. In attempt 15 the uncoupled buses gave the common mode of way 1's
collectors 14.1 pH a side ahead of the primary's own 7 pH, which resonated with the collectors at
57.6 GHz, near the 2 f0 current of the switching pairs. That raised way 1's steady Vce and made the
array oscillate at 57.6 GHz in the idle bench at ff_cold (2.34 mV at RFOUT after the LO stopped,
against 1 mV, clean-clone CI run of b84cbcc). The buses now carry their difference mode alone, as
their estimate always intended. The common mode is not estimated, so the layout has to keep it
small: its return must run through VSS under the buses.

Attempt 15 was the design before. The code steps are no longer the mechanism: at ff_cold the largest
step (6/16 to full, ways 1 and 2 ahead by the skew) reads 1.674 V against 1.661 V of steady
full-code Vce on way 1, and with the skew the other way 1.668 V. The steady swing is set by the
load that the peaking ways present to way 1 at ff_cold: ways 3 and 4 deliver 113 % and 131 % of
2/pi of their tails (pa bench, ff_cold), and way 1's primary stands 38 degrees off resistive with
the buses' difference-mode inductance ahead of it (23 degrees without them). Per way at ff_cold
the steady full-code Vce is 1.661, 1.527, 1.383 and 1.400 V. The swing trade of ways 3 and 4 and a
retune of way 1's primary against the buses were not tried in this landing, and the row stays
pending after three attempts on this design.

Turn-off current peak (code_step_turnoff, at most 105 %)
--------------------------------------------------------

code_step bench at tt, way 1's largest one-period collector current after the step to zero, against
its settled full-code current.

.. list-table::
   :header-rows: 1
   :widths: 8 60 16 16

   * - Attempt
     - Change
     - overshoot (%)
     - turn-off (%)
   * - 1
     - The committed drivers, one array on the real VTAIL
     - 9.9
     - 232
   * - 2
     - Output stages 8 times weaker (32 times: -0.1 % and 119 %, but the gate takes 0.45 ns to fall)
     - 3.3
     - 185
   * - 3
     - L = 0.5 um output stages with the other ways' kick on VTAIL, no cancellation
     - 12.9
     - 134
   * - 4
     - Attempt 3 with 2.6 fF a unit of cancellation, inverter threshold near 0.6 V
     - 3.1
     - 133
   * - 5
     - Cancellation inverter threshold near 0.5 V and a weaker pull-down (0.7 um a unit)
     - 1.0
     - 124

Attempt 5 is the design (ff_cold: 0.94 % and 135 %). When a tail switch's gate falls, its channel
and overlap charge (about 1 pC for way 1) can leave only through the npn emitters, so it shows as
collector current, and slowing the gate spreads the charge without removing it. Meeting 105 %
needs either a much narrower switch or a half-size dummy switch on the emitter node with a
complementary gate, both changes inside dpa_cell, which was being drawn. With the output stages
made twice as strong for the pa bench's 1 ns states (see the design failures), the CI run of this
landing reads 127 % (tt), 116 % (ss_hot), 121 % (ss_cold) and 142 % (ff_cold), and the row stays
pending.

With the lag stages in the drivers, each cell got a dummy switch on its emitter node, driven by a
complement of its switch gate. The next attempts are on that design (code_step, schematic, tt and
ff_cold; the dummy's width as a fraction of the switch's).

.. list-table::
   :header-rows: 1
   :widths: 8 52 10 10 10 10

   * - Attempt
     - Change
     - overshoot tt (%)
     - turn-off tt (%)
     - overshoot ff_cold (%)
     - turn-off ff_cold (%)
   * - 6
     - Complement from the switch gate's taper through a second slewing stage, dummy 0.3, 0.5
       and 0.7
     - 8.2 to 23.5
     - 133
     - 11.9 to 32.1
     - 147
   * - 7
     - Complement from the lag node through two small stages, dummy 0.3 and 0.6
     - 8.9, 12.2
     - 121, 114
     - 13.7, 22.4
     - 132, 122
   * - 8
     - Attempt 7 with the complement's falling edge slowed ten to twenty times; dummy 0.6, 0.8,
       0.9, 1.0 and 1.2
     - 0.5 to 1.9
     - 108.3, 104.1, 105.0, 105.9, 109.1
     - 0.9 to 4.1
     - 116.2, 108.9, 107.7, 108.2, 111.1

The dummy is 0.9 of the switch, the best of attempt 8 over both corners. On the extraction at tt it
reads 0.28 % and 105.007 %. The remaining peak is at its smallest near 0.9 and rises on both sides
of it, because the complement's rising edge does not follow the switch gate's falling edge over
the whole ramp. Three attempts on this design leave the row pending.

VBASE loop ringing (bias_loop_stability_vbase, at most 20 %)
------------------------------------------------------------

bias_loops bench at ff_cold, the worst corner: VBASE's swing below rest after a 0.5 pC kick, in
percent of the first peak.

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - Attempt
     - Change
     - ring (%)
   * - 1
     - The committed mirror, 141 um square MIM on VBASE
     - 44.2
   * - 2
     - 200 um square MIM
     - 28
   * - 3
     - 280 um square MIM
     - 32
   * - 4
     - 141 um MIM with 3 ohm of rppd in series
     - 36.2
   * - 5
     - 141 um MIM with 10 ohm of rppd in series
     - 59.9

Neither more capacitance nor a series resistor damps the loop, so the ringing comes from the
loop's own second pole at the sense node rather than from the decoupling, and the compensation of
the VBASE shunt must be redone. The row stays pending at 44 % (ff_cold) and 22 % to 31 % at the
other corners. The VTAIL loop rings 7 % to 10 %, and both loops start within 188 ns to 230 ns of VDD
reaching its level.

Saturated output power (pout_sat, at least 11 dBm)
--------------------------------------------------

The pa bench prints each way's fundamental collector current as a share of 2/pi of its tail, its
tuning (how far its primary voltage stands from antiphase with its current), its base swing and its
trough forward bias. Before these attempts, at ss_hot, way 2's base swing was 144 mV (204 mV at tt)
and its fundamental share 61 % (85 % at tt), and way 3 stood 40 degrees off antiphase.

.. list-table::
   :header-rows: 1
   :widths: 8 44 12 12 12 12

   * - Attempt
     - Change
     - ss_hot (dBm)
     - tt (dBm)
     - ff_cold (dBm)
     - tt power (mW)
   * - 1
     - LO followers scaled with each way's tail (2.5, 4.5, 2.8 and 1.5 mA), because a class-A
       follower sinks no more than its standing current and way 2's RF base current is larger
     - 9.99
     - 12.57
     - 14.28
     - 152.0
   * - 2
     - Attempt 1 with every tail current raised 1.2 times and every primary inductance lowered
       1.2 times (tuning capacitors and base tanks moved to match)
     - 10.46
     - 13.09
     - not run
     - 180.8
   * - 3
     - Attempt 1 with the LO drive raised from 0.35 V to 0.45 V a side (0 dBm available,
       differential) and way 3's tuning capacitor lowered from 127 fF to 110 fF
     - 11.04
     - 13.20
     - 14.61
     - 155.7

   * - 4
     - Attempt 3 with the primary tuning moved to centre each way's phase over the corners (way 1
       4 fF, way 4 90 fF)
     - 11.18
     - not run
     - 14.75
     - not run
   * - 5
     - Attempt 4 with way 1 drawn and simulated from its extraction, its primary retuned to
       280 pH for the drawn buses, the slewing code drivers and the new termination (CI run of
       this landing, extracted way 1)
     - 11.27
     - 13.50
     - 14.96
     - 161.8

Attempts 1 to 4 were run on a copy of the tree with the code drivers and termination of the first
landing and the estimated wire loads of way 1. Attempt 2 broke the supply-power row and its way 1
swing fell at ss_hot, so it was dropped. Attempt 5 is the design: ss_cold reads 12.24 dBm, and the
margin at ss_hot is 0.27 dB against the 0.5 dB aimed for. What is left of the spread is load
modulation. At ff_cold ways 3 and 4 deliver 112 % and 126 % of 2/pi of their tails (their array
capacitance carries part of the current, and way 4 stands 22 degrees off antiphase), so way 1 sees
a higher load, saturates (0.75 V of trough forward bias) and swings 1.37 V differential, and its
steady Vce reaches 1.54 V there.

Test-mode rows
--------------

Test-mode Vce (vce_peak_testmode, at most 1.6 V), the exit and reset cases (test_exit_vce, at most
1.6 V) and the detector change (detector_delta, at least 50 mV), testmode and test_exit benches
with RFOUT open.

.. list-table::
   :header-rows: 1
   :widths: 8 48 22 22

   * - Attempt
     - Change
     - vce_peak_testmode (V)
     - detector_delta (mV)
   * - 1
     - The first landing: 1.3 ns detector steps after unlike rows, termination on the TEST pin
     - 1.67 tt, 1.94 ff_cold
     - 40 tt, -13 ss_hot
   * - 2
     - Termination as a three-device stack on the sequencer's TERM, detector settling within
       1 ns, each way read between settled rows (tt only)
     - 1.63 tt
     - 106 tt
   * - 3
     - Attempt 2 with the stronger LO drive, the retuned primaries, the slewing drivers and way 1
       from its extraction (CI run of this landing)
     - 1.57 tt, 1.40 ss_hot, 1.43 ss_cold, 1.77 ff_cold
     - 107 tt, 43 ss_hot, 77 ss_cold, 144 ff_cold
   * - 4
     - Start rows of ways 2 to 4 held 2.03 ns and code-8 rows 1.22 ns in the bench, so VTAIL has
       settled from the step down before the readings (see the design failures), and 40 ps bridge
       ramps (CI run of be00357, way 1 extracted)
     - 1.57 tt, 1.39 ss_hot, 1.43 ss_cold, 1.77 ff_cold
     - 113 tt, 52 ss_hot, 86 ss_cold, 148 ff_cold

The detector change is met at every corner from attempt 4, with 1.8 mV of margin at ss_hot, where
way 2's primary swings only 0.65 V differential at full code (0.95 V at tt) because its tails run
about 7 % short of their tt current. The test-mode Vce misses only at ff_cold, from the same code
steps and steady swing as vce_peak, and stays pending. test_exit reads 1.56 V at tt and 1.88 V at
ff_cold (attempt 2), again from the code steps into the full test row.

Termination drain to bulk (term_vdb, at most 1.6 V)
---------------------------------------------------

Attempts 4 to 6 are rfout_term bench runs (signoff sim, schematic) with the ways at 1.26 to 1.27
times their full-code currents, which give 14.97 dBm into 50 ohm at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Attempt
     - Change
     - Result
   * - 1
     - One sg13_lv_nmos switch of 40 um with a DC block (first landing)
     - drain -0.47 V to +2.67 V at ff_cold, Vds and Vgd over 2 V
   * - 2
     - sg13_hv_nmos, 100 um, gate at VDD
     - 42 ohm on and 1 mS off at ss_hot, which would cost about 0.45 dB off; dropped
   * - 3
     - Three sg13_lv_nmos in series between two DC blocks, gates following the channel through
       2 kohm, the stack held at VDD when off
     - Vds, Vgd, Vgs within 1.6 V at every corner; drain 2.7 V to 3.1 V above the substrate
   * - 4
     - Each stack device in an isolbox of its own, the well held at its drain-source midpoint
       through 20 kohm to each, the deep n-well at VDD through 20 kohm
     - drain to well 0.95 V (tt), but the drain junction 0.80 V forward off and 0.57 V forward on,
       because the well follows only about 60 % of its midpoint at 29.5 GHz
   * - 5
     - MIMs from each well to its drain and source (9 um and 4 um for the top device), the wells
       on a divider of the stack bias at two thirds of VDD when off
     - drain to well 0.99 V, 0.13 V forward off and 0.23 V forward on (ff_cold)
   * - 6
     - The divider at half of VDD, MIMs of 9, 8 and 7 um on the drain side and 4, 4 and 5 um on
       the source side, xc1 retuned
     - met at tt, ss_hot, ss_cold and ff_cold: drain or source to well at most 1.19 V (ff_cold),
       forward bias at most 0.234 V (on, ss_hot), off loss at most 0.076 dB (ss_cold)

The row is met and no longer pending. The off state's own forward margin comes from the wells
sitting 0.6 V below the stack, and the on state's from the MIMs alone, because on the stack and
its wells both sit at VSS.

Enable skew of the routed sequencer (seq_enable_skew, at most 50 ps)
--------------------------------------------------------------------

seq_flow bench (tools/seq_flow.sh), the stock flow with CORNERS = slow fast and a 5 % derate. The
figure is the largest spread of output arrival over ENABLE1 to ENABLE4 and SEL, both edges pooled,
for each class of paths (from TCLK, from CODE, from TRSTN), worst of the two corners. Every attempt
is on the same RTL and changes only the flow's settings.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Skew at the slow corner, clock / code / reset (ps)
   * - 1
     - stock settings
     - 811 / 244 / 1124
   * - 2
     - port buffers of sg13g2_buf_8 (kept)
     - 629 / 76 / 680
   * - 3
     - as 2, placement density 0.8, utilisation 45 %, no timing-driven placement
     - 1090 / 77 / 945
   * - 4
     - as 2, the two smallest buffers kept out of repair
     - 1065 / 76 / 918
   * - 5
     - as 2, setup repair margin of 1.5 ns and 2.2 ns to pull the late paths in
     - about 1000 / 85 / 1000
   * - 6
     - as 2, 80 ps maximum transition on the outputs
     - no change (the resizer left the port buffers as they were)

The spread comes from the logic's structure, not from the flow. Every test-row, reset and mode path
passes one select gate (TERM and the ROWS phase) that fans out to the 44 output multiplexers through
buffer chains one to three levels deep, because the library allows a fanout of eight, and TRSTN
reaches the outputs through an unbalanced buffer tree of its own. The CODE paths drive loads from
2.7 fF to 49 fF (the code drivers' first stages), which spreads their delays. Meeting 50 ps needs a change
to the RTL (a registered select and output stage for every bit, clocked by the balanced TCLK tree,
with TRSTN acting through it) and code drivers with equal input stages. Neither is attempted here.
The row stays pending at 680 ps (slow corner), and the whole-amplifier benches, which assume the
50 ps budget, are optimistic for test-mode row changes and for reset until it is met.

Crossed LO feedthrough (crossed lo_feedthrough, at most -35 dBc)
-----------------------------------------------------------------

The crossing tt_capwcs_hbtbcs moves the MIMs up by 10 % and C_bc down by 13 %, so every way is
over-neutralised there. The clean-clone CI run of b84cbcc read -34.61 dBc. Way 1's extraction
added about 2.1 fF a side of base-to-opposite-collector coupling beyond the same-side coupling
(see the design failures), and lo_zero read way 1 at -24.7 dB of zero-code feedthrough at tt,
its primary 261 degrees from its base, with the schematic ways at -32.5 dB to -41.8 dB. The
attempts trim the unary cells' MIMs in the drawn array and in circuit/array_main.sp. The binary
cells' MIMs stay at the minimum side. Figures are lo_zero's way1_feedthrough_db and lo_leakage_dbm
and pa's lo_feedthrough_dbc, way 1 extracted, with the CPU-minutes of each run.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - Attempt
     - Change
     - lo_zero, way 1 (dB) / leakage (dBm)
     - pa, lo_feedthrough (dBc)
   * - 0
     - dpa_cell's MIMs, 1.145 um and 1.61 um drawn
     - tt -24.69 / -27.93 (1.9 min), ff_cold -24.83 / -27.62 (2.2 min)
     - tt_capwcs_hbtbcs -34.61 (CI)
   * - 1
     - unary MIMs 1.55 um, 0.3 fF under dpa_cell's, the wiring's share
     - tt -30.56 / -30.91 (1.7 min), ff_cold -30.21 / -30.35 (1.7 min), ss_hot -31.58 / -32.52
       (2.3 min)
     - tt_capwcs_hbtbcs -36.30 (7.5 min), vce_peak 1.378 V, pout_full 13.80 dBm
   * - 2
     - unary MIMs 1.485 um, 0.6 fF under dpa_cell's
     - tt -56.30 / -35.77 (time not kept), ff_cold -39.10 / -34.69 (2.5 min), ss_hot -39.85 /
       -36.48 (2.1 min), ss_cold -49.38 / -35.41 (2.9 min)
     - tt_capwcs_hbtbcs -38.25 (5.9 min), vce_peak 1.374 V; tt -49.15 (5.6 min), vce_peak
       1.381 V, pout_full 13.43 dBm; ff_cold -48.65 (9.0 min), vce_peak 1.557 V,
       pout_full 14.48 dBm

Attempt 1 left way 1's primary at the same phase with half the swing, so about as much
over-neutralisation remained, and attempt 2 took it out. Attempt 2 is the design. Way 1 now has
the least zero-code feedthrough of the four ways at tt. At the crossing the MIMs and C_bc still
move about 23 % apart on every way, which no MIM size can follow. The drawn array passes DRC, LVS, extraction and its
planted fault (`signoff run signoff/array_main.toml --only drc,lvs,pex` and `--only faults`,
0.6 and 0.2 CPU-minutes). The code-step row of array_main was not run.

Stopped-clock clear with a lead (trstn_clear_vce_lead150 and trstn_clear_vce_lead900, at most 1.6 V)
----------------------------------------------------------------------------------------------------

These rows hold the circuit to a clear in which ways 3 and 4 stop 0.15 ns or 0.9 ns ahead of ways 1
and 2, the spread that the sequencer's clear could make before its enables had a clear tree of their
own. The attempts went into that tree, not into the circuit, so the clear as built no longer makes
these leads (the tree's four routings are in the design failures). No change to the circuit was
tried for the rows. Figures are trstn_clear's peak Vce after the clear, way 1 extracted.

.. list-table::
   :header-rows: 1
   :widths: 8 40 26 26

   * - Attempt
     - Change
     - ff_cold, 0.15 ns / 0.9 ns
     - ff_hot_high, 0.15 ns / 0.9 ns
   * - 0
     - the circuit as committed, each case held 1.7 ns (signoff sim, fe2adce)
     - 1.694 V / 1.700 V
     - 1.579 V / 1.653 V
   * - 0
     - the same circuit, each case held 1.2 ns (clean-clone CI run of 98c0326)
     - 1.693 V / 1.699 V
     - 1.579 V / 1.652 V

The 0.15 ns case at ff_hot_high is met. The rest stay pending.
