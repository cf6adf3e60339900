| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Saturated output power at 29.5 GHz into 50 ohms, full code | at least 11 | 11.175 | dBm | ss_hot | 11.175 | 14.809 | met on the schematic |
| Collector efficiency 11.5 dB below full-code output power | at least 10 | 13.541 | % | ss_hot | 13.541 | 24.574 | met on the schematic |
| Peak collector-emitter voltage of any cell, Doherty codes | at most 1.6 | 1.5738 | V | ff_cold | 1.1831 | 1.5738 | met on the schematic |
| Peak collector-emitter voltage of any cell over the test-mode states | at most 1.6 | 1.5739 | V | ff_cold | 1.2261 | 1.5739 | met on the schematic |
| LO feedthrough at zero code, relative to full-code output | at most -35 | -47.518 | dBc | ss_cold | -48.913 | -47.518 | met on the schematic |
| LO feedthrough at zero code over fixed-seed mismatch samples | at most -35 | -45.841 | dBc | tt sample 1 | -50.694 | -45.841 | met on the schematic |
| Power from both supplies at full code | at most 180 | 159.42 | mW | tt | 159.42 | 159.42 | met on the schematic |
| Smallest detector reading of the four ways, full minus zero code, before trim | at least 50 | 60.576 | mV | ss_hot | 60.576 | 144.03 | met on the schematic |
| EVM of 64-QAM OFDM, 10.7 dB PAPR, 300 MHz, from the model | at most -25 | -29.862 | dB | ss_hot sample 3 | -33.681 | -29.862 | met on the schematic |
| Largest output-power difference between model and transistors at codes held out of the fit | at most 0.5 | 0.29412 | dB | ss_cold | 0.045527 | 0.29412 | met on the schematic |
| Smallest rise in output power between successive Doherty codes of the corner bench | at least 1 | 1.4086 | dB | ff_cold | 1.4086 | 1.6888 | met on the schematic |
| Smallest rise in output power over the Doherty code sweep | at least 0.2 | 0.5654 | dB | tt | 0.5654 | 0.5654 | met on the schematic |
| Phase margin of the test buffer driving the test pin | at least 45 | 74.812 | deg | ff_cold cload=20p | 74.812 | 93.062 | met on the schematic |
| Output swing at full code after an LO burst stops | at most 1 | 0.23388 | mV | ff_cold | 0.0022368 | 0.23388 | met on the schematic |
| Self-checking sequencer bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | 0.5233 | ns | tt | 0.5233 | 0.5233 | met |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | 0.0988 | ns | tt | 0.0988 | 0.0988 | met |
| Routing, DRC and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Collector efficiency at full code | at least 25 | 11.9 | % | ss_hot | 11.9 | 23.84 | missed on the schematic (stretch) |
| LO feedthrough at zero code | at most -40 | -47.518 | dBc | ss_cold | -48.913 | -47.518 | met on the schematic (stretch) |
| LO fundamental at RFOUT into 50 ohm, code held at zero | at most -24 | -33.605 | dBm | ff_cold | -36.434 | -33.605 | met on the schematic |
| Largest zero-code primary swing of a way against its own base swing, code held at zero | at most -22 | -35.267 | dB | ff_cold | -37.94 | -35.267 | met on the schematic |
| Largest phase error of ways 2 to 4 against 90, 180 and 270 deg, base-tank fundamental against way 1's, code held at zero | at most 25 | 12.163 | deg | ss_cold | 7.3044 | 12.163 | met on the schematic |
| Routed skew of ENABLE1..4 on like edges, worst of the CODE, row and TRSTN events, slow and fast corners | at most 50 | 26 | ps | tt | 26 | 26 | met |
| Routed skew of ENABLE1..4 on like edges for a CODE step in mission mode, slow and fast corners | at most 35 | 17.5 | ps | tt | 17.5 | 17.5 | met |
| Routed skew of ENABLE1..4 on like edges for a row step in test mode, TCLK to ENABLE, slow and fast corners | at most 35 | 26 | ps | tt | 26 | 26 | met |
| Routed skew of ENABLE1..4 falling at the TCLK edge that follows TRSTN, slow and fast corners | at most 35 | 23.9 | ps | tt | 23.9 | 23.9 | met |
| Routed skew of ENABLE1..4 falling when TRSTN clears them with TCLK stopped, through the delay chain and the enables' clear tree, slow and fast corners | at most 35 | 15.2 | ps | tt | 15.2 | 15.2 | met |
| Largest output-phase (AM-PM) difference between model and transistors at codes held out of the fit | at most 2 | 1.3973 | deg | ff_cold | 0.19741 | 1.3973 | met on the schematic |
| Spread of one unary cell's tail current for LO amplitudes of 100 mV to 190 mV a side from 10 ohm, with way 1's VTAIL replica on the same base bus | at most 5 | 2.2315 | % | tt | 0.56289 | 2.2315 | met on the schematic |
| Way 1's largest one-period collector current after a step from zero to full code, above its settled value | at most 5 | 1.4914 | % | ff_cold | 0.042902 | 1.4914 | met on the schematic |
| Way 1's largest one-period collector current after a step from full code to zero, against its settled full-code value | at most 105 | 107.45 | % | ff_cold | 103.43 | 107.45 | missed on the schematic |
| Way 1's largest one-period collector current error at full code, against its value before the step, while ways 2 to 4 step from zero to full code and back | at most 5 | 1.4603 | % | ff_cold | 0.47575 | 1.4603 | met on the schematic |
| Phase margin of the worst way's VTAIL shunt loop, opened at its sense input, .ac | at least 45 | 67.94 | deg | ff_cold | 67.94 | 69.935 | met on the schematic |
| Phase margin of the VBASE shunt loop, opened at its sense input, .ac | at least 45 | 62.518 | deg | ff_cold | 62.518 | 74.061 | met on the schematic |
| VTAIL's swing below rest after a 0.1 pC kick, against its first peak, with the arrays' gates as load | at most 20 | 11.041 | % | ff_cold | 7.6591 | 11.041 | met on the schematic |
| VBASE's swing below rest after a 0.5 pC kick, against its first peak, with full-code base current | at most 20 | 18.182 | % | ff_cold | 11.267 | 18.182 | met on the schematic |
| Time after VDD reaches its level (20 ns ramp from zero), with IREF on before VDD rises, until VTAIL and VBASE stay within 2 % of their settled values | at most 300 | 126.02 | ns | ss_hot | 94.75 | 126.02 | met on the schematic |
| VBASE at full code less VBASE at zero code, with the arrays' base current drawn | at least -5 | -2.2861 | mV | ss_hot | -2.2861 | 0.0070006 | met on the schematic |
| VBASE at full code less VBASE at zero code, with the arrays' base current drawn | at most 5 | 0.0070006 | mV | ff_cold | -2.2861 | 0.0070006 | met on the schematic |
| TOUT error at the end of a 16-cycle step at 200 MHz, 100 mV detector step into 20 pF | at most 1 | 0.0368 | mV | ss_hot | 0.001 | 0.0368 | met on the schematic |
| Test-sequence steps whose cell enables and detector select match the code table, co-simulated with the drivers | at least 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Smallest VCC current step of the four test-mode steps that raise only one way's code to 8 | at least 1 | 1.0226 | mA | ss_cold | 1.0226 | 1.2873 | met on the schematic |
| Smallest VCC current step as each way in turn is raised to code 8 and held, normal mode | at least 1 | 1.694 | mA | ff_cold | 1.694 | 1.8253 | met on the schematic |
| Termination on at least one TCLK period before the first test row, and no enable following CODE before it, co-simulated | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| After TEST falls, every enable low with the termination on for three TCLK periods or more, and CODE passing only after the termination turns off | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Detector settling within 2 % of its step, one-period mean, on a 0.8 V differential primary switched on and off | at most 1 | 0.84322 | ns | ss_hot | 0.62818 | 0.84322 | met on the schematic |
| Largest drain-source voltage of a termination stack device or of its first-arm trim switch, off with the ways at 1.27 times their full-code currents (14.97 dBm into 50 ohm at ff_cold) and the dc blocks self-biased, and on with rfout open at a 30 fF pad (sg13_lv_nmos VDS_MAX) | at most 1.6 | 1.3152 | V | ff_cold | 1.0424 | 1.3152 | met on the schematic |
| Largest gate-drain voltage of a termination stack device or of its first-arm trim switch, off and on as term_vds (sg13_lv_nmos VGD_MAX) | at most 1.6 | 1.4081 | V | ff_cold | 1.2884 | 1.4081 | met on the schematic |
| Largest gate-source voltage of a termination stack device or of its first-arm trim switch, off and on as term_vds (sg13_lv_nmos VGS_MAX) | at most 1.6 | 1.4053 | V | ff_cold | 1.2816 | 1.4053 | met on the schematic |
| Largest gate-to-bulk voltage of a termination stack device or of its first-arm trim switch, off and on as term_vds (sg13_lv_nmos VGB_MAX) | at most 1.6 | 1.3247 | V | ff_cold | 1.1947 | 1.3247 | met on the schematic |
| Largest drain-to-bulk or source-to-bulk voltage of a termination stack device in its isolated p-well or of its first-arm trim switch, off and on as term_vds (sg13_lv_nmos VDB_MAX, VSB_MAX) | at most 1.6 | 1.3152 | V | ff_cold | 1.0424 | 1.3152 | met on the schematic |
| Largest forward bias of any termination junction (drain or source to well or substrate, well to deep n-well, deep n-well to substrate), off and on as term_vds | at most 0.3 | 0.19895 | V | ss_hot | 0.16407 | 0.19895 | met on the schematic |
| Largest reverse voltage from an isolated p-well to its deep n-well, off and on as term_vds (isolbox p-well junction breakdown in the kit's diode library, which gives no lower rating) | at most 9.7 | 1.4964 | V | ff_cold | 1.379 | 1.4964 | met on the schematic |
| Largest reverse voltage from a deep n-well to the substrate, off and on as term_vds (isolbox substrate edge breakdown in the kit's diode library, which gives no lower rating) | at most 13.54 | 2.2838 | V | ff_cold | 1.933 | 2.2838 | met on the schematic |
| Full-code output power into 50 ohm with no termination less that with the termination off | at most 0.3 | 0.082266 | dB | ss_cold | 0.071538 | 0.082266 | met on the schematic |
| Peak collector-emitter voltage of any cell, rfout open, when TEST falls with CODE at full and when TRSTN falls during a full test row | at most 1.6 | 1.5529 | V | ff_cold | 1.233 | 1.5529 | met on the schematic |
| Peak collector-emitter voltage of any cell, rfout open at its pad, when TRSTN clears a full test row with TCLK stopped, the enables falling at the clear's routed arrival times (fast corner) | at most 1.6 | 1.5462 | V | ff_cold | 1.5462 | 1.5462 | met on the schematic |
| Peak collector-emitter voltage of any cell, rfout open at its pad, when TRSTN clears a full test row with TCLK stopped, the enables falling at the clear's routed arrival times (fast corner) in reverse order, last first | at most 1.6 | 1.5494 | V | ff_cold | 1.5494 | 1.5494 | met on the schematic |
| Peak collector-emitter voltage of any cell, rfout open at its pad, when TRSTN clears a full test row with TCLK stopped, each way's enables together, ways 3 and 4 ahead of ways 1 and 2 by 0.15 ns | at most 1.6 | 1.6926 | V | ff_cold | 1.6926 | 1.6926 | missed on the schematic |
| Peak collector-emitter voltage of any cell, rfout open at its pad, when TRSTN clears a full test row with TCLK stopped, each way's enables together, ways 3 and 4 ahead of ways 1 and 2 by 0.9 ns | at most 1.6 | 1.6985 | V | ff_cold | 1.6985 | 1.6985 | missed on the schematic |
| Way 2's turn-on lag behind way 3 through the code drivers, at least the routed enable skew | at least 35 | 37.483 | ps | ss_hot | 37.483 | 41.637 | met on the schematic |
| Way 1's turn-on lag behind way 3 through the code drivers, about three LO periods | at least 70 | 122.38 | ps | ff_cold | 122.38 | 181.55 | met on the schematic |
| Way 1's turn-off lag behind way 3 through the code drivers, at least the routed enable skew | at least 35 | 38.495 | ps | ff_cold | 38.495 | 52.306 | met on the schematic |
| Way 1's turn-off lag behind way 3 through the code drivers, within the peaking tanks' decay | at most 75 | 52.306 | ps | ss_cold | 38.495 | 52.306 | met on the schematic |
