| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| A max row | at most 10 | 7 | ps | slow | 3 | 7 | met on the schematic |
| A min row | at least 4 | 4.2 | GHz | typ | 4.2 | 4.5 | met on the schematic |
| A row at two input duties | at most 1.5 | 1.7 | % | slow duty_in=25 | 0.2 | 1.7 | missed on the schematic |
| A mismatch row | at most 1.5 | 0.8 | % | typ duty_in=25 sample 2 | 0.1 | 0.8 | met on the schematic |
| A stretch row | at most 5 | 7 | ps | slow | 3 | 7 | missed on the schematic (stretch) |
| A row not measured | at least 0 |  | ns |  |  |  | not measured |
| \|f\| within a band | at least 1, at most 2 | 1.9 | MHz | typ | 1.2 | 1.9 | met on the schematic |
| The project's own row | at most 30 | 18 | mV | slow | 12 | 18 | met on the schematic |
