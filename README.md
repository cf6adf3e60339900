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

The LO is driven with a square wave of 0.45 V a side from 50 ohm, with 8 ps 10-90 edges, LOQP a
quarter period ahead of LOIP. Its fundamental is 0.50 V a side, 1.0 dBm available differential
(computed from the waveform of benches/lib/lo.inc). Saturated output power at ss_hot is met only
with this drive, and a sine of 0 dBm available misses it. Way 1's array is drawn, and every
whole-amplifier bench simulates its extraction.

## Results

Way 1's collector buses carry their difference mode alone (see Layout), which took way 1's steady
full-code Vce at ff_cold from 1.66 V to 1.52 V and stopped a 57.6 GHz oscillation of the array
after the LO stops. The termination's devices sit in isolated p-wells, and in test mode it switches
a MIM onto the combiner's first shunt arm, so RFOUT open at its pad still sees the load that the
combiner is tuned for. The enables take the clear with TCLK stopped from a buffer tree of their
own (see Test sequencer). Way 1's unary neutralising MIMs are trimmed for the drawn wiring's own
coupling, way 2's detector couplers are larger, and the model has a node at way 1's code 5 and a
phase-agreement row.

The figures below come from the clean-clone CI run of 98c0326 (`bash .ci/run` in a fresh clone
beside ../shared with an empty HOME, 8 cores): godohertyarray ended SIGNOFF OPEN with
code_step_turnoff, trstn_clear_vce_lead150 and trstn_clear_vce_lead900 its only failures, all on
the pending list, crossed ended SIGNOFF OPEN with trstn_clear_vce_lead900 its only failure, on the
list, and array_main ended SIGNOFF PASS. Every whole-amplifier bench simulates way 1 from its
extraction; sign-off's reports call every row of the kind models configuration schematic all the
same. The model and evm rows come from the error model, the rest from transistors. Rows that are
not met stand in signoff/pending with their reasons, and their attempts are in doc/attempts.rst
and doc/failures.rst. Test mode's benches load RFOUT with a 30 fF pad.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Met |
|---|---|---|---|---|---|---|
| Saturated output power (pout_sat) | at least 11 dBm | 13.45 | 11.17 | 12.16 | 14.81 | yes |
| Collector efficiency, 11.5 dB back-off (eff_backoff) | at least 10 % | 19.9 | 13.5 | 16.5 | 24.6 | yes |
| Peak Vce of any cell, code steps and both skew orders (vce_peak) | at most 1.6 V | 1.39 | 1.18 | 1.29 | 1.57 | yes |
| Peak Vce over the test-mode states (vce_peak_testmode) | at most 1.6 V | 1.36 | 1.23 | 1.24 | 1.57 | yes |
| Peak Vce after TEST falls and after TRSTN falls (test_exit_vce) | at most 1.6 V | 1.35 | 1.23 | 1.23 | 1.55 | yes |
| Peak Vce, TRSTN clear with TCLK stopped, routed and reversed (trstn_clear_vce, _reversed) | at most 1.6 V | | | | 1.546, 1.549 | yes |
| The same with ways 3 and 4 ahead by 0.15 ns and 0.9 ns (trstn_clear_vce_lead150, _lead900) | at most 1.6 V | | | | 1.693, 1.699 | no, listed |
| Peak Vce from 1 ns over a busy code history ending in a step from zero to full, two LO phases (vce_history, _late) | at most 1.6 V | | | | 1.577, 1.576 (signoff sim, not yet in CI) | yes |
| LO feedthrough, zero code (lo_feedthrough) | at most -35 dBc | -48.9 | -47.7 | -47.5 | -48.3 | yes |
| LO feedthrough, five mismatch samples at tt (lo_feedthrough_mismatch) | at most -35 dBc | -45.8 to -50.7 | | | | yes |
| Power from both supplies, full code (power_full) | at most 180 mW (tt) | 159.4 | | | | yes |
| Smallest detector reading, full less zero code (detector_delta) | at least 50 mV | 108.7 | 60.6 | 90.2 | 144.0 | yes |
| EVM, three mismatch samples at ss_hot (evm, model) | at most -25 dB | | -33.7, -32.3, -29.9 | | | yes |
| Model against transistors, power (model_agreement) | at most 0.5 dB | 0.19 | 0.29 | 0.29 | 0.05 | yes |
| Model against transistors, phase (model_phase_agreement) | at most 2 deg | 0.90 | 0.20 | 0.76 | 1.40 | yes |
| Smallest rise between the pa codes (doherty_order) | at least 1 dB | 1.60 | 1.69 | 1.66 | 1.41 | yes |
| Smallest rise over the code sweep (doherty_sweep) | at least 0.2 dB (tt) | 0.57 | | | | yes |
| RFOUT swing after an LO burst stops, full code (array_stability) | at most 1 mV | 0.020 | 0.002 | 0.007 | 0.234 | yes |
| Current peak after the step to zero (code_step_turnoff) | at most 105 % | 104.8 | 103.4 | 107.4 | 107.5 | no, listed |
| Tail-current overshoot on a code step (code_step_overshoot) | at most 5 % | 0.21 | 0.30 | 0.04 | 1.49 | yes |
| Way 1's current error while ways 2 to 4 step (way_isolation) | at most 5 % | 0.93 | 0.48 | 0.72 | 1.46 | yes |
| Zero-code LO at RFOUT (lo_leakage) | at most -24 dBm | -35.5 | -36.4 | -35.4 | -33.6 | yes |
| Worst way's zero-code primary against its base swing (lo_neutralisation) | at most -22 dB | -36.5 | -37.9 | -36.4 | -35.3 | yes |
| LO phase error of ways 2 to 4 (lo_quadrature) | at most 25 deg | 9.3 | 11.7 | 12.2 | 7.3 | yes |
| Termination, drain or source to well, off and on (term_vdb) | at most 1.6 V | 1.15 | 1.04 | 1.04 | 1.32 | yes |
| Termination junctions' largest forward bias (term_forward) | at most 0.3 V | 0.164 | 0.199 | 0.170 | 0.181 | yes |
| Termination's loss when off (term_off_loss) | at most 0.3 dB | 0.075 | 0.081 | 0.082 | 0.072 | yes |
| Way 4's VCC step at code 8, normal mode (way_vcc_step) | at least 1 mA | 1.75 | 1.83 | 1.70 | 1.69 | yes |
| Smallest VCC step at code 8, test mode (way_current_step) | at least 1 mA | 1.10 | 1.17 | 1.02 | 1.29 | yes |

The other rows of signoff/godohertyarray.toml were met as well: the termination's other ratings
(term_vds, term_vgd, term_vgs, term_vgb at most 1.41 V, the isolation junctions at most 1.50 V and
2.28 V of reverse bias), the bias loops' ringing (at most 18.2 %), phase margins (at least 62.5
deg) and start-up (at most 126 ns), tail_current_lo (at most 2.2 %), the driver offsets, the
sequencer's rows (no failures, 26.0 ps of routed skew at worst, 15.2 ps for the clear with TCLK
stopped, 0.099 ns of hold slack), the test buffer's phase margin (at least 74.8 deg) and settling,
and the detector's settling (at most 0.84 ns). All six planted faults were caught.

At ff_cold the largest pa state reads 1.574 V. vce_peak_testmode reads 1.574 V there and
test_exit_vce 1.553 V, in way 1's full row with RFOUT open at its pad and the termination on. When
TRSTN clears a full row with TCLK stopped, the peak is 1.546 V, way 3's about 0.4 ns after the clear
in a rerun of the deck that kept its waveforms, against 1.435 V in the held row. With ways 3 and 4
stopped 0.15 ns or more ahead of ways 1 and 2, which the clear as built no longer does, way 2's
cells reach 1.69 V, so those two rows stay listed.

The crossings of signoff/crossed.toml, from the same run: pa at tt_capwcs_hbtbcs read 13.86 dBm,
22.0 %, 1.383 V and -38.07 dBc; at ff_hot_high (ff, 85 C, both supplies high) vce_peak_testmode
read 1.515 V, test_exit_vce 1.537 V and trstn_clear 1.496 V in both orders (1.579 V with a
0.15 ns lead, 1.652 V with 0.9 ns, listed); the block rows held at their worst crossings
(tail_current_lo at most 3.0 %, code_step_overshoot at most 1.35 %, VTAIL ringing at most 14.3 %,
start-up at most 135 ns, seq_cosim 16 of 16), and the buffer, TOUT, detector and termination rows
at all eight. array_main's own code-step row read at most 3.35 % overshoot (ff_cold) on Magic's extraction.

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

Every offset is larger than the routed skew of the sequencer's enables (at most 26.0 ps, seq_flow),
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
Recorded on commit 9c0cc0e, whose circuits are those of the CI run of d4b0c3e:

| Run | tt | ff_cold |
|---|---|---|
| steps_up, zero to full | 1.366 V, no state over 1.6 V | 1.559 V, none over |
| steps_down, full to zero | 1.451 V (the first, full state) | 1.570 V (the first, full state), none over |
| steps_carry, way 1's carries | 1.370 V, none over | 1.562 V, none over |
| steps_stream, 30 table codes | stopped at 11.7 ns with a time step too small in way 1's VTAIL replica | finished, but its record has two samples at one time, which the post refuses |

Every recorded step stays within 1.6 V, and at ff_cold the largest states are the high codes,
within 0.05 V of way 1's steady full-code Vce (1.52 V in pa): the peak follows the steady swing,
not the steps. The code stream has no figures on this design (doc/failures.rst).

The history benches (benches/history.sp and history_late.sp) check a jump from zero to full code
after a busy few nanoseconds. The enables come from the kit's a21o gates, whose inputs move with
30 ps edges, and ways 1 and 2 switch 17.5 ps (seq_flow's routed code skew at the slow corner)
ahead of ways 3 and 4. Full code is held for 2.99 ns from the operating point, then (32 16 0 0),
full, (47 39 32 0), full, zero and full again for 1.49 ns each, and history_late moves every code
edge a quarter LO period later. They run at ff_cold, where way 1's steady swing binds. In
`signoff sim` runs at ff_cold (way 1 extracted) the last step reads 1.566 V in both, within 1 mV
of the steady full-code Vce that follows it, and the largest state is the step from full code to
(32 16 0 0) at 1.577 V. A rerun of history's deck from that run folder, with the per-way
currents saved, gives the step's waveforms: way 1's collector current reaches 115 % of its settled value in the first
LO period after its cells turn on and 34 % in the next, and stays within 4 % of it from the fourth
period on, while its collectors stay below their steady full-code peak (1.715 V against 1.736 V).

## Test sequencer

logic/sequencer.sv passes CODE to the cell enables in mission mode and, with TEST high, terminates
RFOUT and steps each way through four rows of the code table, holding each for 16 TCLK cycles with
that way's detector selected. One code flag decides whether CODE reaches the enables: TEST high or
TRSTN low sets it asynchronously, and it clears only at the TCLK edge that ends the exit. Each
enable is a registered row bit and one gate, row | (CODE & !flag), so while the flag is set the
enables come only from the test rows and change only at TCLK edges. TRSTN clears the rows at the
next TCLK edge; with TCLK stopped a chain of 48 delay cells behind TRSTN clears them after 12 ns to
32 ns. The enables' registers take that clear from a tree of their own, an sg13g2_buf_16 driving
five sg13g2_buf_8 of eight registers each, whose nets repair leaves alone (logic/flow/preserve.tcl),
so they fall within the skew of the other events and the code drivers' offsets set the order of
the ways. Routing's own buffering of the shared clear net had left 875 ps between the enables,
enough for ways 1 and 2 to run on alone. The conditions of use are in the datasheet's Operating
conditions.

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
arrival range: 17.5 ps for a CODE step, 26.0 ps for a row step, 23.9 ps at a TRSTN assertion and
15.2 ps for the clear with TCLK stopped (slow corner; 7.3, 11.0, 10.6 and 10.5 ps at the fast
corner, clean-clone CI run of 98c0326), against the 35 ps of the smallest driver offset.

## Bench run times

The clean-clone CI run of 98c0326 took 102.2 minutes on 8 cores and 580.8 CPU-minutes (578.5 user
and 2.3 system, from `time bash .ci/run`), against 58.4 minutes and 351 CPU-minutes for d4b0c3e.
The history benches came after it. A history run takes about 28 minutes at ff_cold with few other
runs beside it, and in the clean-clone CI run of 65e5914 (108.8 minutes, 623.2 CPU-minutes) both
ran past the 30 minutes that sign-off then allowed them, so vce_history and vce_history_late gave
no value and godohertyarray ended SIGNOFF FAIL. They were its only failures that are not on the
pending list. Every other row of godohertyarray and crossed read as in the run of 98c0326, to
the last printed digit, and array_main ended SIGNOFF PASS again. The benches now have
60 minutes, and no CI run has been made since.
The 200 CPU-minutes of the plan are not reached, and on 2 cores the run would exceed CI's 120
minutes. The table gives the runs of each bench and the sum of their wall times in that run, read
from the run folders' file times, with more runs than cores at once for most of it, so the minutes
run above CPU time. Every whole-amplifier bench ran 1.4 to 2 times longer than in the run of
d4b0c3e. The termination's first-arm trim (two MIMs and a switch) and the crossing ff_hot_high
came in between; how much of the rise each caused, and how much is the load of the machine, was
not measured. The model walks, the EVM runs and the faults are not broken out.

| Configuration and bench | Runs | Minutes, summed | Longest run | Simulated |
|---|---|---|---|---|
| godohertyarray pa (4 corners, 5 mismatch samples at tt) | 9 | 95.0 | 13.4 | 9.6 ns |
| godohertyarray testmode | 4 | 78.3 | 22.2 | 16.6 ns |
| godohertyarray test_exit | 4 | 41.0 | 11.6 | 9.8 ns |
| godohertyarray way_isolation | 4 | 32.2 | 8.8 | 6.5 ns |
| godohertyarray idle | 4 | 22.9 | 6.3 | 4 ns |
| godohertyarray vcc_step | 4 | 22.4 | 6.8 | 5.7 ns |
| godohertyarray trstn_clear (ff_cold) | 1 | 21.5 | 21.5 | 8.9 ns |
| godohertyarray sweep (tt) | 1 | 16.4 | 16.4 | 18.5 ns |
| godohertyarray lo_zero | 4 | 11.3 | 3.8 | 1.5 ns |
| godohertyarray block benches (code_step, cell_tail, seq_cosim, bias loops, driver_lag, detector, termination, buffer) | 44 | 31.2 | 2.4 | |
| array_main code_step, Magic's extraction | 4 | 34.3 | 8.8 | 3.4 ns |
| crossed trstn_clear (ff_hot_high) | 1 | 23.8 | 23.8 | 8.9 ns |
| crossed testmode (ff_hot_high) | 1 | 16.9 | 16.9 | 16.6 ns |
| crossed test_exit (ff_hot_high) | 1 | 11.4 | 11.4 | 9.8 ns |
| crossed pa (tt_capwcs_hbtbcs) | 1 | 11.2 | 11.2 | 9.6 ns |
| crossed block benches | 48 | 36.1 | 4.6 | |

The rest is the build (venv, layout, extraction, tables), the model walks, the EVM runs, the faults
and the tests. testmode exceeds the plan's 10 minutes a run at every corner (up to 22.2), as do
trstn_clear (21.5 and 23.8, four cases each held from its own operating point), test_exit, pa and
the sweep. What the remaining minutes bought in the run of d4b0c3e: the five mismatch samples on pa (about 36 minutes)
would take about 9 on the zero-code bench, but the locked row names pa; testmode's start steps for
ways 2 to 4 still hold 15 TCLK quarters for VTAIL's settling from the step down (about 7 minutes
if they were cut to 10); the eight model walks (about 64 minutes) follow from the rows that the
model and EVM carry at four corners and three samples; and array_main's code-step row would take
about a fifth of its 26 minutes on the merged extraction (5.5 minutes for the four
corners in godohertyarray), which its configuration cannot name
(signoff extract checks the named view against its own extraction).

The whole-amplifier benches, the model walk, array_main's code-step runs and the steps benches
integrate trapezoidally at reltol 1e-3 with a 1 ps step bound (0.5 ps in idle and way_isolation),
in half the time of gear at reltol 1e-4. On pa that read within 0.02 dB and 4 mV of gear at all
four corners, and gear at 1 ps reads within 0.02 dB and 4 mV of gear at 0.5 ps; trap at a 0.5 ps
bound stopped at tt with a time step too small in way 1's VTAIL replica, so the half-bound check
of the trapezoidal setting itself could not be made. Gear at reltol 1e-3 damped pa's output by
0.16 dB and was not used. The model walk's state marker lags its code edges by 12 periods, which
took the walk from 15 ns to 11 ns; pa's states are not lagged (see Code steps).

In a fresh clone with an empty HOME, `make typ` took 8.2 minutes (7.7 CPU-minutes, the venv, the
layout, its extraction and the sweep), and `make check` 28 s, most of it making the venv. Its
table is in results/typ.txt.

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
through the Doherty code table (one ngspice run, about 8 minutes in all from a fresh clone, with
the elapsed time printed every minute), and prints a table of each row's amplitude, its four way codes, output power and
collector efficiency, which it also keeps in results/typ.txt. `make check` runs the tests without
simulating; in a fresh clone with an empty HOME it took 28 s, most of it making the venv. Every target runs its benches through `signoff sim`, and typ,
corners, mismatch, blocks, crossed and testmode copy the rows' values into results/:

| Target | Runs |
|---|---|
| make typ | sweep bench at tt |
| make corners | pa bench at the four locked corners |
| make mismatch | pa bench at tt with five fixed mismatch samples |
| make blocks | every block bench at the four locked corners |
| make crossed | the block benches, pa and the test-mode benches (testmode, test_exit, trstn_clear) at the eight crossings of signoff/crossed.toml |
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
