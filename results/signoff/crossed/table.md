| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Saturated output power at 29.5 GHz into 50 ohms, full code | at least 11 | 13.816 | dBm | tt_capwcs_hbtbcs | 13.816 | 13.816 | met on the schematic |
| Collector efficiency 11.5 dB below full-code output power | at least 10 | 21.793 | % | tt_capwcs_hbtbcs | 21.793 | 21.793 | met on the schematic |
| Peak collector-emitter voltage of any cell, Doherty codes | at most 1.6 | 1.3739 | V | tt_capwcs_hbtbcs | 1.3739 | 1.3739 | met on the schematic |
| LO feedthrough at zero code, relative to full-code output | at most -35 | -38.251 | dBc | tt_capwcs_hbtbcs | -38.251 | -38.251 | met on the schematic |
| Spread of one unary cell's tail current for LO amplitudes of 100 mV to 190 mV a side from 10 ohm, with way 1's VTAIL replica on the same base bus | at most 5 | 2.9691 | % | ff_hot_low | 2.5267 | 2.9691 | met on the schematic |
| Phase margin of the test buffer driving the test pin | at least 45 | 76.092 | deg | tt_capbcs_hbtwcs cload=20p | 76.092 | 92.469 | met on the schematic |
| TOUT error at the end of a 16-cycle step at 200 MHz, 100 mV detector step into 20 pF | at most 1 | 0.034 | mV | ss_hot_capbcs | 0.0019 | 0.034 | met on the schematic |
| Test-sequence steps whose cell enables and detector select match the code table, co-simulated with the drivers | at least 16 | 16 |  | ff_hot_low | 16 | 16 | met on the schematic |
| Way 1's largest one-period collector current after a step from zero to full code, above its settled value | at most 5 | 1.3481 | % | ff_cold_capwcs | 0.44997 | 1.3481 | met on the schematic |
| VTAIL's swing below rest after a 0.1 pC kick, against its first peak, with the arrays' gates as load | at most 20 | 14.268 | % | ff_hot_low | 9.8456 | 14.268 | met on the schematic |
| Time after VDD reaches its level (20 ns ramp from zero) until VTAIL and VBASE stay within 2 % of their settled values | at most 300 | 135.41 | ns | ff_hot_low | 130.92 | 135.41 | met on the schematic |
| Detector settling within 2 % of its step, one-period mean, on a 0.8 V differential primary switched on and off | at most 1 | 0.78284 | ns | ss_hot_capbcs | 0.63771 | 0.78284 | met on the schematic |
| Largest drain-source voltage of a termination stack device, off with the ways at 1.27 times their full-code currents (14.97 dBm into 50 ohm at ff_cold) and the dc blocks self-biased, and on with rfout open (sg13_lv_nmos VDS_MAX) | at most 1.6 | 0.94391 | V | ff_hot_low | 0.68609 | 0.94391 | met on the schematic |
| Largest gate-drain voltage of a termination stack device, off and on as term_vds (sg13_lv_nmos VGD_MAX) | at most 1.6 | 1.4481 | V | tt_vcc_low_vdd_high | 1.34 | 1.4481 | met on the schematic |
| Largest gate-source voltage of a termination stack device, off and on as term_vds (sg13_lv_nmos VGS_MAX) | at most 1.6 | 1.4437 | V | tt_vcc_low_vdd_high | 1.3344 | 1.4437 | met on the schematic |
| Full-code output power into 50 ohm with no termination less that with the termination off | at most 0.3 | 0.089338 | dB | ff_cold_capwcs | 0.042317 | 0.089338 | met on the schematic |
