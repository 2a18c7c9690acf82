| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| greatest value first | at most 10 | 7.25 | C | slow | -1.5 | 7.25 | met on the schematic |
| greatest value last | at least 0 | -3 | LSB | slow | -3 | 90 | not met |
| two samples at two corners | at most 5 | 4.5 | C | slow sample 1 | 0.25 | 4.5 | met on the schematic |
| two temperatures at each corner | at most 50 | 0.9 | us | slow temp=-40 | 0 | 0.9 | met on the schematic |
| a row whose bench is not built | at most 2 |  | C |  |  |  | not measured |
| supply sweep at 27 C | at most 1 | 0.4 | C | slow temp=27 | 0.25 | 0.4 | met on the schematic |
| error after the trim, two samples at two corners | at most 2 | 1.25 | C | fast sample 1 | 0.25 | 1.25 | met on the schematic |
