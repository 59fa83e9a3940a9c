| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, MODE=1: worst \|code - ideal code\| | at most 1.5 | 1.25 | LSB | ss_cold | 0.5 | 1.25 | met on the schematic |
| transistors, MODE=0: worst \|code - ideal code\| | at most 1.5 | 2 | LSB | tt | 0.5 | 2 | missed on the schematic |
| model, 40 MS/s: SNDR | at least 40 | 41 | dB | ff_hot | 41 | 44 | met on the schematic |
| model, 40 MS/s: effective bits | at least 6 | 5.5 | bits | tt | 5.5 | 7 | missed on the schematic |
| extracted core with mismatch: sigma of the crossings | at most 0.3 | 0.26 | LSB | tt sample 2 | 0.1 | 0.26 | met on the schematic |
| stretch: model SNDR at least 42 dB | at least 42 | 41 | dB | ff_hot | 41 | 44 | missed on the schematic (stretch) |
| worst \|model code - transistor code\| | at most 1 |  | LSB |  |  |  | not measured |
| extracted core, 40 MS/s: wake-up time | at most 500 |  | ns |  |  |  | not measured |
| front end without mismatch, MODE=1: rms of the crossing pattern | at most 0.2 | 0.148 | LSB | ss_cold | 0.087 | 0.148 | met on the schematic |
| transistors, MODE=0 at 10 MS/s, the IBIAS source off in power-down: wake at the worst release phase | at most 500 | 501 | ns | ss_cold | 305 | 501 | missed on the schematic |
