| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff, 50 MHz within 7 percent, no trim | at least 46.5, at most 53.5 | 53.383 | MHz | ss_hot_1v71 | 47.421 | 53.383 | met on the schematic |
| -3 dB cutoff, 50 MHz within 4 percent | at least 48, at most 52 | 53.383 | MHz | ss_hot_1v71 | 47.421 | 53.383 | missed on the schematic (stretch) |
| attenuation at 100 MHz relative to the passband | at least 15 | 14.936 | dB | ff_hot_rc_high | 14.936 | 19.296 | missed on the schematic |
| tuned rail within 1 percent of its final value after enable | at most 5 | 2.8657 | us | ff_hot_rc_high | 1.4761 | 2.8657 | met on the schematic |
| phase margin of the rail regulation loop | at least 45 | 64.639 | deg | ff_cold_1v89 | 64.639 | 76.77 | met on the schematic |
| passband gain at 5 MHz within 1 dB of 0 dB | at least -1, at most 1 | -1.6811 | dB | ff_hot_rc_high | -1.6811 | 0.0275 | missed on the schematic (stretch) |
| differential DC gain of a unit cell into its next stage, positive and at least 30 dB | at least 31.6 | -209.16 |  | ss_cold_rc_low | -209.16 | 115.04 | missed on the schematic (stretch) |
| switched-capacitor resistance from the plate sample, 3 ns gap against 1 ns | at least -1, at most 1 | -0.07478 | % | ss_hot_1v71 | -0.07478 | 0.01038 | met on the schematic |
| replica input common mode against the common mode of a core node | at least -5, at most 5 | -0.79653 | mV | ss_cold_rc_low | -0.79653 | 0.24862 | met on the schematic |
| reference tap voltage with the rail at 0 V, so VRAIL = 0 is no DC solution | at least 100 | 119.03 | mV | ff_hot_1v71 | 119.03 | 168.05 | met on the schematic |
| core input common mode at READY against its settled value | at least -5, at most 5 | -1.9265 | mV | ss_hot_1v71 | -1.9265 | -0.0708 | met on the schematic |
| non-overlap gap of the two phases into their switch loads | at least 1, at most 3 | 1.2347 | ns | ff_cold_1v89 | 1.2347 | 1.9491 | met on the schematic |
| phase margin of the fast loop from rail_regulator through the pass device | at least 45 | 67.432 | deg | ss_cold_rc_low | 67.432 | 81.315 | met on the schematic |
| rail impedance at the 1 MHz tone difference, both loops closed | at most 15 | 6.2425 | ohm | ff_hot_1v71 | 4.8621 | 6.2425 | met on the schematic |
| replica chopper edge inside the gap from p2 to p1, nearer margin | at least 0.5 | 0.4989 | ns | ff_hot_rc_high | 0.4989 | 0.7673 | missed on the schematic |
| VDD to VRAIL at 1 MHz with both loops closed | at most -20 | -27.591 | dB | ff_hot_1v71 | -29.559 | -27.591 | met on the schematic |
| sampled resistance against 1/(4 f C_sc) at the locked rail, worse of the 1 and 3 ns gaps | at least -1, at most 1 | 0.54797 | % | ss_cold_rc_low | -0.051903 | 0.54797 | met on the schematic |
| clk_ok falling after the last CLK edge, longer than a clock period and early enough for READY to fall within 1 us | at least 60, at most 700 | 94.538 | ns | ff_hot_1v71 | 94.538 | 137.83 | met on the schematic |
