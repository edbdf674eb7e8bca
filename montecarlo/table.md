| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff of every sample, 50 MHz within 7 percent | at least 46.5, at most 53.5 | 54.031 | MHz | tt sample 30 | 48.075 | 54.031 | missed on the schematic |
| mean cutoff of the samples | at least 46.5, at most 53.5 | 50.765 | MHz | tt, mean of 30 samples | 50.765 | 50.765 | met on the schematic |
| mean cutoff plus and minus three sigma | at least 46.5, at most 53.5 | 55.07 | MHz | tt, 3sigma of 30 samples | 46.46 | 55.07 | missed on the schematic |
| sigma of the cutoff over its mean, the 1 percent mismatch budget | at most 0.01 | 0.028268 |  | tt, sigma/mean of 30 samples | 0.028268 | 0.028268 | missed on the schematic (stretch) |
| passband gain at 5 MHz of every sample | at least -1, at most 1 | 0.6807 | dB | tt sample 4 | -0.6031 | 0.6807 | met on the schematic (stretch) |
