| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| made-up row | at least 0.95, at most 1.05 | 0.9982 | mA | ss_cold | 0.9982 | 1.0007 | met on the schematic |
