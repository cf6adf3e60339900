| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Saturated output power at 29.5 GHz into 50 ohms, full code | at least 11 | 9.9791 | dBm | ss_hot | 9.9791 | 13.776 | missed on the schematic |
| Collector efficiency 11.5 dB below full-code output power | at least 10 |  | % |  |  |  | not measured |
| Peak collector-emitter voltage of any cell, Doherty codes | at most 1.6 | 1.8583 | V | ff_cold | 1.4313 | 1.8583 | missed on the schematic |
| LO feedthrough at zero code, relative to full-code output | at most -35 | -45.334 | dBc | ss_cold | -47.151 | -45.334 | met on the schematic |
| Power from both supplies at full code | at most 180 | 180.04 | mW | ff_cold | 144.81 | 180.04 | missed on the schematic |
| Largest output-power difference between model and transistors at codes held out of the fit | at most 0.5 | 0.47895 | dB | ss_hot | 0.25693 | 0.47895 | met on the schematic |
| Smallest rise in output power between successive Doherty codes of the corner bench | at least 1 | 1.5508 | dB | ss_cold | 1.5508 | 1.9777 | met on the schematic |
| Output swing at full code after an LO burst stops | at most 1 | 0.052514 | mV | ff_cold | 0.0033679 | 0.052514 | met on the schematic |
| Collector efficiency at full code | at least 25 | 9.278 | % | ss_hot | 9.278 | 17.428 | missed on the schematic (stretch) |
| LO feedthrough at zero code | at most -40 | -45.334 | dBc | ss_cold | -47.151 | -45.334 | met on the schematic (stretch) |
| VBASE at full code less VBASE at zero code, with the arrays' base current drawn | at least -5 | -4.8611 | mV | ss_hot | -4.8611 | 0.31437 | met on the schematic |
| VBASE at full code less VBASE at zero code, with the arrays' base current drawn | at most 5 | 0.31437 | mV | ff_cold | -4.8611 | 0.31437 | met on the schematic |
