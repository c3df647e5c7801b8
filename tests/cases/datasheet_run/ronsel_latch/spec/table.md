| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| made-up row | at most 10 | 3.8 | ps | ss_cold | 1.9 | 3.8 | met |
