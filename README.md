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

RESULTS_TABLE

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

CPU_TIMES
