| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff of every sample, 50 MHz within 7 percent | at least 46.5, at most 53.5 | 47.64 | MHz | tt sample 20 | 47.64 | 51.508 | met on the schematic |
| mean cutoff of the samples | at least 46.5, at most 53.5 | 49.704 | MHz | tt, mean of 30 samples | 49.704 | 49.704 | met on the schematic |
| mean cutoff plus and minus three sigma | at least 46.5, at most 53.5 | 46.644 | MHz | tt, 3sigma of 30 samples | 46.644 | 52.764 | met on the schematic |
| sigma of the cutoff over its mean, the 1 percent mismatch budget | at most 0.01 | 0.020523 |  | tt, sigma/mean of 30 samples | 0.020523 | 0.020523 | missed on the schematic (stretch) |
| passband gain at 5 MHz of every sample | at least -1, at most 1 | -0.7839 | dB | tt sample 29 | -0.7839 | 0.0969 | met on the schematic (stretch) |
