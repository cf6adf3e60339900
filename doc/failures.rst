Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from schematic simulation at
the corner named.

Tail gate switched to VTAIL
---------------------------
The first cell drove its tail current source's gate between VSS and VTAIL. A step from zero to
full code charged about 25 pF of tail gate from VTAIL (about 14 pC), VTAIL collapsed, and the
mirror's 414 uA recharged it over tens of ns, so the pa bench saw 3 mA of collector current at full
code (tt). The tail is now a current source whose gate stays at VTAIL, with a switch driven between
VSS and VDD above it. A first try with the switch below the source failed the same way on a smaller
scale: the source's own source node moved by 0.3 V and pulled VTAIL down by 170 mV through C_gs.

Bias loops too slow for code steps
----------------------------------
With the stacked tail, full code still drew 230 mA instead of about 118 mA (tt). The arrays' base
current made VBASE sag 49 mV within 1 ns, because the VBASE loop recovers in 20 to 30 ns. The
VTAIL replica's npn sits at VBASE, so the replica lost drain voltage and the loop raised VTAIL
by 30 mV, and the cells, whose emitters sit about 50 mV higher with the LO running, took almost
twice their current. The VBASE and VTAIL loops were made faster and the emitter target raised
(see the bias mirror's own notes below and benches/bias_step.sp).

Bias loop details
-----------------
Four faults met while making the loops fast: the VBASE sense npn's emitter sat on the bypassed
target resistor, which followed the sense current, so VBASE sagged 11 mV for several ns (the target
is now a level shift in front of the sense base); the NMOS copy of IREF followed VDD by up to 3 %
(wide-swing cascodes now); the tail sense node carried 0.27 pF from the 2 um reference source and
held the loop to 44 degrees (a PMOS cascode now); and the VBASE shunt's driver loaded its own sense
node, leaving 37 degrees at ff_cold (a smaller driver and a 10-emitter shunt now).

Tail replica density
--------------------
A VTAIL replica npn with ten emitters at 41 uA lifted the replica's emitter by 45 mV, which was
meant to match the LO's lift of the cells' emitters. A unary cell with the LO running sits at
1.65 mA an emitter, well below that lift, and carried 10 % less than nominal in the cell_tail bench.
The replica now has one emitter at 414 uA, and the cell is 1.7 % low at tt.

Common-mode oscillation at full code
------------------------------------
At full code way 1's base swing fell from 0.27 V to 0.10 V and its bases carried 0.5 V of
common mode at 29.5 GHz (tt, ideal bias). The base tanks' and primaries' half-windings were
coupled at 0.3, which put the common-mode inductance in resonance with the arrays' common-mode
capacitance near the LO frequency, and the neutralisation capacitors, which cancel C_bc only for
the differential mode, closed the loop. The half-windings now couple at 0.75, as in a centre-tapped
spiral, and full code gives 10.7 dBm.

Collector common mode at twice the LO
-------------------------------------
With the primaries' half-windings at 0.75, way 1's collectors still carried 0.16 V of common mode
at 2 f0, fed by 26 mA of 2 f0 current through the centre tap, and way 1's full-code fundamental
fell to 0.73 V. Coupling the halves at 0.9 (interwound turns) cut the ripple to 0.04 V and raised
full-code power by 1.5 dB. The layout must keep each centre tap's VCC connection under about 10 pH.

Stimulus corners on LO edges
----------------------------
The sweep bench stopped at 1.9 ns with a time step too small in the VTAIL replica's npn. Every
code step started exactly there, and 1.9 ns fell on an edge of the LO, where ngspice restarted
with a tiny step on an 8 ps slope. The stimulus corners now sit an eighth of a period after an
edge, in whole LO periods, and a tanh-shaped TCLK that removed corners stopped the testmode run
the same way, so its clock stays a PWL.

Quadrature sign of the bench LO
-------------------------------
The first pa bench made LOQ lag LOI by 90 degrees. The combiner's dots need way 2 to lead way 1,
so at full code the ways partly cancelled (4.2 dBm at tt). The benches now make LOQ lead LOI,
which is the convention the datasheet states.

Detector steps too short in the testmode bench
----------------------------------------------
The testmode bench reads the detectors after 1.3 ns steps to stay near its time budget. Full-to-zero
row changes leave a tail of 0.6 ns to 0.9 ns, so the readings are 30 mV to 40 mV short and way 2
reads 40 mV at tt. Not fixed; the bench prints det_drift_max_mv so the error shows.

Code skew lets way 1 run alone
------------------------------
With 0.3 ns of skew between way 1's cell enables and the peaking ways' (way 1 on first and off
last), the step from full code to zero left way 1 alone at full current for 0.3 ns, and its
collectors reached 2.13 V of Vce (tt). The benches now apply a 50 ps skew budget, which the
routed sequencer must meet.

Neutralisation sized from the on-state capacitance
--------------------------------------------------
The neutralisation MIM was first sized from C_bc measured with the pair conducting (3.2 fF an
emitter). At zero code the pair is off and C_bc is about 2.1 fF, so the arrays were
over-neutralised and LO feedthrough of way 1 was 12 dB worse than at the optimum. The MIM is now
1.14 um square an emitter, the minimum width, which matches the off-state C_bc.

Plan's combiner values
----------------------
The plan's turns ratios with 30, 45, 30 and 15 mA ways gave 14.2 dBm with primary swings of 1.07 V
to 1.18 V in the phasor model, past the cells' headroom. The turns ratios were lowered to 1.67,
0.79, 0.62 and 0.76, way 1's primary raised to 445 pH, and the currents set to 26, 48, 29 and
14.5 mA (benches/combiner.sp).

Test-mode termination
---------------------
Without a DC block, the termination switch's drain junction forward-biased on negative RFOUT
peaks and the channel turned on from the drain side. A cap_cmim in series now lets the drain
self-bias. The off switch still cost 0.4 dB of output power at full code through its capacitance
and clamping junction.

MOS current density against finger width
----------------------------------------
The kit's MOS models give a different current density for different finger widths (an NMOS at
3.7, 6.8, 10.9 and 14.2 uA/um for fingers of 2.56, 13.9, 64 and 320 um). A VTAIL replica ratioed
by width was 25 % off, and a single wide PMOS finger starved the test buffer's output stage. Every
tail current source and its replica now use fingers of about 8 um, and wide PMOS devices are
built from 10 um fingers.

Reference mirror in weak inversion
----------------------------------
The IREF mirror first ran at a Vgs of 0.30 V and copied 11 % to 20 % high, because DIBL between
the diode and the copy's drain is amplified in weak inversion. It now runs at W/L 1 and L 2 um,
near 0.58 V, within 3 %.

VBASE loop railed at the corners
--------------------------------
The first VBASE pass device could not be throttled at ff_cold or opened far enough at ss_cold,
so the loop railed with a 16 mV to 30 mV error. The pass device went to L 0.5 um and the error
amplifier's input pair to a higher Vsg.

Slow detector settling
----------------------
The detector's filter capacitor charged through the load and filter resistors in series, and a
reading took 6.4 ns to settle to 2 %. Smaller capacitors and a 1.3 kohm filter resistor bring it
to 2.0 ns to 2.8 ns.

Co-simulation ports wider than 32 bits
--------------------------------------
ngspice hung as soon as CODE switched. The Icarus shim of d_cosim keeps each port in one 32-bit
word, and the sequencer wrapper had a 43-bit input. The wrapper now has ports of at most 32 bits.

Slow code-driver edges at ss_cold
---------------------------------
While the drivers' output stage ran from VTAIL, its PMOS had only 0.55 V of gate drive and rose in
365 ps at ss_cold. With the stacked tail the drivers run from VDD.

Run time of the whole-amplifier benches
---------------------------------------
The first pa bench took about 95 s of CPU per ns. The LO pulse sources put eight breakpoints in
every LO period, and ngspice cut the truncation tolerance to 1 beside the sequencer's XSPICE
devices. Tanh-shaped LO sources with 8 ps edges and xtrtol=7 bring it to about 35 s per ns.

LO followers too weak for the large ways
----------------------------------------
At ss_hot way 2's base swing fell to 144 mV (204 mV at tt) and its fundamental collector current
to 61 % of 2/pi of its tail, and the amplifier gave 9.2 dBm. Every way had the same 1.5 mA
follower, but an emitter follower is class A and sinks no more than its standing current, while
the RF base current of a switching array grows with its tail (about 2 tau_F I f0). The followers
are now scaled with their way's tail (2.5, 4.5, 2.8 and 1.5 mA, way 2 on two emitters), and the
LO drive is 0.45 V a side from 50 ohm (0 dBm available, differential) instead of 0.35 V. The pa
bench now prints each way's fundamental share, tuning, base swing and trough forward bias from
0 V ammeters between the arrays and the combiner, so this shows at every corner.

Thin-oxide termination switch at full swing
-------------------------------------------
With the termination off, its DC block pumps the switch drain to about 2 Vpk - 0.3 V, so a single
sg13_lv_nmos saw 2 V to 2.7 V across drain and source and across gate and drain. An sg13_hv_nmos
rated for 3 V was tried first and dropped. With only VDD on its gate, 100 um of it gave 42 ohm
and 1 mS of off conductance at ss_hot, so a 20 ohm switch would cost about 0.45 dB off and still
saturate at the test row's current. The termination is now three sg13_lv_nmos in series between
two DC blocks, with 2 kohm gate resistors so that the gates follow the channel. Off, bias
resistors hold the stack at VDD and the gates sit a PMOS threshold lower, which keeps every
terminal pair under the kit's 1.6 V. The drain of the top device still reaches 2.7 V to 3.0 V
above the substrate against the kit's VDB_MAX of 1.6 V, which no device with a grounded bulk can
meet at this swing.

Termination slow to turn on
---------------------------
The first stack took about 2 ns to turn on, because both DC blocks had to discharge from VDD
through 10 kohm, the gate resistors were 10 kohm, and the small inverter that drives the four
bias resistors could not pull them low. The test_exit bench read 1.79 V of Vce at tt on the first
full row. A clamp now empties the lower block, the gate resistors are 2 kohm and the inverters are
larger, so the stack is on about 1 ns after TERM rises, well inside the entry wait.

Isolated wells that lag their channel
-------------------------------------
The first isolated-well stack held each well at its device's drain-source midpoint through two
20 kohm resistors. At 29.5 GHz the well sees its junctions to the drain and source on one side
and the isolbox's two junctions in series to the substrate on the other, so it followed only
about 60 % of its midpoint. Off, the top device's drain fell 0.80 V below its well at every
trough, and on with RFOUT open 0.57 V (tt). Two MIMs now tie each well to its drain and source,
the larger on the drain side, and off the wells sit at half of VDD, 0.6 V below the stack. The
largest forward bias is 0.234 V (on, ss_hot).

Shrinking xc1 for the termination's capacitance
-----------------------------------------------
The wells raised the off termination's capacitance at RFOUT from 19.3 fF to 33.7 fF (tt).
Taking the same 14.3 fF off xc1 raised the full-code output with the termination off from
13.49 dBm to 14.74 dBm at tt with the bench's way currents fixed at 1.26 times full code, so the ways would see a
higher load. xc1 sits one leakage arm of xt1 away from RFOUT, and capacitance at RFOUT moves
the output the other way. xc1 was instead enlarged from 111.0 fF to 115.5 fF, which returns the
output to 13.49 dBm and the on-state RFOUT swing to 1.23 V (tt), both as before the wells.

Slow detector
-------------
After the filter was reworked the detector still took 2.0 ns to 2.8 ns to settle, because the
collectors of the squaring pair add about 90 fF to the 4 kohm load node. The load is now 1.4 kohm
at three times the current, which keeps the same drop, and the base and filter capacitors are
smaller. It settles in 0.63 ns to 0.84 ns.

Code steps: kick, turn-off charge and a narrow switching window
---------------------------------------------------------------
On a step to full code the tail sources' drains rose together and lifted the shared VTAIL by
40 mV through C_gd, so the way currents overshot by up to 37 % (tt), and on the step to zero the
ways that switched off drew one LO period of about twice their full current. The code drivers now
have L = 0.5 um output stages scaled with their load, so every way's gate moves at one rate, and a
small inverter on each gate line drives 2.6 fF a unit into VTAIL against the drains'
kick. The overshoot is now under 1 % (code_step bench). Edges of about 0.5 ns at tt left the tails
of ways 2 to 4 about 9 % short of their current at the end of a 1 ns state at ss_hot, and way 4's
VCC step in test mode fell to 0.62 mA, so the output stages were made twice as strong (about
0.25 ns at tt), which costs little on the code_step bench (turn-off 120 % instead of 114 % at
ss_hot). Two faults remain and are listed. The
switch's channel charge still leaves through the emitters when it turns off (124 % at tt, 135 % at
ff_cold), which a slower gate cannot remove. And a slow gate does not slope the current, because
the switch turns the current over within about 0.1 V of gate swing, so way 1 still runs alone for
the 50 ps skew budget.

VCC current step read before the bias settled
---------------------------------------------
With the slewing drivers and the VTAIL cancellation, way 4's VCC current step in test mode read
0.64 mA at tt and -0.57 mA at ss_hot, where its code-8 cell alone draws 1.83 mA (a mission-mode run
at ss_hot from a settled row). Two things in the testmode bench hid it. Each peaking way's start row
follows the step down from a full row, which kicks VTAIL by about 10 mV, and VTAIL's loop then
overshoots and settles over about 2 ns, so the VCC current at the end of a 1.49 ns start row still
stood 1.3 mA above its settled value. And a cell's current settles about 0.9 ns after the TCLK edge
that loads its row (0.1 ns through the sequencer, 0.25 ns through the driver's input stage and
0.5 ns of gate ramp), later than the window of the 0.68 ns code-8 rows. The bench now holds the
start rows of ways 2 to 4 for 2.03 ns and the code-8 rows for 1.22 ns, and way 4 reads 1.58 mA at
ss_hot. A tester holds each row for 16 TCLK cycles of microseconds, so the compressed rows were a
bench artifact, but the 2 ns settling of VTAIL after a full-scale step is the circuit's own.

Coinciding bridge ramps
-----------------------
The pa bench with the neutralisation fault planted stopped at ss_hot with a time step too small in
way 1's LO follower, 0.2 ns after the step to zero, and the testmode bench stopped the same way at
tt in a binary cell of way 2 once its rows were lengthened. The sequencer's output bridges ramped
in 50 ps, equal to the 50 ps skew budget, so a peaking way's falling ramp ended exactly where way
1's began. The bridges posted the two breakpoints 1.3 fs apart, and ngspice failed to converge on
the restart step between them. The ramps are now 40 ps. Raising the Newton iteration limit,
a 0.25 ps step bound and `.options minbreak` did not help (this ngspice ignores minbreak).

VBASE shunt loop rings
----------------------
The bias_loops bench kicks VBASE with 0.5 pC and reads the swing below rest. It rings 22 % to 44 %
(ff_cold worst), where the VTAIL loop rings under 10 %. More decoupling and a series resistor in it
did not help, so the loop's compensation has to change. The row is listed.

Layout rules met while drawing the array
----------------------------------------
The kit's smallest cap_cmim, 1.14 um square, is 1.2996 um2, under the 1.30 um2 of rule MIM.f, so the
binary cells' capacitors are drawn at 1.145 um (0.9 % more capacitance, inside LVS's 1 %). The MIM
PCell's top plate is narrower than TopMetal1's minimum width (TM1.a), so a 1.64 um TopMetal1 stub
covers it. Centring an odd-sized MIM put it off the 5 nm grid, gate contacts stuck out past the
poly (Cnt.g), and via arrays filled their landing pads edge to edge (V3.c, V4.c, M4.c); each was
mended in the layout script. LVS refused the schematic's estimated wire-load capacitors as ideal
elements, so they were removed when the extraction took their place.

Way 1 detuned by the drawn array
--------------------------------
The drawn array is 365 um long against the 60 um that the wire estimates assumed, and its
collector buses carry 40 fF and 50 fF to VSS and 26 fF between them (20 fF each estimated), about
40 fF more differential capacitance. On the extraction way 1's primary resonated near 24 GHz, its
fundamental current into the combiner fell to 9 % of 2/pi of its tail, and the amplifier gave
10.1 dBm at tt. xt1's primary is now 280 pH (445 pH before), with its secondary and coupling
moved to keep its turns ratio and the 270 pH quarter-wave arm, and way 1's base tank is 330 pH
for the 19 fF its base buses add.

Extraction simulated finger by finger
-------------------------------------
Magic gives each MOS finger of the array as a device of its own, 780 in all, and a pa run on that
netlist took two to three times as long as on the schematic, which would have taken CI past its
limit. The netlist that the benches simulate keeps every extracted capacitor and merges each MOS's
fingers back into one multi-finger device (tools/merge_fingers.py), and gives the npn13G2 lines
the schematic's selft = 0. A pa run at tt gave 13.45 dBm on it and 13.46 dBm finger by finger.

Model walk read before the cells settled
----------------------------------------
The first code walk of the model held each row for 18 LO periods and read the last 10. A code
reaches the cells about 0.35 ns after its edge, through the sequencer and the slope-limited code
drivers, and they take until about 0.55 ns to settle, so every cell that a row turned on was read
halfway up its ramp (way 4's last two unary cells at 0.86 mA against 1.94 mA at tt). Full code
read 13.08 dBm against the pa bench's 13.50 dBm, and the held-out rows missed the fit by up to
0.76 dB. Each row is now held for 26 periods, so the 10-period window starts after the cells have
settled, and the held-out rows agree within 0.26 dB at tt.

Model fit by straight lines
---------------------------
The first model joined the table rows by straight lines in drive. Way 1 compresses as its swing
nears its headroom below m = 0.33, and the held-out row at m = 0.25 read 0.69 dB above the line at
ss_hot (0.42 dB at ss_cold). Amplitude and phase are now each a monotone piecewise cubic through
the table rows, and the held-out rows agree within 0.34 dB at every corner (model walks of this
change, refitted).

A planted fault that the EVM did not see
----------------------------------------
The first circuit fault planted for the model let ways 3 and 4 take the LO pins uncrossed. The
slow corner's full-code output fell from 11.1 dBm to 8.7 dBm and flattened above m = 0.75, yet the
EVM read -32.0 dB to -32.1 dB over the three samples against -32.3 dB to -35.1 dB without it (both
with the first, straight-line fit). With 10.7 dB of PAPR the envelope stays below three quarters of
its peak for all but a few samples, so a fault in the last two ways barely touches the record.
The planted fault now crosses way 2's pins, which acts from m = 0.33 up.

Starved lag stage
-----------------
The first lag stage in the code drivers set each way's offset with the pull-up and pull-down width
of a plain inverter into a fixed capacitor. Its delay moved with the MOS current by a factor of 2.4
between ff_cold and ss_hot (a designed 100 ps read 61 ps to 144 ps), while the combiner's build-up
that the offset must cover does not move with the process. The stage now charges a fixed node
through rppd resistors, one for each edge, and the same offset moves by a factor of 1.5 over the
corners (driver_lag bench).

Dummy switch driven from the wrong node
---------------------------------------
The complement that drives each cell's dummy switch was first taken from the switch gate's own
taper, through a second slewing stage. It then trailed the switch gate by a whole slewing stage,
about 0.2 ns, so the dummy still conducted while the switch turned on and the turn-off peak did not
move (133 % at tt with the dummy at 0.3, 0.5 or 0.7 of the switch). Taken from the lag node through
two small stages it trails by one stage, and the turn-off peak fell to 114 % (tt) and 122 %
(ff_cold) at 0.6. The dummy then released its channel charge as the cell turned on, which raised
the turn-on overshoot as much as it cut the turn-off peak (12 % and 22 %). The complement's falling
edge is now ten to twenty times slower than its rising edge, so that charge leaks out over about
a nanosecond (code_step bench, schematic).

Faster taper, sharper switch edge
---------------------------------
Widening the taper ahead of the slewing stage 2.5 times cut the driver's delay from 410 ps to
336 ps at tt, but the sharper input also sharpened the slewing stage's output, and the turn-off
peak rose from 105 % to 149 % at tt (166 % at ff_cold). The taper was put back, and the benches
read each state later instead (see the pa states below).

Reads before the cells had settled
----------------------------------
With the lag stages, a code reaches the cells 0.65 ns (tt) to 0.85 ns (ss_hot, way 1) after its
edge. The pa bench's 30-period states were read over their last 12 periods, from 0.61 ns after the
edge, while the drivers were still switching; at tt it read 177 mW of supply power (its VDD
current still carried the drivers' edges) and 13.23 dBm. The pa states are now 40 periods long
and read over their last 6, the sweep's rows 32 periods and the model walk's 34.

Sequencer undefined after power-up in the benches
-------------------------------------------------
The sequencer's late clear, a chain of delay cells behind TRSTN, was modelled as a delayed
continuous assignment, which holds an unknown for its whole delay. The normal-mode benches release
TRSTN at 0.26 ns without a TCLK edge, so the state and the code flag stayed unknown and no code
reached the cells (vcc_step read 0.00 mA for every way at tt). The model now starts the chain low,
as the cells power up with TRSTN low, and the normal-mode benches clock TCLK for twelve cycles
after reset, as the conditions of use ask.

Stimulus corner on an lo edge
-----------------------------
The pa bench's skew order first flipped at 6.68 ns, 2 ps off the stimulus grid, and ss_hot stopped
there with a time step too small in way 2's LO buffer. The flip now sits at the middle of state 5,
which the code generator writes on the grid.

Collector buses coupled in common mode
--------------------------------------
Way 1's collector buses were first carried at the feed as a coupled pair from their free-space
self and mutual inductance (35.7 pH, K 0.607). The difference mode saw 14.1 pH a side, but the
common mode saw 57 pH, in series with the 2 f0 current that the switching pairs draw, and way 1
fell to 52 % of its fundamental current at tt and 36 % at ff_cold (tuning 89 degrees, 2.60 V of
Vce). The common mode's real return runs through VSS under the array, which the strip estimate
leaves out, so the buses are now carried in difference mode alone and xt1 was retuned for them.

Code-step row on the raw extraction
-----------------------------------
With a VTAIL loop per way and a dummy switch in every cell, the drawn array's own code-step row,
simulated on Magic's finger-by-finger extraction (about 1,000 MOS devices), did not finish at
ff_cold within sign-off's 30 minutes (tt, ss_hot and ss_cold took about 5 minutes). On the merged
extraction that the amplifier's benches simulate, all four corners take 161 s, but the
configuration that names the merged netlist cannot also make it (signoff extract checks the named
view against its own extraction first), so the row stays on Magic's netlist and the bench has 90
minutes.

Collector buses left uncoupled
------------------------------
The difference-mode buses were first written as two uncoupled 14.1 pH inductors, which also gave
the common mode 14.1 pH a side. With the primary's own common-mode leakage and the collectors'
capacitance that resonated at 57.6 GHz, near 2 f0, and at ff_cold way 1 oscillated there once the
LO stopped (idle bench, 2.34 mV at RFOUT against 1 mV, 105 mV of common mode on way 1's
collectors), while at full code the 2 f0 common mode raised way 1's Vce to 1.67 V. The pair is now
coupled at -0.995, which keeps 14.1 pH in difference mode and leaves 0.04 pH in common mode.


Way 1 over-neutralised by its wiring
------------------------------------
The drawn array first carried dpa_cell's neutralising MIMs (1.145 um and 1.61 um square). Its
extraction adds 3.30 fF from bn to cp and 2.74 fF from bp to cn, against 1.34 fF from bp to cp and
0.48 fF from bn to cn, so the wiring adds about 2.1 fF a side to the neutralisation. Way 1 read
-24.7 dB of zero-code feedthrough at tt in lo_zero, where the schematic ways read -32.5 dB to
-41.8 dB, and the crossing tt_capwcs_hbtbcs, which moves the MIMs up by 10 % and C_bc down by
13 %, missed lo_feedthrough at -34.61 dBc. The unary cells' MIMs are now 1.485 um square, 0.6 fF
under dpa_cell's, which takes out the wiring's share and the over-neutralisation that lo_zero
still showed once it was gone.

Way 2's detector below 50 mV at ss_hot
--------------------------------------
With the termination's wells (its on-resistance fell from 47.3 ohm to 45.7 ohm at ss_hot) and way 1's
neutralisation trimmed, way 2's detector read 47.2 mV of full-code change at ss_hot (testmode
bench), against detector_delta's 50 mV. The detectors read square-law, so the couplers of way 2, the
way with the smallest test-mode reading, went from 1.2 um to 1.5 um a side (61.7 mV, now way 4's, is the least at ss_hot).

Code stream runs
----------------
On the design of the CI run of d4b0c3e, `make steps` ran every step up and down and way 1's carries
at tt and ff_cold, but not the code stream. At tt the stream stopped at 11.7 ns with a time step too
small in way 1's VTAIL replica (xtail1.xqtailn), the device where pa stopped with trapezoidal
integration at a 0.5 ps bound and test_exit at ss_cold with gear in the CI run of b84cbcc. At
ff_cold the run finished, but its record held two samples at one printed time, which the post
scripts refuse. Neither was repaired in this landing; no CI bench has hit either in its last run.

Test mode over 1.6 V with an open pad at RFOUT
-----------------------------------------------
With RFOUT open on the tester the termination is the combiner's only load. On, it is 36 ohm in
parallel with 61 fF at tt (38 ohm and 59 fF at ff_hot_high), against the 50 ohm and
34 fF of the off termination that the first shunt arm was tuned for, and an open pad adds its own
capacitance at RFOUT. Capacitance there raises the swing of ways 1 and 2. With 30 fF at RFOUT and
a full row held 3 ns, test_exit read 1.630 V at ff_hot_high (1.625 V already in the held row) and
1.604 V at ff_cold, where clearing every enable drove way 2's current to about 138 % of its held
value for three LO periods while its load stayed high.

On a short scratch bench (a full row from its own operating point, every enable falling at one
edge, 30 fF at RFOUT, not kept) the stack's width alone could not mend it: 40 um, 56 um and 80 um
read 1.655 V, 1.602 V and 1.631 V at ff_cold and 1.710 V, 1.623 V and 1.592 V at 85 C, because a
lower resistance moves the stress from way 1 to way 2. An ideal capacitor switched onto the first
arm in test mode read 1.526 V and 1.516 V with 15 fF, 1.547 V and 1.492 V with 25 fF.

The termination now switches a MIM onto the first arm with its stack. Off, a second MIM below it
holds the switch's drain to a third of the arm's swing, and the series pair replaces most of xc1,
so the arm is unchanged at small signal. Three sizes were run in test_exit (ff_cold and
ff_hot_high, 30 fF): 17 fF more on than off read 1.545 V and 1.591 V (1.624 V with 60 fF at
ff_hot_high), 23 fF read 1.520 V and 1.582 V, and the 32 fF kept (7.6, 9.2 and 9.6 um upper MIMs)
reads 1.553 V and 1.537 V, and 1.547 V and 1.535 V with 60 fF.

Stopped-clock clear over 1.6 V
------------------------------
With TCLK stopped, TRSTN clears the enables' registers through the delay chain, and the clear net
that the chain drives also resets the sequencer's other registers. Routing buffered that net with
small buffers as fanout asked, which left 875 ps between the enables at the slow corner and 365 ps
at the fast, in no order that anything set. In trstn_clear (a full row held from its operating
point, RFOUT open at 30 fF, way 1 extracted), ways 3 and 4 stopping 0.15 ns ahead of ways 1 and 2
read 1.694 V at ff_cold and 0.9 ns ahead 1.700 V (1.653 V at ff_hot_high): ways 1 and 2 run on
alone into the terminated load, and when they fall the combiner rings into way 2's cells about
0.3 ns to 0.45 ns later.

The enables' registers now take the clear from a tree of their own, an or2 behind the chain, an
sg13g2_buf_16 and five sg13g2_buf_8 of eight registers each, whose nets repair leaves alone. Four
trees were routed: eight sg13g2_buf_4 leaves under an sg13g2_buf_16 gave 28.1 ps of clear skew but
moved the row skew to 28.2 ps and the code skew to 24.3 ps, beyond the 26 ps and 20 ps that the
benches apply; four sg13g2_buf_8 leaves gave 27.1 ps (row 29.0 ps); eight sg13g2_buf_4 under an
sg13g2_buf_8 gave 17.5 ps (row 35.0 ps). The five-leaf tree kept gives 15.2 ps (row 26.0 ps, code
17.5 ps, reset 23.9 ps), so the code drivers' offsets set the order of the ways as on any falling
step.

With the tree, trstn_clear (signoff sim, held 1.2 ns) reads 1.546 V at ff_cold with the routed
arrivals and 1.549 V with them reversed, 1.496 V both ways at ff_hot_high; the peak is way 3's,
0.4 ns after the clear. The cases with a lead, which the clear no longer makes, stay over 1.6 V
(1.693 V and 1.699 V at ff_cold, 1.652 V for 0.9 ns at ff_hot_high) and are listed as misses.
