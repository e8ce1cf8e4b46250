| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT error after calibration | at least -6, at most 6 | -4.5 | mV | ss_105C_1v20 | -4.5 | 2.66 | met on the schematic |
| VOUT error before calibration, printed only | no limit | 3.85 | mV | tt_27C_1v26 sample 2 | -4.91 | 3.85 | measured on the schematic (stretch) |
| rejection of VIN at 1 MHz, 5 mA | at least 20 | 31.51 | dB | ss_105C_1v20 iload=5m | 31.51 | 40.69 | met on the schematic |
| output noise density at 1 MHz | at most 40 | 17.89 | nV/rtHz | ss_105C_1v20 iload=100u | 14.15 | 17.89 | met on the schematic |
| settled VOUT at 5 mA, model against transistors | at most 2 | 0.8 | mV | tt_27C_1v26 | -1.2 | 0.8 | met on the schematic |
| routing and antenna violations of the SAR | at most 0 |  |  |  |  |  | not measured |
| gain margin of the regulation loop | at least 10 |  | dB |  |  |  | not measured |
| STROBE edge to latched output | at most 50 | 29.17 | ns | ss_m40C_1v20 | 17.65 | 29.17 | met on the layout |
| worst setup slack of the SAR | at least 0 | -0.42 | ns | tt_27C_1v26 | -0.42 | -0.42 | failed |
