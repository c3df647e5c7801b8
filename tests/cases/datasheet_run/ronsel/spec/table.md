| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| made-up row | at most 5 | 3.92 | ns | ss_cold | 2.45 | 3.92 | met on the schematic |
