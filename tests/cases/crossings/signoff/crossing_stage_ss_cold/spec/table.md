| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ring at its fastest code | at least 600 | 585.03 | MHz | ss_cold | 585.03 | 585.03 | missed |
