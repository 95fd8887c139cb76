| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| power at 750 MHz, whole loop in lock (transistors) | at most 14 | 3.49 | mW | tt | 3.49 | 3.49 | met on the schematic |
| static phase error at the PFD inputs, magnitude \| sign ignored | at most 150 | 14.4 | ps | tt | 14.4 | 14.4 | met on the schematic |
| whole loop on transistors reaches and holds lock at 750 MHz | at least 1 | 0 |  | tt | 0 | 0 | missed on the schematic |
| largest gap between the model's and the transistors' phase-step responses | at most 20 |  | % |  |  |  | not measured |
| jitter for 20 mV of supply ripple at 1 MHz, printed (model) | no limit |  | ps |  |  |  | not measured (stretch) |
