| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| made-up row | at most 1000 | 397.8 | ns | ss_cold | 341.2 | 397.8 | met |
