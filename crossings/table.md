| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff, 50 MHz within 7 percent, no trim | at least 46.5, at most 53.5 | 56.896 | MHz | ss_hot_1v71 | 47.83 | 56.896 | missed on the schematic |
| -3 dB cutoff, 50 MHz within 4 percent | at least 48, at most 52 | 56.896 | MHz | ss_hot_1v71 | 47.83 | 56.896 | missed on the schematic (stretch) |
| attenuation at 100 MHz relative to the passband | at least 15 | 13.992 | dB | ss_hot_1v71 | 13.992 | 18.526 | missed on the schematic |
| tuned rail within 1 percent of its final value after enable | at most 5 | 3.2952 | us | ss_cold_rc_low | 2.3156 | 3.2952 | met on the schematic |
| phase margin of the rail regulation loop | at least 45 | 42.634 | deg | ss_cold_rc_low | 42.634 | 66.118 | missed on the schematic |
| passband gain at 5 MHz within 1 dB of 0 dB | at least -1, at most 1 | -1.5837 | dB | ff_hot_rc_high | -1.5837 | 0.7736 | missed on the schematic (stretch) |
| differential DC gain of a unit cell into its next stage, positive and at least 30 dB | at least 31.6 |  |  |  |  |  | not measured (stretch) |
| switched-capacitor resistance from the plate sample, 3 ns gap against 1 ns | at least -1, at most 1 | -0.38276 | % | ss_hot_1v71 | -0.38276 | 0.0032514 | met on the schematic |
| replica input common mode against the common mode of a core node | at least -5, at most 5 | 0.80822 | mV | ff_hot_rc_high | -0.40199 | 0.80822 | met on the schematic |
| reference tap voltage with the rail at 0 V, so VRAIL = 0 is no DC solution | at least 100 | 120.13 | mV | ss_cold_rc_low | 120.13 | 170.57 | met on the schematic |
| core input common mode at READY against its settled value | at least -5, at most 5 | 4.9914 | mV | ss_cold_rc_low | -3.1415 | 4.9914 | met on the schematic |
| non-overlap gap of the two phases into their switch loads | at least 1, at most 3 | 1.2347 | ns | ff_cold_1v89 | 1.2347 | 1.9491 | met on the schematic |
| phase margin of the fast loop from rail_regulator through the pass device | at least 45 | 64.603 | deg | ss_cold_rc_low | 64.603 | 79.828 | met on the schematic |
| rail impedance at the 1 MHz tone difference, both loops closed | at most 15 | 8.3143 | ohm | ss_cold_rc_low | 5.5486 | 8.3143 | met on the schematic |
| replica chopper edge inside the gap from p2 to p1, nearer margin | at least 0.5 | 0.6038 | ns | ff_cold_1v89 | 0.6038 | 0.8935 | met on the schematic |
