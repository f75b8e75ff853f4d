| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first row | at most 1 | 0.5 | mV | c1 | 0.5 | 0.5 | met on the schematic |
| second row | at least 2 | 3 | V | c1 | 3 | 3 | met on the schematic |
