| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Saturated output power at 29.5 GHz into 50 ohms, full code | at least 11 | 11.286 | dBm | ss_hot | 11.286 | 14.957 | met on the schematic |
| Collector efficiency 11.5 dB below full-code output power | at least 10 | 13.444 | % | ss_hot | 13.444 | 23.336 | met on the schematic |
| Peak collector-emitter voltage of any cell, Doherty codes | at most 1.6 | 1.7908 | V | ff_cold | 1.4023 | 1.7908 | missed on the schematic |
| Peak collector-emitter voltage of any cell over the test-mode states | at most 1.6 | 1.7677 | V | ff_cold | 1.3944 | 1.7677 | missed on the schematic |
| LO feedthrough at zero code, relative to full-code output | at most -35 | -40.737 | dBc | ss_cold | -42.038 | -40.737 | met on the schematic |
| LO feedthrough at zero code over fixed-seed mismatch samples | at most -35 | -39.265 | dBc | tt sample 4 | -42.222 | -39.265 | met on the schematic |
| Power from both supplies at full code | at most 180 | 161.18 | mW | tt | 161.18 | 161.18 | met on the schematic |
| Smallest detector reading of the four ways, full minus zero code, before trim | at least 50 | 51.765 | mV | ss_hot | 51.765 | 148.38 | met on the schematic |
| EVM of 64-QAM OFDM, 10.7 dB PAPR, 300 MHz, from the model | at most -25 | -31.914 | dB | ss_hot sample 3 | -34.54 | -31.914 | met on the schematic |
| Largest output-power difference between model and transistors at codes held out of the fit | at most 0.5 | 0.34256 | dB | ss_hot | 0.10462 | 0.34256 | met on the schematic |
| Smallest rise in output power between successive Doherty codes of the corner bench | at least 1 | 1.6501 | dB | ff_cold | 1.6501 | 1.9463 | met on the schematic |
| Smallest rise in output power over the Doherty code sweep | at least 0.2 | 0.45086 | dB | tt | 0.45086 | 0.45086 | met on the schematic |
| Phase margin of the test buffer driving the test pin | at least 45 | 74.813 | deg | ff_cold cload=20p | 74.813 | 93.062 | met on the schematic |
| Output swing at full code after an LO burst stops | at most 1 | 0.25645 | mV | ff_cold | 0.0023797 | 0.25645 | met on the schematic |
| Self-checking sequencer bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | 0.507 | ns | tt | 0.507 | 0.507 | met |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | 0.1245 | ns | tt | 0.1245 | 0.1245 | met |
| Routing, DRC and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Collector efficiency at full code | at least 25 | 12.632 | % | ss_hot | 12.632 | 23.445 | missed on the schematic (stretch) |
| LO feedthrough at zero code | at most -40 | -40.737 | dBc | ss_cold | -42.038 | -40.737 | met on the schematic (stretch) |
| Routed skew between any two of ENABLE1..4 and SEL, worst of the TCLK, CODE and TRSTN paths, slow and fast corners | at most 50 | 679.9 | ps | tt | 679.9 | 679.9 | missed |
| Spread of one cell's tail current for LO amplitudes of 70 mV to 130 mV a side | at most 5 | 4.2684 | % | ff_cold | 2.1116 | 4.2684 | met on the schematic |
| Way 1's largest one-period collector current after a step from zero to full code, above its settled value | at most 5 | 3.7873 | % | ff_cold | 0.58818 | 3.7873 | met on the schematic |
| Way 1's largest one-period collector current after a step from full code to zero, against its settled full-code value | at most 105 | 141.99 | % | ff_cold | 116.18 | 141.99 | missed on the schematic |
| VTAIL's swing below rest after a 0.1 pC kick, against its first peak, with the arrays' gates as load | at most 20 | 9.7737 | % | ff_cold | 7.3189 | 9.7737 | met on the schematic |
| VBASE's swing below rest after a 0.5 pC kick, against its first peak, with full-code base current | at most 20 | 44.222 | % | ff_cold | 21.792 | 44.222 | missed on the schematic |
| Time after VDD reaches its level (20 ns ramp from zero) until VTAIL and VBASE stay within 2 % of their settled values | at most 300 | 229.88 | ns | ss_hot | 186.78 | 229.88 | met on the schematic |
| VBASE at full code less VBASE at zero code, with the arrays' base current drawn | at least -5 | -4.8151 | mV | ss_hot | -4.8151 | 0.23256 | met on the schematic |
| VBASE at full code less VBASE at zero code, with the arrays' base current drawn | at most 5 | 0.23256 | mV | ff_cold | -4.8151 | 0.23256 | met on the schematic |
| TOUT error at the end of a 16-cycle step at 200 MHz, 100 mV detector step into 20 pF | at most 1 | 0.0368 | mV | ss_hot | 0.001 | 0.0368 | met on the schematic |
| Test-sequence steps whose cell enables and detector select match the code table, co-simulated with the drivers | at least 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Smallest VCC current step of the four test-mode steps that raise only one way's code to 8 | at least 1 | 1.5908 | mA | ss_hot | 1.5908 | 2.0922 | met on the schematic |
| Termination on at least one TCLK period before the first test row, co-simulated | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| After TEST falls, every enable low with the termination on for three TCLK periods or more, and CODE passing only after the termination turns off | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Detector settling within 2 % of its step, one-period mean, on a 0.8 V differential primary switched on and off | at most 1 | 0.84322 | ns | ss_hot | 0.62818 | 0.84322 | met on the schematic |
| Largest drain-source voltage of an off termination device, rfout at 14.3 dBm into 50 ohm, dc blocks self-biased (sg13_lv_nmos VDS_MAX) | at most 1.6 | 1.3448 | V | ff_cold | 1.036 | 1.3448 | met on the schematic |
| Largest gate-drain voltage of an off termination device, as term_vds (sg13_lv_nmos VGD_MAX) | at most 1.6 | 1.3645 | V | ff_cold | 1.211 | 1.3645 | met on the schematic |
| Largest gate-source voltage of an off termination device, as term_vds (sg13_lv_nmos VGS_MAX) | at most 1.6 | 1.1559 | V | ff_cold | 1.0566 | 1.1559 | met on the schematic |
| Largest drain-substrate voltage of the top termination device, as term_vds (sg13_lv_nmos VDB_MAX) | at most 1.6 | 3.0224 | V | ff_cold | 2.4454 | 3.0224 | missed on the schematic |
| Full-code output power into 50 ohm with no termination less that with the termination off | at most 0.3 | 0.032447 | dB | ss_cold | 0.023467 | 0.032447 | met on the schematic |
| Peak collector-emitter voltage of any cell, rfout open, when TEST falls with CODE at full and when TRSTN falls during a full test row | at most 1.6 | 1.7286 | V | ff_cold | 1.4359 | 1.7286 | missed on the schematic |
