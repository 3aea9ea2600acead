| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency with the best trim code, distance from 10 kHz (extracted core once drawn) | at most 2 | 0.42094 | % | ss_cold | 0.42094 | 0.42094 | met on the schematic |
| peak gain, source voltage to differential output | at least 16.5, at most 19.5 | 17.508 | dB | ss_cold | 17.508 | 17.508 | met on the schematic |
