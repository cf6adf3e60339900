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

The figures come from the spec stage of `signoff run` on commit eaf3fdd (signoff/godohertyarray.toml
with `--only spec`, 7 cores), which results/signoff/ records and doc/datasheet.md sets out. The rows
that existed before it read the same as in the clean-clone CI run of be00357. Every
whole-amplifier figure simulates way 1's array, the one drawn block, from its extracted layout
(Magic capacitance) and every other block from its schematic, and the block benches are schematic
(sign-off's reports call all of these schematic rows, because the configuration is of kind models).
model_agreement and evm are figures of the error model, built from transistor walks of that run,
and the sequencer's rows come from its RTL in Icarus and its routed netlist in OpenSTA. Rows that
are not met stand in signoff/pending with their reasons, and their attempts are in
doc/attempts.rst.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Met |
|---|---|---|---|---|---|---|
| Saturated output power (pout_sat) | at least 11 dBm | 13.50 | 11.29 | 12.23 | 14.96 | yes |
| Collector efficiency, 11.5 dB back-off (eff_backoff) | at least 10 % | 18.9 | 13.4 | 16.1 | 23.3 | yes |
| Peak Vce of any cell, code steps included (vce_peak) | at most 1.6 V | 1.61 | 1.40 | 1.45 | 1.79 | no, listed |
| Peak Vce over the test-mode states (vce_peak_testmode) | at most 1.6 V | 1.57 | 1.39 | 1.43 | 1.77 | no, listed |
| LO feedthrough, zero code (lo_feedthrough) | at most -35 dBc | -41.5 | -40.8 | -40.7 | -42.0 | yes |
| Power from both supplies, full code (power_full) | at most 180 mW (tt) | 161.2 |  |  |  | yes |
| Detector reading, full minus zero code (detector_delta) | at least 50 mV | 113 | 52 | 86 | 148 | yes |
| Smallest rise between the pa codes (doherty_order) | at least 1 dB | 1.84 | 1.95 | 1.86 | 1.65 | yes |
| Smallest rise over the 17-row sweep (doherty_sweep) | at least 0.2 dB | 0.45 |  |  |  | yes |
| Output swing after an LO burst stops (array_stability) | at most 1 mV | 0.020 | 0.002 | 0.006 | 0.256 | yes |
| Collector efficiency at full code (stretch) (eff_sat_stretch) | 25 % | 18.6 | 12.6 | 15.4 | 23.4 | stretch |
| LO feedthrough, zero code (stretch) (lo_feedthrough_stretch) | -40 dBc | -41.5 | -40.8 | -40.7 | -42.0 | stretch |
| Tail-current overshoot on a code step (code_step_overshoot) | at most 5 % | 0.9 | 1.4 | 0.6 | 3.8 | yes |
| Current peak after the step to zero (code_step_turnoff) | at most 105 % | 127 | 116 | 121 | 142 | no, listed |
| VTAIL loop ringing after a kick (bias_loop_stability_vtail) | at most 20 % | 7.9 | 7.3 | 8.7 | 9.8 | yes |
| VBASE loop ringing after a kick (bias_loop_stability_vbase) | at most 20 % | 31.1 | 21.8 | 24.3 | 44.2 | no, listed |
| Bias start-up after VDD ramps (bias_startup) | at most 300 ns | 209 | 230 | 187 | 188 | yes |
| Detector settling (detector_settling) | at most 1 ns | 0.73 | 0.84 | 0.83 | 0.63 | yes |
| Termination Vds, off, full power (term_vds) | at most 1.6 V | 1.16 | 1.04 | 1.04 | 1.35 | yes |
| Termination drain to substrate, off (term_vdb) | at most 1.6 V | 2.68 | 2.45 | 2.45 | 3.02 | no, listed |
| Termination off-state loss (term_off_loss) | at most 0.3 dB | 0.027 | 0.029 | 0.032 | 0.023 | yes |
| Peak Vce, test exit and reset with RFOUT open (test_exit_vce) | at most 1.6 V | 1.58 | 1.44 | 1.48 | 1.73 | no, listed |
| Smallest VCC step of a way raised to code 8 (way_current_step) | at least 1 mA | 1.92 | 1.59 | 1.82 | 2.09 | yes |
| Tail current against LO amplitude (tail_current_lo) | at most 5 % | 3.3 | 2.1 | 2.1 | 4.3 | yes |
| Test buffer phase margin, 1 pF and 20 pF (buffer_phase_margin) | at least 45 deg | 75 to 93 over corners and loads |  |  |  | yes |
| LO feedthrough, five mismatch samples at tt (lo_feedthrough_mismatch) | at most -35 dBc | -39.3 (worst sample) |  |  |  | yes |
| Model against transistors at the held-out codes (model_agreement) | at most 0.5 dB | 0.10 | 0.34 | 0.15 | 0.12 | yes |
| EVM, 64-QAM OFDM, 10.7 dB PAPR, 300 MHz, model (evm) | at most -25 dB (ss_hot, 3 samples) |  | -31.9 (worst sample) |  |  | yes |
| Sequencer testbench, failed checks (seq_failures) | 0 | 0 |  |  |  | yes |
| Sequencer outputs unknown after reset (seq_reset_unknowns) | 0 | 0 |  |  |  | yes |
| Routed sequencer, setup slack at slow and fast (seq_setup_slack) | at least 0 ns | 0.507 |  |  |  | yes |
| Routed sequencer, hold slack at slow and fast (seq_hold_slack) | at least 0 ns | 0.125 |  |  |  | yes |
| Routed sequencer, routing DRC and antenna violations (seq_route_violations) | 0 | 0 |  |  |  | yes |
| Routed skew of the enable and select outputs (seq_enable_skew) | at most 50 ps | 680 (slow corner) |  |  |  | no, listed |

With way 1 from its schematic instead (`make schematic`, recorded in results/schematic/), the pa
bench reads 11.81, 9.98, 10.15 and 13.78 dBm at tt, ss_hot, ss_cold and ff_cold, and 8.2 % of
back-off efficiency at tt. Way 1's transformer primary and base tank were retuned for the drawn
array's wiring capacitance (doc/failures.rst), so only the extracted array meets the power rows,
and the extraction is what sign-off simulates.

In the clean-clone CI run of be00357, signoff/array_main.toml passed whole (DRC, LVS, extraction,
its planted layout fault), and the code-step overshoot of way 1's extracted array alone reads
0.73 %, 0.33 %, 1.17 % and 1.43 % at tt, ss_hot, ss_cold and ff_cold (at most 5 %). The two planted
circuit faults of signoff/godohertyarray.toml were caught in that run: with way 4's tail sources dead its VCC step reads -0.40 mA to -0.02 mA
over the corners (way_current_step), and with the neutralisation capacitors of every peaking-way
cell on their own side LO feedthrough reads -31.9 dBc at ff_cold. The two faults added since were
run by hand on a patched copy with `signoff sim`: with way 2 taking its LO pins crossed, the EVM
reads -12.3 dB and -12.9 dB over two mismatch samples at ss_hot, and with the test rows' hold one
cycle short the sequencer's testbench counts 83 failures. CI runs all five through sign-off's fault
check. In the CI run of cae4792 the way-2 fault's walk at ss_hot sample 3 stopped with 'timestep
too small', so sign-off counted no catch for it, and it stands in signoff/pending as a miss.

The crossings of signoff/crossed.toml, from the CI run of be00357 (slow and cold with both supplies
low is the locked ss_cold):

| Row | Limit | ff_hot_low | tt_capwcs_hbtbcs | tt_capbcs_hbtwcs | ss_hot_capbcs | ff_cold_capwcs | tt_vcc_high_vdd_low | tt_vcc_low_vdd_high |
|---|---|---|---|---|---|---|---|---|
| pout_sat | at least 11 dBm | 13.78 | 14.03 | 12.39 | 11.17 | 14.56 | 13.72 | 13.22 |
| eff_backoff | at least 10 % | 21.0 | 21.1 | 15.3 | 13.2 | 21.9 | 18.5 | 19.0 |
| vce_peak | at most 1.6 V | 1.59 | 1.64 | 1.56 | 1.40 | 1.76 | 1.70 | 1.52 |
| lo_feedthrough | at most -35 dBc | -43.2 | -35.2 | -49.9 | -45.9 | -35.7 | -41.7 | -41.5 |
| code_step_overshoot | at most 5 % | 1.1 | 4.9 | 0.5 | 2.5 | 2.3 | 0.8 | 1.7 |
| tail_current_lo | at most 5 % | 4.1 | 3.6 | 2.9 | 2.1 | 4.3 | 3.7 | 2.8 |

Peak Vce misses at three crossings, for the reasons that it misses at tt and ff_cold. LO
feedthrough comes within 0.3 dB of its limit where the cap and HBT corners cross, because the
neutralising MIMs follow the cap corner and C_bc the HBT corner. Every block bench (test buffer,
detector, termination, bias loops, sequencer co-simulation, TOUT settling) holds at every
crossing.

Each way's share of its fundamental current, tuning, trough forward bias and steady Vce are printed
by the pa bench at every corner. At ff_cold ways 3 and 4 deliver 112 % and 126 % of 2/pi of their
tails, way 1 sees a higher load and swings 1.37 V differential, and its steady Vce is 1.54 V, which
with the code steps gives the 1.79 V above.

## Error model and EVM

The EVM of a 64-QAM OFDM record can't be simulated on transistors in a CI run, so it comes from the
error model under model/ (its manual is model/README.md). The `model` bench walks the whole
amplifier up the Doherty code table through nine table rows and four held-out rows at the corner,
reads every cell's tail current at full code, and runs .noise on way 1's LO path. The model
interpolates amplitude and phase against each row's drive, in which each cell's own current counts,
and the held-out rows, which the fit never sees, give model_agreement. The `evm` bench walks the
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
last 40 LO periods and are read over their last 6, the sweep's 32, the model walk's 34.

`make steps` runs every step of the code table up and down (17 rows), way 1's binary carries up
and back, and a seeded stream of 30 table codes at tt and ff_cold, with the code skew flipped
halfway, and records the largest Vce of each state in results/steps.csv, failures included. It is
not a CI bench.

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

Wall time of each ngspice run in the sign-off stage of the CI run of be00357, one thread a run and eight
runs at once, with simulated time for the whole-amplifier benches. The sign-off stages took 324 s
(array_main, spec), 512 s (crossed, spec), 1770 s (godohertyarray, spec) and 1371 s
(godohertyarray, faults, which runs testmode with way 4 dead and pa with the neutralisation slip at
every corner); the whole CI run took 70 minutes. testmode, test_exit and sweep are over the plan's
10 minutes a run; testmode's start and code-8 rows were lengthened so that VTAIL settles before
they are read (doc/failures.rst).

The model, evm, seq_flow and seq_bench times come from the spec stage of the recorded run of
eaf3fdd (2962 s on 7 cores, with a schematic run sharing the machine for its last 18 minutes).

| Bench | Simulated | Runs | Time a run (s) |
|---|---|---|---|
| pa | 6.5 ns | 4 corners, 5 mismatch samples, 7 crossings | 310 to 436 |
| sweep | 12.6 ns | tt | 702 |
| testmode | 16.1 ns | 4 corners | 780 to 1102 |
| test_exit | 8.3 ns | 4 corners | 455 to 643 |
| idle | 4.0 ns | 4 corners | 148 to 216 |
| code_step | 3.4 ns | 4 corners, 7 crossings; 4 corners on array_main | 52 to 70; 272 to 316 |
| bias_loops | 0.92 us | 4 corners, 7 crossings | 49 to 60 |
| cell_tail | 10.8 ns in 5 runs | 4 corners, 7 crossings | 27 to 38 |
| seq_cosim | | 4 corners, 7 crossings | 18 to 28 |
| detector | | 4 corners, 7 crossings | 11 to 17 |
| rfout_term | | 4 corners, 7 crossings | 16 to 19 |
| tout_settle | | 4 corners, 7 crossings | 7 to 10 |
| buffer_loop | .ac | 4 corners and 7 crossings, 2 loads | under 2 |
| model | 11.8 ns and a .noise | 4 corners, and tt once more in the build for model/predistortion.csv | 680 to 951 |
| evm | as model, and the EVM in Python | ss_hot, 3 mismatch samples | 649 to 678 |
| seq_flow | | once | 271 |
| seq_bench | | once | under 5 |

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
level carries its equivalent at way 1's feed instead: 35.7 pH a side with K = 0.607, the share of
the ladder that the cells see weighted by their tail width. Fed from one end, the same estimate
gives 119 pH a side. The item stays pending with a reason starting 'tool:'.

## Use

Set-up and the main job, from a clone (a Python venv is made under build/ on first use):

    make typ

The tests, as CI runs them:

    make check

`make typ` runs the whole amplifier at tt through the Doherty code table and prints output power
and collector efficiency per code. Every target runs its benches through `signoff sim`, and typ,
corners, mismatch, blocks, crossed and testmode copy the rows' values into results/:

| Target | Runs |
|---|---|
| make typ | sweep bench at tt |
| make corners | pa bench at the four locked corners |
| make mismatch | pa bench at tt with five fixed mismatch samples |
| make blocks | every block bench at the four locked corners |
| make crossed | the block benches and pa at the seven crossings of signoff/crossed.toml |
| make testmode | seq_cosim and testmode at tt |
| make steps | every code step up and down, way 1's carries and a code stream at tt and ff_cold, recorded in results/steps.csv |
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
