| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential DC gain | at least 60 | 65.904 | dB | ff_hot | 65.904 | 69.944 | met on the schematic |
| Supply power at 1.2 V | at most 1 | 0.83748 | mW | tt | 0.83748 | 0.83748 | met on the schematic |
| Input offset left after the trim search | at most 1 | 0.75 | mV | tt sample 2 | 0.25 | 0.75 | met on the schematic |
| Spread of the output common-mode error | at most 3 | 5.0008 | mV | ss_hot, sigma of 30 samples | 5.0008 | 5.0008 | missed on the schematic |
