# godohertyarray

godohertyarray is a four-way series Doherty digital power amplifier for the 29.5 GHz transmit path of
a 5G radio on IHP SG13G2. Four segmented arrays of npn13G2 switching pairs steer mirrored tail
currents with a constant-envelope LO. An amplitude code per way sets how many cells conduct, and a
series Doherty combiner of four transformers and three shunt capacitors sums the ways into 50 ohm
while modulating each way's load, so efficiency holds 11.5 dB below saturation. A test sequencer,
four detectors, an RFOUT termination and a buffered test pin let a production tester check every
way with DC readings.

```
 LOIP/LOIN ──┬─► lo_buffer 1 ─► base tank 1 ─► array_main (way 1, 26 mA) ─► T1 ┐
 (0 deg)     └─► lo_buffer 3 ─► base tank 3 ─► array_peak (way 3, 29 mA) ─► T3 │ series secondaries
 LOQP/LOQN ──┬─► lo_buffer 2 ─► base tank 2 ─► array_peak (way 2, 48 mA) ─► T2 ├─ C1, C2, C3 shunt ─► RFOUT
 (90 deg)    └─► lo_buffer 4 ─► base tank 4 ─► array_peak (way 4, 14.6 mA) ► T4 ┘   (50 ohm, test termination)
 IREF ─► bias_mirror ─► VTAIL (tail current sources), VBASE (base bias), detector and op-amp bias
 CODE1..4, TEST, TCLK, TRSTN ─► sequencer ─► code drivers ─► tail switches; TERM ─► termination
 way k primary ─► detector k ─► test_mux ─► test_buffer ─► TOUT
```

The LO is driven at 0.45 V a side from 50 ohm (0 dBm available, differential). Way 1's array is
drawn, and every whole-amplifier bench simulates its extraction.

## Results

This landing moves the cause of the Vce peaks from the code steps to the steady swing. The code
drivers turn the ways on from the far end of the series chain and turn way 1 off last, the
sequencer's enables are registered with 17 ps to 25 ps of routed skew, each way has its own VTAIL
loop with its replica on its base bus, each cell a dummy switch on its emitter node, and way 1's
collector buses are fed at their centre (see Code steps, Test sequencer and Layout below).

The figures below come from `signoff sim` runs of the design at commit c024fad while it was built
(pa at tt, ss_hot and ff_cold; the block benches at tt and ff_cold; the sequencer's bench and
flow), way 1 from its extraction with the buses' estimated inductance. No clean-clone CI run of
this design had finished when this was written (the first, of c024fad, stopped in array_main, see
Bench run times); results/signoff/ and doc/datasheet.md still hold the recorded run of eaf3fdd,
the design before this landing. Sign-off's reports call every row of the kind models configuration
schematic, also where way 1's extraction is simulated. Rows that are not met stand in
signoff/pending with their reasons, and their attempts are in doc/attempts.rst.

| Row | Limit | tt | ss_hot | ff_cold | Met | Before (tt, ss_hot, ff_cold) |
|---|---|---|---|---|---|---|
| Saturated output power (pout_sat) | at least 11 dBm | 13.43 | 11.28 | 14.41 | yes | 13.50, 11.29, 14.96 |
| Collector efficiency, 11.5 dB back-off (eff_backoff) | at least 10 % | 20.0 | 14.0 | 21.5 | yes | 18.9, 13.4, 23.3 |
| Peak Vce of any cell, code steps and both skew orders (vce_peak) | at most 1.6 V | 1.430 | 1.187 | 1.674 | no, listed | 1.61, 1.40, 1.79 |
| LO feedthrough, zero code (lo_feedthrough) | at most -35 dBc | -41.1 | -40.4 | -41.5 | yes | -41.5, -40.8, -42.0 |
| Power from both supplies, full code (power_full) | at most 180 mW (tt) | 159.3 | | | yes | 161.2 |
| Smallest rise between the pa codes (doherty_order) | at least 1 dB | 1.50 | 1.58 | 1.61 | yes | 1.84, 1.95, 1.65 |
| Tail-current overshoot on a code step (code_step_overshoot) | at most 5 % | 0.27 | | 1.66 | yes | 0.9, 1.4, 3.8 |
| Current peak after the step to zero (code_step_turnoff) | at most 105 % | 104.7 | | 107.3 | no, listed | 127, 116, 142 |
| Way 1's current error while ways 2 to 4 step (way_isolation) | at most 5 % | 0.96 | | 1.47 | yes | new |
| Tail current against LO amplitude, 100 mV to 190 mV (tail_current_lo) | at most 5 % | 2.2 | | 1.9 | yes | 3.3 to 4.3 over 70 mV to 130 mV |
| VTAIL loop ringing after a kick (bias_loop_stability_vtail) | at most 20 % | 9.7 | | 11.0 | yes | 7.9, 7.3, 9.8 |
| VBASE loop ringing after a kick (bias_loop_stability_vbase) | at most 20 % | 15.3 | | 18.2 | yes | 31.1, 21.8, 44.2 |
| VTAIL and VBASE loop phase margins, .ac (bias_loop_margin_vtail, _vbase) | at least 45 deg | 69.1, 66.0 | | 67.9, 62.5 | yes | new |
| Bias start-up after VDD ramps (bias_startup) | at most 300 ns | 110 | | 95 | yes | 209, 230, 188 |
| Driver offsets: way 2 on, way 1 on, way 1 off (driver_offset rows) | 35, 70, 35 to 75 ps | 39, 145, 43 | 37, 170, 41 | 38, 122, 38 | yes | new |
| Routed skew, CODE, row and TRSTN events (seq_code_skew, seq_row_skew, seq_reset_skew) | at most 35 ps | 19.6, 25.4, 25.0 (slow corner) | | | yes | new |
| Routed skew of the enables, worst event (seq_enable_skew) | at most 50 ps | 25.4 (slow corner) | | | yes | 680 |
| Sequencer testbench, failed checks (seq_failures) | 0 | 0 | | | yes | 0 |
| Termination drain or source to well, off and on (term_vdb) | at most 1.6 V | 1.08 | 1.00 | 1.19 | yes | 2.68, 2.45, 3.02 to the substrate, off |
| Termination junctions' largest forward bias, off and on (term_forward) | at most 0.3 V | 0.213 | 0.234 | 0.226 | yes | new |

The two termination rows come from a later rfout_term bench run (signoff sim, schematic, tt,
ss_hot, ss_cold and ff_cold). The termination is a stack of three sg13_lv_nmos between two DC
blocks, each device in an isolated p-well of its own. Two MIMs tie each well to its drain and
source so that it follows its channel at 29.5 GHz, and each deep n-well is held at VDD through
20 kohm. Off, the stack sits at VDD and the wells 0.6 V lower, and on both sit at VSS. With the
ways at 1.27 times their full-code currents (14.97 dBm into 50 ohm at ff_cold, 0.56 dB above the
pa bench's 14.41 dBm), every terminal pair of a stack device stays within the kit's 1.6 V (the
largest is 1.47 V, gate to drain on at ff_cold), and the isolation junctions reach at most 1.60 V
and 2.27 V of reverse bias. The wells raise the off capacitance at RFOUT from 19.3 fF to 33.7 fF
(tt), so xc1 grew from 111.0 fF to 115.5 fF, which holds the output with the termination off at
its earlier 13.49 dBm at tt (at 1.26 times the currents). The off loss is at most 0.076 dB (ss_cold), and on, the termination
reads 36 ohm at tt and 46 ohm at ss_hot.

ss_cold, testmode, test_exit, idle, sweep, the model and the EVM were not run on this design
outside the CI run. testmode and test_exit read 1.363 V and 1.364 V at tt on an earlier step of it
(way 1 from its schematic, before the per-way VTAIL and the buses), with detector_delta at
65.9 mV. At ff_cold the steps add 0.013 V to way 1's steady full-code Vce of 1.661 V, so the peak
is now set by the steady swing: ways 3 and 4 deliver 113 % and 131 % of 2/pi of their tails at
ff_cold and way 1's primary stands 38 degrees off resistive with the buses ahead of it. The swing
trade of ways 3 and 4 was not built in this landing.

The typical-corner model walk that built model/predistortion.csv for this design reads a
model_agreement of 0.058 dB at tt.

The crossings of signoff/crossed.toml, from the clean-clone CI run of b84cbcc (crossed's sign-off
finished; the run as a whole did not before this was written):

| Row | Limit | tt_capwcs_hbtbcs | ss_hot_capbcs | ff_cold_capwcs |
|---|---|---|---|---|
| pout_sat | at least 11 dBm | 13.74 | 11.39 | 13.85 |
| eff_backoff | at least 10 % | 22.0 | 13.8 | 20.7 |
| vce_peak | at most 1.6 V | 1.460 | 1.284 | 1.570 |
| lo_feedthrough | at most -35 dBc | -34.6 (listed) | -45.8 | -35.1 |

The block benches held every crossed row at all seven crossings: tail_current_lo 1.5 % to 3.0 %,
code_step_overshoot at most 1.5 %, VTAIL ringing at most 14.3 %, start-up at most 135 ns, buffer
phase margin at least 76 deg, TOUT settling error at most 0.034 mV, and all 16 co-simulated
sequencer steps (code_step_turnoff, which crossed does not judge, reads 102.9 % to 107.4 %).

## Error model and EVM

The EVM of a 64-QAM OFDM record can't be simulated on transistors in a CI run, so it comes from the
error model under model/ (its manual is model/README.md). The `model` bench walks the whole
amplifier up the Doherty code table through ten table rows, one of them at way 1's code 5, and
four held-out rows at the corner, reads every cell's tail current at full code, and runs .noise on
way 1's LO path. The model interpolates amplitude and phase against each row's drive, in which each
cell's own current counts, and the held-out rows, which the fit never sees, give model_agreement
(output power) and model_phase_agreement (AM-PM, at most 2 deg). The `evm` bench walks the
slow corner for each of three mismatch samples and lets its model play the amplifier. Codes and
phase pre-rotation come from the typical corner's table, model/predistortion.csv, which `make`
generates from a model walk at tt on the extracted array and sign-off compares with the committed
file. The phase modulator is ideal and the LO path's noise is added as phase noise, an estimate
because ngspice has no periodic noise analysis.

## Code steps

A code step must not raise any cell's Vce above its steady value, and the largest cause of that is
the combiner itself: on a step into full code ways 3 and 4, at the far end of the series chain,
take three to four LO periods to build their primary voltage while way 1's current rises in two,
and until they do way 1 sees the high load of the back-off states. The code drivers therefore turn
the ways on from the far end and turn way 1 off last, with offsets set by an rppd resistor and a
MIM in each driver's lag stage (circuit/code_driver.sp). The driver_lag bench prints them:

| Offset behind way 3 | tt | ss_hot | ss_cold | ff_cold | Row |
|---|---|---|---|---|---|
| way 2 on | 39 ps | 37 ps | 42 ps | 38 ps | at least 35 ps |
| way 1 on | 145 ps | 170 ps | 182 ps | 122 ps | at least 70 ps |
| way 1 off | 43 ps | 41 ps | 52 ps | 38 ps | 35 ps to 75 ps |

Every offset is larger than the routed skew of the sequencer's enables (at most 25.4 ps, seq_flow),
and every driver has the same input stage, so the routing alone sets that skew. The benches apply
the routed skew in both orders in one run: ways 1 and 2 ahead of ways 3 and 4 first, then behind
(pa from the middle of its state 5, testmode from the middle of step 6, test_exit from its second
entry).

Each cell also has a dummy switch, 0.9 of its tail switch's width, on its emitter node. Its gate is
the complement of the switch gate, from the driver's lag node through two small stages into a
slewing stage of its own, so it turns on with the switch's turn-off and takes back the channel
charge that the switch gives out. Its turn-off is ten to twenty times slower, so the charge it
releases as the cell turns on leaks out over about a nanosecond instead of adding to the turn-on
current.

A code reaches the cells 0.65 ns (tt) to 0.85 ns (ss_hot, way 1) after its edge, through the
sequencer, the drivers and their lags, and the benches read each state after that: pa's states
last 40 LO periods and are read over their last 6, and the sweep's 32. The model walk's states
last 22 periods with its state marker 12 periods behind the code edges, so each code is read 28 to
34 periods after its edge; that suits only its small steps, because the next code's switch gates
start to move within 0.2 ns of their edge (in pa the same lag read the full state's VCC power 4 %
low).

`make steps` runs every step of the code table up and down (17 rows), way 1's binary carries up
and back, and a seeded stream of 30 table codes at tt and ff_cold, with the code skew flipped
halfway, and keeps sign-off's summary in results/steps.txt and each finished run's figures
(every state's codes and largest Vce) in results/steps/, failures included. It is not a CI bench.
Recorded on commit c024fad:

| Run | tt | ff_cold |
|---|---|---|
| steps_up, zero to full | 1.419 V, no state over 1.6 V | 1.661 V, 4 states over (m 13/16 to 1) |
| steps_down, full to zero | 1.446 V (the first, full state) | 1.714 V, 5 states over (the first, full state and m 15/16 to 3/4) |
| steps_carry, way 1's carries | 1.411 V, none over | did not finish within sign-off's 30 minutes |
| steps_stream, 30 table codes | did not finish within 30 minutes | did not finish within 30 minutes |

At ff_cold every state over 1.6 V is a high code, and each reads within 0.05 V of the state
before it: the peak follows the steady swing, not the steps. The three runs that did not finish
shared the machine's eight cores with the typical-corner model walk; the benches now have 60
minutes each.

## Test sequencer

logic/sequencer.sv passes CODE to the cell enables in mission mode and, with TEST high, terminates
RFOUT and steps each way through four rows of the code table, holding each for 16 TCLK cycles with
that way's detector selected. One code flag decides whether CODE reaches the enables: TEST high or
TRSTN low sets it asynchronously, and it clears only at the TCLK edge that ends the exit. Each
enable is a registered row bit and one gate, row | (CODE & !flag), so while the flag is set the
enables come only from the test rows and change only at TCLK edges. TRSTN clears the rows at the
next TCLK edge; with TCLK stopped a chain of 48 delay cells behind TRSTN clears them after 12 ns to
33 ns. The conditions of use are in the datasheet's Operating conditions.

`seq_bench` (tools/seq_bench.sh) runs an Icarus testbench that compares the RTL with an independent
reference model at every input change and every edge, over 14 cases: power-up with TEST high and
TCLK stopped, CODE pass-through, the whole sequence, TEST rising with CODE at full, TCLK stopped
right after TEST rises, TEST falling during entry, TEST rising during exit, a TEST glitch with
TCLK stopped, CODE changing while TEST is high, TEST falling in the middle of a row, TCLK stopping,
TRSTN during a full row with TCLK running and stopped, and reset released with TEST high. One rule
judges them all: no enable may be high while the termination is off, unless the model's flag is
clear. A separate reset test counts outputs left unknown with TCLK running and stopped. Three
planted slips (a hold one cycle short, EXIT back into ROWS, TEST falling in ENTRY straight to
MISSION) each make it fail.

`seq_flow` (tools/seq_flow.sh, design files in logic/flow/) runs the kit's stock OpenROAD flow to
a routed GDS with TCLK at 200 MHz, CORNERS = slow fast and a 5 % derate, times each corner alone in
OpenSTA, and reports the routed skew of the enables per event on like edges, with each way's
arrival range: 19.6 ps for a CODE step, 25.4 ps for a row step and 25.0 ps at a TRSTN assertion
(slow corner; 8.2, 8.8 and 8.3 ps at the fast corner), against the 35 ps of the smallest driver
offset.

## Bench run times

The run times of this design were not measured in a clean-clone CI run when this was written. In
the runs that built it, with up to ten runs sharing eight cores, a pa run took 600 s to 730 s at a
1 ps step bound (731 s to 890 s at 0.5 ps), and the typical-corner model walk about 26 minutes. array_main's code-step row takes about
5 minutes a corner on Magic's finger-by-finger extraction at tt, ss_hot and ss_cold, and went past
30 minutes at ff_cold in the first clean-clone CI run of this landing (c024fad), so the bench now
has 90 minutes; on the merged extraction all four corners take 161 s. The make steps runs took 15
minutes to over 30.

The pa bench is about twice as long per run as before this landing (9.6 ns against 6.5 ns, with
more devices), the dead-way fault now runs vcc_step (5.7 ns) instead of testmode (16.6 ns), and
crossed runs pa at three crossings instead of seven. The clean-clone CI run of 55cf082 took 444
CPU-minutes and 85 minutes on 8 cores; this landing's total is expected to be higher, and CI now
runs the crossings' and array_main's sign-off beside the model walk, to keep the wall time down. The counted budget
and the cuts toward 200 CPU-minutes are left for the CI rework.

The lo_zero bench holds zero code for 1.5 ns (44 LO periods) and reads its last 6. Its runs took
the CPU-minutes below while it was built, one thread a run with at most two runs at once, timed
around `signoff sim` at one corner each.

| Corner | CPU-minutes |
|---|---|
| tt | 1.7 |
| ss_hot | 1.7 |
| ss_cold | 2.4 |
| ff_cold | 1.5 |

With each way's primary saved as well, the four corners took 8.5 CPU-minutes in one run, and 8.6
with either LO fault planted. The rows lo_leakage and lo_quadrature share those four runs, and the
neutralisation and way-2 LO faults take four runs each, in place of pa at four corners (10 to 15
CPU-minutes a run) and three EVM model walks (about 25 CPU-minutes each).

## Layout

![array_main, the drawn main-way array](doc/img/array_main.png)

`make layout` draws way 1's array (array_main) with tools/layout_array_main.py: the kit's
npn13G2 cell from sg13g2_pr.gds, MOS and MIM devices from the kit's KLayout PCells, placed with
gdstk. The cells sit in one row, dummy, u6 u4 u2 u0 b2 b0 b1 u1 u3 u5, dummy, so the binary cells
are in the middle and the unary cells alternate sides. Each cell is a mirrored pair with its two
neutralisation capacitors crossed between the halves, the collector buses run on TopMetal1 and the
base buses on Metal3, and the tail switches, the tail sources, VTAIL and VSS run underneath. Every
cell's dummy switch is drawn in two halves, one either side of its tail switch, with every strip
on the tail line; its gates are joined on Metal4 and led to the complement code line gb<k> on
Metal3 at the bottom edge. The collector buses are fed at their centre, where their labels sit.
The block is 365 um by 43 um (15,650 um2) with 1.41 pF of extracted wiring. signoff/array_main.toml
holds it to KLayout DRC, LVS against circuit/array_main.sp and Magic extraction, and to its own
row, the code-step overshoot of way 1's tail current on the extraction. Its planted fault lands
every cell's bp neutralisation capacitor on its own side's collector bus, which LVS catches.

The whole-amplifier benches simulate the extraction with each MOS's fingers merged back into one
multi-finger device and selft = 0 on the npn lines (tools/merge_fingers.py, run by make), because
Magic's finger-by-finger netlist made every run two to three times slower. Every extracted
capacitor is kept.

Magic extracts no inductance. make writes beside the extraction a netlist in which each collector
bus is a ladder of four coupled sections a half from the centre feed (tools/bus_ladder.py), with
values estimated from the strip's geometry: 40.5 pH and K = 0.607 a section, from the flat-strip
self and mutual inductance of 2.2 um TopMetal1 6.6 um apart. signoff takes only kit devices,
resistors and capacitors in an extraction, so the benches cannot simulate that ladder, and the top
level carries its difference mode at way 1's feed instead: 14.1 pH a side (35.7 pH less 21.6 pH of
mutual, the share of the ladder that the cells see weighted by their tail width), as a pair coupled
at -0.995, which leaves 0.04 pH in common mode. Fed from one end, the same estimate gives 119 pH a
side. The common mode returns through VSS under the array, which the strip estimate leaves out, and
it must stay small: left at 14.1 pH a side it resonated with the collectors at 57.6 GHz, near
2 f0, which raised way 1's steady Vce to 1.67 V at ff_cold and made the array oscillate there once
the LO stopped (doc/failures.rst). The item stays pending with a reason starting 'tool:'.

The drawn wiring couples each base to the opposite collector by about 2.1 fF a side, which acts as
neutralisation, so the unary cells' neutralising MIMs are 1.485 um a side against the schematic
cells' 1.61 um (the binary cells' are at the 1.145 um minimum). Before the trim way 1 was
over-neutralised and set the zero-code leakage: -34.6 dBc at the crossing tt_capwcs_hbtbcs, where
the MIMs run large and C_bc small, and -38.3 dBc after it (pa bench, signoff sim).

## Use

Set-up and the main job, from a clone (a Python venv is made under build/ on first use):

    make typ

The tests, as CI runs them:

    make check

`make typ` builds the logic, the bench codes and way 1's extraction, runs the whole amplifier at tt
through the Doherty code table (one ngspice run of about 10 minutes, with the elapsed time printed
every minute), and prints a table of each row's amplitude, its four way codes, output power and
collector efficiency, which it also keeps in results/typ.txt. `make check` runs the tests without
simulating; in a fresh clone with an empty HOME it took 28 s, most of it making the venv. Every target runs its benches through `signoff sim`, and typ,
corners, mismatch, blocks, crossed and testmode copy the rows' values into results/:

| Target | Runs |
|---|---|
| make typ | sweep bench at tt |
| make corners | pa bench at the four locked corners |
| make mismatch | pa bench at tt with five fixed mismatch samples |
| make blocks | every block bench at the four locked corners |
| make crossed | the block benches and pa at the seven crossings of signoff/crossed.toml |
| make testmode | seq_cosim and testmode at tt |
| make steps | every code step up and down, way 1's carries and a code stream at tt and ff_cold, recorded in results/steps.txt and results/steps/ |
| make model | the error model's walk and fit at the four locked corners (model_agreement) |
| make evm | the EVM at ss_hot over three mismatch samples |
| make schematic | pa, idle and model at the four corners with way 1 from its schematic, recorded in results/schematic/ |
| make record | copies a finished sign-off run's figures into results/signoff/ (RUN=folder) |
| make datasheet | writes doc/datasheet.md and its plots from results/ |
| make layout | draws array_main, then signs it off (signoff/array_main.toml) |
| make tables | the gm/ID and fT tables of npn13G2 and sg13_lv MOS in build/tables |

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). CI
builds everything from source, runs the tests, runs `signoff run` whole on each configuration in
signoff/ and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list. It also needs ngspice 45 with XSPICE and
the Icarus shim of d_cosim, Icarus Verilog, KLayout, the IHP SG13G2 kit under PDK_ROOT, and
Python 3.11 with gdstk from PyPI.

| Configuration | Kind | Holds |
|---|---|---|
| signoff/godohertyarray.toml | models | every locked row and the project's rows, way 1 from its extraction |
| signoff/array_main.toml | analog | the drawn array: DRC, LVS, extraction and its code-step row |
| signoff/crossed.toml | models | the crossings beyond the locked corners, with rows of their own |

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a file; leaf cells are listed in the sign-off configurations |
| logic/ | the test sequencer (SystemVerilog), its generated test rows, testbench (tb/) and flow set-up (flow/) |
| model/ | the error model, the OFDM signal and EVM measurement, and the generated predistortion table |
| benches/ | ngspice decks, their post scripts, the shared fixture and the generated code stimulus |
| tools/ | device tables, code table, stimulus and layout generators, the finger merge, the sequencer's bench and flow scripts, record and datasheet |
| tests/ | the project's tests, their inputs (cases/) and the planted faults |
| doc/ | design review, design failures, attempts on unmet rows, datasheet |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| results/ | records of sign-off runs for the datasheet (make record, make schematic) |
