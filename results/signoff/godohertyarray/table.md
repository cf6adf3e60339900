| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Saturated output power at 29.5 GHz into 50 ohms, full code | at least 11 | 11.155 | dBm | ss_hot | 11.155 | 14.475 | met on the schematic |
| Collector efficiency 11.5 dB below full-code output power | at least 10 | 13.519 | % | ss_hot | 13.519 | 21.516 | met on the schematic |
| Peak collector-emitter voltage of any cell, Doherty codes | at most 1.6 | 1.5572 | V | ff_cold | 1.1813 | 1.5572 | met on the schematic |
| Peak collector-emitter voltage of any cell over the test-mode states | at most 1.6 | 1.5861 | V | ff_cold | 1.2458 | 1.5861 | met on the schematic |
| LO feedthrough at zero code, relative to full-code output | at most -35 | -47.544 | dBc | ss_cold | -49.148 | -47.544 | met on the schematic |
| LO feedthrough at zero code over fixed-seed mismatch samples | at most -35 | -46.068 | dBc | tt sample 1 | -50.938 | -46.068 | met on the schematic |
| Power from both supplies at full code | at most 180 | 159.53 | mW | tt | 159.53 | 159.53 | met on the schematic |
| Smallest detector reading of the four ways, full minus zero code, before trim | at least 50 | 61.714 | mV | ss_hot | 61.714 | 149.94 | met on the schematic |
| EVM of 64-QAM OFDM, 10.7 dB PAPR, 300 MHz, from the model | at most -25 | -29.7 | dB | ss_hot sample 3 | -33.556 | -29.7 | met on the schematic |
| Largest output-power difference between model and transistors at codes held out of the fit | at most 0.5 | 0.30079 | dB | ss_cold | 0.12096 | 0.30079 | met on the schematic |
| Smallest rise in output power between successive Doherty codes of the corner bench | at least 1 | 1.6682 | dB | ss_cold | 1.6682 | 1.6968 | met on the schematic |
| Smallest rise in output power over the Doherty code sweep | at least 0.2 | 0.56671 | dB | tt | 0.56671 | 0.56671 | met on the schematic |
| Phase margin of the test buffer driving the test pin | at least 45 | 74.812 | deg | ff_cold cload=20p | 74.812 | 93.062 | met on the schematic |
| Output swing at full code after an LO burst stops | at most 1 | 0.33134 | mV | ff_cold | 0.0056379 | 0.33134 | met on the schematic |
| Self-checking sequencer bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | 0.5213 | ns | tt | 0.5213 | 0.5213 | met |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | 0.1574 | ns | tt | 0.1574 | 0.1574 | met |
| Routing, DRC and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Collector efficiency at full code | at least 25 | 11.844 | % | ss_hot | 11.844 | 22.066 | missed on the schematic (stretch) |
| LO feedthrough at zero code | at most -40 | -47.544 | dBc | ss_cold | -49.148 | -47.544 | met on the schematic (stretch) |
| LO fundamental at RFOUT into 50 ohm, code held at zero | at most -24 | -34.698 | dBm | ff_cold | -36.476 | -34.698 | met on the schematic |
| Largest zero-code primary swing of a way against its own base swing, code held at zero | at most -18 | -35.292 | dB | ff_cold | -37.943 | -35.292 | met on the schematic |
| Largest phase error of ways 2 to 4 against 90, 180 and 270 deg, base-tank fundamental against way 1's, code held at zero | at most 25 | 12.151 | deg | ss_cold | 7.2535 | 12.151 | met on the schematic |
| Routed skew of ENABLE1..4 on like edges, worst of the CODE, row and TRSTN events, slow and fast corners | at most 50 | 25.4 | ps | tt | 25.4 | 25.4 | met |
| Routed skew of ENABLE1..4 on like edges for a CODE step in mission mode, slow and fast corners | at most 35 | 19.6 | ps | tt | 19.6 | 19.6 | met |
| Routed skew of ENABLE1..4 on like edges for a row step in test mode, TCLK to ENABLE, slow and fast corners | at most 35 | 25.4 | ps | tt | 25.4 | 25.4 | met |
| Routed skew of ENABLE1..4 falling at the TCLK edge that follows TRSTN, slow and fast corners | at most 35 | 25 | ps | tt | 25 | 25 | met |
| Largest output-phase (AM-PM) difference between model and transistors at codes held out of the fit | at most 2 | 1.6225 | deg | ff_cold | 0.19447 | 1.6225 | met on the schematic |
| Spread of one unary cell's tail current for LO amplitudes of 100 mV to 190 mV a side from 10 ohm, with way 1's VTAIL replica on the same base bus | at most 5 | 2.2315 | % | tt | 0.56289 | 2.2315 | met on the schematic |
| Way 1's largest one-period collector current after a step from zero to full code, above its settled value | at most 5 | 1.4914 | % | ff_cold | 0.042902 | 1.4914 | met on the schematic |
| Way 1's largest one-period collector current after a step from full code to zero, against its settled full-code value | at most 105 | 107.45 | % | ff_cold | 103.43 | 107.45 | missed on the schematic |
| Way 1's largest one-period collector current error at full code, against its value before the step, while ways 2 to 4 step from zero to full code and back | at most 5 | 1.4603 | % | ff_cold | 0.47575 | 1.4603 | met on the schematic |
| Phase margin of the worst way's VTAIL shunt loop, opened at its sense input, .ac | at least 45 | 67.94 | deg | ff_cold | 67.94 | 69.935 | met on the schematic |
| Phase margin of the VBASE shunt loop, opened at its sense input, .ac | at least 45 | 62.518 | deg | ff_cold | 62.518 | 74.061 | met on the schematic |
| VTAIL's swing below rest after a 0.1 pC kick, against its first peak, with the arrays' gates as load | at most 20 | 11.041 | % | ff_cold | 7.6591 | 11.041 | met on the schematic |
| VBASE's swing below rest after a 0.5 pC kick, against its first peak, with full-code base current | at most 20 | 18.182 | % | ff_cold | 11.267 | 18.182 | met on the schematic |
| Time after VDD reaches its level (20 ns ramp from zero) until VTAIL and VBASE stay within 2 % of their settled values | at most 300 | 126.02 | ns | ss_hot | 94.75 | 126.02 | met on the schematic |
| VBASE at full code less VBASE at zero code, with the arrays' base current drawn | at least -5 | -2.2859 | mV | ss_hot | -2.2859 | 0.016429 | met on the schematic |
| VBASE at full code less VBASE at zero code, with the arrays' base current drawn | at most 5 | 0.016429 | mV | ff_cold | -2.2859 | 0.016429 | met on the schematic |
| TOUT error at the end of a 16-cycle step at 200 MHz, 100 mV detector step into 20 pF | at most 1 | 0.0368 | mV | ss_hot | 0.001 | 0.0368 | met on the schematic |
| Test-sequence steps whose cell enables and detector select match the code table, co-simulated with the drivers | at least 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Smallest VCC current step of the four test-mode steps that raise only one way's code to 8 | at least 1 | 1.0234 | mA | ss_cold | 1.0234 | 1.2512 | met on the schematic |
| Smallest VCC current step as each way in turn is raised to code 8 and held, normal mode | at least 1 | 1.6941 | mA | ff_cold | 1.6941 | 1.8254 | met on the schematic |
| Termination on at least one TCLK period before the first test row, and no enable following CODE before it, co-simulated | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| After TEST falls, every enable low with the termination on for three TCLK periods or more, and CODE passing only after the termination turns off | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Detector settling within 2 % of its step, one-period mean, on a 0.8 V differential primary switched on and off | at most 1 | 0.84322 | ns | ss_hot | 0.62818 | 0.84322 | met on the schematic |
| Largest drain-source voltage of a termination stack device, off with the ways at 1.27 times their full-code currents (14.97 dBm into 50 ohm at ff_cold) and the dc blocks self-biased, and on with rfout open (sg13_lv_nmos VDS_MAX) | at most 1.6 | 0.93532 | V | ff_cold | 0.68698 | 0.93532 | met on the schematic |
| Largest gate-drain voltage of a termination stack device, off and on as term_vds (sg13_lv_nmos VGD_MAX) | at most 1.6 | 1.4706 | V | ff_cold | 1.3234 | 1.4706 | met on the schematic |
| Largest gate-source voltage of a termination stack device, off and on as term_vds (sg13_lv_nmos VGS_MAX) | at most 1.6 | 1.468 | V | ff_cold | 1.3164 | 1.468 | met on the schematic |
| Largest gate-to-well voltage of a termination stack device, off and on as term_vds (sg13_lv_nmos VGB_MAX) | at most 1.6 | 1.2777 | V | ff_cold | 1.1559 | 1.2777 | met on the schematic |
| Largest drain-to-well or source-to-well voltage of a termination stack device in its isolated p-well, off and on as term_vds (sg13_lv_nmos VDB_MAX, VSB_MAX) | at most 1.6 | 1.1906 | V | ff_cold | 0.99762 | 1.1906 | met on the schematic |
| Largest forward bias of any termination junction (drain or source to well, well to deep n-well, deep n-well to substrate), off and on as term_vds | at most 0.3 | 0.23447 | V | ss_hot | 0.21326 | 0.23447 | met on the schematic |
| Largest reverse voltage from an isolated p-well to its deep n-well, off and on as term_vds (isolbox p-well junction breakdown in the kit's diode library, which gives no lower rating) | at most 9.7 | 1.6029 | V | ff_cold | 1.4377 | 1.6029 | met on the schematic |
| Largest reverse voltage from a deep n-well to the substrate, off and on as term_vds (isolbox substrate edge breakdown in the kit's diode library, which gives no lower rating) | at most 13.54 | 2.2746 | V | ff_cold | 1.9199 | 2.2746 | met on the schematic |
| Full-code output power into 50 ohm with no termination less that with the termination off | at most 0.3 | 0.076342 | dB | ss_cold | 0.051535 | 0.076342 | met on the schematic |
| Peak collector-emitter voltage of any cell, rfout open, when TEST falls with CODE at full and when TRSTN falls during a full test row | at most 1.6 | 1.5893 | V | ff_cold | 1.2287 | 1.5893 | met on the schematic |
| Way 2's turn-on lag behind way 3 through the code drivers, at least the routed enable skew | at least 35 | 37.483 | ps | ss_hot | 37.483 | 41.637 | met on the schematic |
| Way 1's turn-on lag behind way 3 through the code drivers, about three LO periods | at least 70 | 122.38 | ps | ff_cold | 122.38 | 181.55 | met on the schematic |
| Way 1's turn-off lag behind way 3 through the code drivers, at least the routed enable skew | at least 35 | 38.495 | ps | ff_cold | 38.495 | 52.306 | met on the schematic |
| Way 1's turn-off lag behind way 3 through the code drivers, within the peaking tanks' decay | at most 75 | 52.306 | ps | ss_cold | 38.495 | 52.306 | met on the schematic |
