| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Saturated output power at 29.5 GHz into 50 ohms, full code | at least 11 | 11.173 | dBm | ss_hot_capbcs | 11.173 | 14.562 | met on the schematic |
| Collector efficiency 11.5 dB below full-code output power | at least 10 | 13.175 | % | ss_hot_capbcs | 13.175 | 21.944 | met on the schematic |
| Peak collector-emitter voltage of any cell, Doherty codes | at most 1.6 | 1.7631 | V | ff_cold_capwcs | 1.4034 | 1.7631 | missed on the schematic |
| LO feedthrough at zero code, relative to full-code output | at most -35 | -35.225 | dBc | tt_capwcs_hbtbcs | -49.93 | -35.225 | met on the schematic |
| Spread of one cell's tail current for LO amplitudes of 70 mV to 130 mV a side | at most 5 | 4.3099 | % | ff_cold_capwcs | 2.0779 | 4.3099 | met on the schematic |
| Phase margin of the test buffer driving the test pin | at least 45 | 76.092 | deg | tt_capbcs_hbtwcs cload=20p | 76.092 | 92.469 | met on the schematic |
| TOUT error at the end of a 16-cycle step at 200 MHz, 100 mV detector step into 20 pF | at most 1 | 0.034 | mV | ss_hot_capbcs | 0.0019 | 0.034 | met on the schematic |
| Test-sequence steps whose cell enables and detector select match the code table, co-simulated with the drivers | at least 16 | 16 |  | ff_hot_low | 16 | 16 | met on the schematic |
| Way 1's largest one-period collector current after a step from zero to full code, above its settled value | at most 5 | 4.8716 | % | tt_capwcs_hbtbcs | 0.50074 | 4.8716 | met on the schematic |
| VTAIL's swing below rest after a 0.1 pC kick, against its first peak, with the arrays' gates as load | at most 20 | 12.764 | % | ff_hot_low | 6.8784 | 12.764 | met on the schematic |
| Time after VDD reaches its level (20 ns ramp from zero) until VTAIL and VBASE stay within 2 % of their settled values | at most 300 | 238.61 | ns | ff_hot_low | 188.45 | 238.61 | met on the schematic |
| Detector settling within 2 % of its step, one-period mean, on a 0.8 V differential primary switched on and off | at most 1 | 0.78284 | ns | ss_hot_capbcs | 0.63771 | 0.78284 | met on the schematic |
| Largest drain-source voltage of an off termination device, rfout at 14.3 dBm into 50 ohm, dc blocks self-biased (sg13_lv_nmos VDS_MAX) | at most 1.6 | 1.4669 | V | ff_hot_low | 0.99358 | 1.4669 | met on the schematic |
| Largest gate-drain voltage of an off termination device, as term_vds (sg13_lv_nmos VGD_MAX) | at most 1.6 | 1.4247 | V | ss_hot_capbcs | 1.1602 | 1.4247 | met on the schematic |
| Largest gate-source voltage of an off termination device, as term_vds (sg13_lv_nmos VGS_MAX) | at most 1.6 | 1.1968 | V | ss_hot_capbcs | 1.0122 | 1.1968 | met on the schematic |
| Full-code output power into 50 ohm with no termination less that with the termination off | at most 0.3 | 0.044034 | dB | ff_cold_capwcs | 0.0070256 | 0.044034 | met on the schematic |
