| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first row | at most 1 | 4.2 | mV | c2 | 4.2 | 4.2 | missed on the schematic |
| stretch row | at most 10 | 90 | ps | c2 | 90 | 90 | missed on the schematic (stretch) |
