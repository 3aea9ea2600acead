| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| common-mode loop of each integrator | at least 45 | 75.683 | deg | ss_cold | 75.683 | 89.017 | met on the schematic |
