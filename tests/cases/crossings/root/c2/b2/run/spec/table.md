| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| third row | at least 70 | 80 | ps | c2 | 80 | 80 | met on the schematic |
