| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| jitter of the whole loop | at most 2 | 2.5 | ps | ss | 0.5 | 2.5 | missed on the schematic |
| the stretch figure | at most 3 | 3.5 | ps | tt | 3.5 | 3.5 | missed on the schematic (stretch) |
| fastest band | at least 4.5 | 5 | GHz | ss temp=125 | 5 | 8.5 | met on the schematic |
