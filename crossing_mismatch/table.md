| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff of every sample, 50 MHz within 7 percent, ss at 1.71 V and 85 C, R and C high | at least 46.5, at most 53.5 | 54.441 | MHz | ss_hot_1v71 sample 6 | 51.496 | 54.441 | missed on the schematic |
| -3 dB cutoff of every sample, 50 MHz within 7 percent, ff at 1.89 V and -20 C, R and C low | at least 46.5, at most 53.5 | 46.191 | MHz | ff_cold_1v89 sample 15 | 46.191 | 50.346 | missed on the schematic |
| READY of every sample before the tone window opens, ss at 1.71 V and 85 C, R and C high | at most 4.55 | 4.3132 | us | ss_hot_1v71 sample 5 | 4.3131 | 4.3132 | met on the schematic |
| READY of every sample before the tone window opens, ff at 1.89 V and -20 C, R and C low | at most 4.55 | 3.513 | us | ff_cold_1v89 sample 1 | 2.7129 | 3.513 | met on the schematic |
| settled rail of every sample over the tone window, for the lock's share of the spread | at least 0.5, at most 1.89 | 1.3807 | V | ss_hot_1v71 sample 6 | 1.3496 | 1.3807 | met on the schematic |
| settled rail of every sample over the tone window, for the lock's share of the spread | at least 0.5, at most 1.89 | 1.1071 | V | ff_cold_1v89 sample 3 | 1.1071 | 1.1228 | met on the schematic |
