| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ring at its fastest code | at least 600 | 842.5 | MHz | ff_hot | 842.5 | 842.5 | met |
