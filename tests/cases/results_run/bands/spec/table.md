| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency after trim | at most 2 | 1.2131 | % | tt | 0.027093 | 1.2131 | met on the schematic |
| f0_mismatch | at most 2 | 1.25 | % | tt sample 1 | 0.5 | 1.25 | met on the schematic |
| gain_mismatch | at least 16.5, at most 19.5 | 17.12 | dB | tt, 3sigma of 16 samples | 17.12 | 17.64 | met on the schematic |
| noise | at most 30 | 50.7 | uV | ss_cold | 42.5 | 50.7 | missed on the schematic (stretch) |
| loops | at least 45 | 73.6 | deg | tt | 73.6 | 88.7 | met |
| agreement | at most 2 | 0.085 | % | tt | 0.085 | 0.085 | met on the schematic |
| band 1: centre frequency after trim | at most 2 | 1.5 | % | ss_cold band=1.0 | 0.194 | 1.5 | met on the schematic |
| band1_noise | at most 30 | 29.25 | uV | tt band=1.0 | 29.25 | 29.25 | met on the schematic (stretch) |
| band_change | at most 1000 | 488.3 | us | tt band=1.0 | 488.3 | 488.3 | met on the schematic |
| input_low_f0_trimmed | at most 2 | 0.61 | % | ss_cold vin_shift=-0.1 | 0.61 | 0.61 | met on the schematic |
