| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Saturated output power at 29.5 GHz into 50 ohms, full code | at least 11 | 13.855 | dBm | tt_capwcs_hbtbcs | 13.855 | 13.855 | met on the schematic |
| Collector efficiency 11.5 dB below full-code output power | at least 10 | 21.998 | % | tt_capwcs_hbtbcs | 21.998 | 21.998 | met on the schematic |
| Peak collector-emitter voltage of any cell, Doherty codes | at most 1.6 | 1.3829 | V | tt_capwcs_hbtbcs | 1.3829 | 1.3829 | met on the schematic |
| LO feedthrough at zero code, relative to full-code output | at most -35 | -38.067 | dBc | tt_capwcs_hbtbcs | -38.067 | -38.067 | met on the schematic |
| Spread of one unary cell's tail current for LO amplitudes of 100 mV to 190 mV a side from 10 ohm, with way 1's VTAIL replica on the same base bus | at most 5 | 2.9691 | % | ff_hot_low | 2.5267 | 2.9691 | met on the schematic |
| Phase margin of the test buffer driving the test pin | at least 45 | 76.092 | deg | tt_capbcs_hbtwcs cload=20p | 76.092 | 92.469 | met on the schematic |
| TOUT error at the end of a 16-cycle step at 200 MHz, 100 mV detector step into 20 pF | at most 1 | 0.034 | mV | ss_hot_capbcs | 0.0019 | 0.034 | met on the schematic |
| Test-sequence steps whose cell enables and detector select match the code table, co-simulated with the drivers | at least 16 | 16 |  | ff_hot_low | 16 | 16 | met on the schematic |
| Way 1's largest one-period collector current after a step from zero to full code, above its settled value | at most 5 | 1.3481 | % | ff_cold_capwcs | 0.44997 | 1.3481 | met on the schematic |
| VTAIL's swing below rest after a 0.1 pC kick, against its first peak, with the arrays' gates as load | at most 20 | 14.268 | % | ff_hot_low | 9.8456 | 14.268 | met on the schematic |
| Time after VDD reaches its level (20 ns ramp from zero), with IREF on before VDD rises, until VTAIL and VBASE stay within 2 % of their settled values | at most 300 | 135.41 | ns | ff_hot_low | 130.92 | 135.41 | met on the schematic |
| Detector settling within 2 % of its step, one-period mean, on a 0.8 V differential primary switched on and off | at most 1 | 0.78284 | ns | ss_hot_capbcs | 0.63665 | 0.78284 | met on the schematic |
| Largest drain-source voltage of a termination stack device or of its first-arm trim switch, off with the ways at 1.27 times their full-code currents (14.97 dBm into 50 ohm at ff_cold) and the dc blocks self-biased, and on with rfout open at a 30 fF pad (sg13_lv_nmos VDS_MAX) | at most 1.6 | 1.2877 | V | ff_hot_high | 1.0748 | 1.2877 | met on the schematic |
| Largest gate-drain voltage of a termination stack device or of its first-arm trim switch, off and on as term_vds (sg13_lv_nmos VGD_MAX) | at most 1.6 | 1.4306 | V | ff_hot_high | 1.296 | 1.4306 | met on the schematic |
| Largest gate-source voltage of a termination stack device or of its first-arm trim switch, off and on as term_vds (sg13_lv_nmos VGS_MAX) | at most 1.6 | 1.4269 | V | ff_hot_high | 1.2905 | 1.4269 | met on the schematic |
| Full-code output power into 50 ohm with no termination less that with the termination off | at most 0.3 | 0.095434 | dB | ff_cold_capwcs | 0.060312 | 0.095434 | met on the schematic |
| Peak collector-emitter voltage of any cell over the test-mode states, rfout open at its pad | at most 1.6 | 1.5147 | V | ff_hot_high | 1.5147 | 1.5147 | met on the schematic |
| Peak collector-emitter voltage of any cell, rfout open at its pad, when TEST falls with CODE at full after a settled full row and when TRSTN falls during a full test row | at most 1.6 | 1.5373 | V | ff_hot_high | 1.5373 | 1.5373 | met on the schematic |
| Peak collector-emitter voltage of any cell, rfout open at its pad, when TRSTN clears a full test row with TCLK stopped, the enables falling at the clear's routed arrival times (fast corner) | at most 1.6 | 1.4961 | V | ff_hot_high | 1.4961 | 1.4961 | met on the schematic |
| Peak collector-emitter voltage of any cell, rfout open at its pad, when TRSTN clears a full test row with TCLK stopped, the enables falling at the clear's routed arrival times (fast corner) in reverse order, last first | at most 1.6 | 1.4957 | V | ff_hot_high | 1.4957 | 1.4957 | met on the schematic |
| Peak collector-emitter voltage of any cell, rfout open at its pad, when TRSTN clears a full test row with TCLK stopped, each way's enables together, ways 3 and 4 ahead of ways 1 and 2 by 0.15 ns | at most 1.6 | 1.5794 | V | ff_hot_high | 1.5794 | 1.5794 | met on the schematic |
| Peak collector-emitter voltage of any cell, rfout open at its pad, when TRSTN clears a full test row with TCLK stopped, each way's enables together, ways 3 and 4 ahead of ways 1 and 2 by 0.9 ns | at most 1.6 | 1.6523 | V | ff_hot_high | 1.6523 | 1.6523 | missed on the schematic |
