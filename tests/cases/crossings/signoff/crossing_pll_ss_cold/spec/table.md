| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Duty error | at most 4 |  | % |  |  |  | not measured |
| bias_start | at least 1 | 1 |  | ss_cold | 1 | 1 | met on the schematic |
