| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency (transistors) | at most 3 | 2.9 | GHz | ss | 2.6 | 2.9 | met on the schematic |
| highest frequency (transistors) | at least 5 | 4.8 | GHz | tt | 4.8 | 5.3 | missed on the schematic |
| duty cycle (transistors) | at least 45, at most 55 | 46 | % | ss | 46 | 54.5 | met on the schematic |
| cases missed (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| a row with no value (transistors) | at most 4 |  | ns |  |  |  | not measured |
