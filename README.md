# godohertyarray

godohertyarray is a four-way series Doherty digital power amplifier for the 29.5 GHz transmit path of
a 5G radio on IHP SG13G2. Four segmented arrays of npn13G2 switching pairs steer mirrored tail
currents with a constant-envelope LO. An amplitude code per way sets how many cells conduct, and a
series Doherty combiner of four transformers and three shunt capacitors sums the ways into 50 ohm
while modulating each way's load, so efficiency holds 11.5 dB below saturation. A test sequencer,
four detectors and a buffered test pin let a production tester check every way with DC readings.

```
 LOIP/LOIN ──┬─► lo_buffer 1 ─► base tank 1 ─► array_main (way 1, 26 mA) ─► T1 ┐
 (0 deg)     └─► lo_buffer 3 ─► base tank 3 ─► array_peak (way 3, 29 mA) ─► T3 │ series secondaries
 LOQP/LOQN ──┬─► lo_buffer 2 ─► base tank 2 ─► array_peak (way 2, 48 mA) ─► T2 ├─ C1, C2, C3 shunt ─► RFOUT
 (90 deg)    └─► lo_buffer 4 ─► base tank 4 ─► array_peak (way 4, 14.6 mA) ► T4 ┘   (50 ohm, test termination)
 IREF ─► bias_mirror ─► VTAIL (tail current sources), VBASE (base bias), detector and op-amp bias
 CODE1..4, TEST, TCLK, TRSTN ─► sequencer ─► code drivers ─► tail switches, detector select
 way k primary ─► detector k ─► test_mux ─► test_buffer ─► TOUT
```

## Results

Every figure comes from schematic simulation in ngspice; no layout is drawn yet. The pa figures
are from `make corners` (results/corners.csv), the sweep from `make typ` (results/typ.csv), and the
test-mode and idle figures from the sign-off run of a clean-clone CI run, and the buffer's phase
margin from `tools/sim.py benches/buffer_loop.sp` at each corner and load. The worst corner is
named beside its figure. The datasheet (doc/datasheet.md) has every corner, the crossed cap and HBT
corners and the mismatch samples.

| Requirement | Limit | tt | Worst locked corner | Met |
|---|---|---|---|---|
| Saturated output power | at least 11 dBm | 12.45 dBm | 9.21 dBm (ss_hot) | tt only |
| Collector efficiency, 11.5 dB back-off | at least 10 % | 16.6 % | 10.0 % (ss_hot) | yes |
| Peak Vce of any cell, code steps included | at most 1.6 V | 1.70 V | 1.99 V (ff_cold) | no |
| Peak Vce over the test-mode states | at most 1.6 V | 1.67 V | 1.94 V (ff_cold) | no |
| LO feedthrough, zero code | at most -35 dBc | -45.2 dBc | -43.2 dBc (ss_hot) | yes |
| LO feedthrough, five mismatch samples at tt | at most -35 dBc | -43.1 dBc (worst sample) | | yes |
| Power from both supplies, full code | at most 180 mW at tt | 142.5 mW | | yes |
| Detector reading, full minus zero code | at least 50 mV | 40 mV (way 2) | -13 mV (way 2, ss_hot) | no |
| Smallest rise between the pa bench's codes | at least 1 dB | 1.79 dB | 1.64 dB (ff_cold) | yes |
| Smallest rise over the 17-row code sweep | at least 0.2 dB | 0.53 dB | (tt only) | yes |
| Test buffer phase margin, 1 pF and 20 pF | at least 45 deg | 78 deg (20 pF) | 75 deg (20 pF, ff_cold) | yes |
| Output swing after an LO burst stops | at most 1 mV | 0.03 mV | 0.40 mV (ff_cold) | yes |
| Collector efficiency at full code (stretch) | 25 % | 14.5 % | 7.5 % (ss_hot) | no |

The detector readings come from 1.3 ns test steps, which end before the readings settle (way 2's
settled change at tt is about 75 mV); at the slow corners the full-code swing is also too small.
Each way's VCC current step in test mode, which catches a dead way, reads 2.7 mA or more at every
corner against a 1 mA row.

Rows that are not met, and the parts not built yet (the drawn array, the error model and EVM, the
sequencer's bench and flow, three planted faults), stand in signoff/pending. The whole-amplifier
benches run with selft = 0; the cell_tail bench shows that self-heating moves a cell's tail current
by under 0.1 %.

![collector efficiency against back-off, tt](doc/img/sweep_tt.png)

## Use

Set-up and the main job, from a clone (installs a Python venv under build/ on first use):

    make typ

The tests, as CI runs them:

    make check

`make typ` runs the whole amplifier at typical through the Doherty code table and prints output
power and collector efficiency per code. `make corners` runs the pa bench at the four locked corners
and at the crossed cap and HBT corners, `make mismatch` at five fixed mismatch seeds, and
`make blocks` the block benches at every corner; each records its figures in results/, misses
included. `make testmode` runs the sequencer through its whole test sequence with the drivers and
then the testmode bench.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). CI
builds everything from source, runs the tests, runs `signoff run` whole on each configuration in
signoff/ and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list. It also needs ngspice 45 with XSPICE and
the Icarus shim of d_cosim, Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT, and Python 3.11.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a file; leaf cells are listed in signoff/godohertyarray.toml |
| logic/ | the test sequencer (SystemVerilog) and its generated test rows |
| benches/ | ngspice decks, their post scripts, the shared fixture and the generated code stimulus |
| tools/ | device tables, code table, bench runner |
| tests/ | the project's tests and planted faults |
| doc/ | design review, design failures, datasheet |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

## Bench run times

Wall time of each ngspice run in the sign-off stage of a clean-clone CI run on the 8-core machine,
one thread a run and eight runs at once. The testmode bench is over the plan's 8-minute budget.

| Bench | Runs | Time a run (s) |
|---|---|---|
| pa | 4 corners, 5 mismatch samples | 211 to 261 |
| sweep | tt | 413 |
| testmode | 4 corners | 518 to 632 |
| idle | 4 corners | 116 to 151 |
| cell_tail | 4 corners | 20 to 29 |
| seq_cosim | 4 corners | 22 to 24 |
| tout_settle | 4 corners | 8 to 11 |
| buffer_loop | 4 corners, 2 loads | under 1 |

The sign-off spec stage took 865 s and the two planted faults 535 s; the whole CI run took about
24 minutes.
