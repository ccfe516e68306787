| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency (transistors) | at most 3 | 3.2 | GHz | tt temp=-40 | 2.6 | 3.2 | missed on the schematic |
| highest frequency (transistors) | at least 5 | 4.9 | GHz | tt temp=105 | 4.9 | 5.6 | missed on the schematic |
| integrated jitter, low-noise mode (model, estimate) | at most 5 | 3.5 | ps | ss | 2.5 | 3.5 | met on the schematic |
| time to lock (model) | at most 4 | 2 | us | tt | 1.5 | 2 | met on the schematic |
| power in low-noise mode (transistors and model) | at most 20 | 1.8 | mW | tt | 1.8 | 1.8 | met on the schematic |
| failed checks of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| a stretch row (transistors) | at most 1 | 1.5 | ps | tt | 0.5 | 1.5 | missed on the schematic (stretch) |
| clock period of the flow | at most 4 |  | ns |  |  |  | not measured |
