| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff, 50 MHz within 7 percent, no trim | at least 46.5, at most 53.5 | 53.362 | MHz | ss_hot_1v71 | 47.441 | 53.362 | met on the schematic |
| -3 dB cutoff, 50 MHz within 4 percent | at least 48, at most 52 | 53.362 | MHz | ss_hot_1v71 | 47.441 | 53.362 | missed on the schematic (stretch) |
| attenuation at 100 MHz relative to the passband | at least 15 | 14.911 | dB | ff_hot_rc_high | 14.911 | 19.136 | missed on the schematic |
| tuned rail within 1 percent of its final value after enable | at most 5 | 2.7677 | us | ss_hot_1v71 | 1.4708 | 2.7677 | met on the schematic |
| phase margin of the rail regulation loop | at least 45 | 64.899 | deg | ff_cold_1v89 | 64.899 | 77.009 | met on the schematic |
| passband gain at 5 MHz within 1 dB of 0 dB | at least -1, at most 1 | -1.6738 | dB | ff_hot_rc_high | -1.6738 | 0.0242 | missed on the schematic (stretch) |
| differential DC gain of a unit cell into its next stage, positive and at least 30 dB | at least 31.6 | -209.16 |  | ss_cold_rc_low | -209.16 | 115.04 | missed on the schematic (stretch) |
| switched-capacitor resistance from the plate sample, 3 ns gap against 1 ns | at least -1, at most 1 | -0.016623 | % | ss_hot_1v71 | -0.016623 | 0.015163 | met on the schematic |
| replica input common mode against the common mode of a core node | at least -5, at most 5 | -0.79653 | mV | ss_cold_rc_low | -0.79653 | 0.24872 | met on the schematic |
| reference tap voltage with the rail at 0 V, so VRAIL = 0 is no DC solution | at least 100 | 119.03 | mV | ff_hot_1v71 | 119.03 | 168.05 | met on the schematic |
| core input common mode at READY against its settled value | at least -5, at most 5 | -1.9415 | mV | ss_hot_1v71 | -1.9415 | -0.0861 | met on the schematic |
| non-overlap gap of the two phases into their switch loads | at least 1, at most 3 | 1.2347 | ns | ff_cold_1v89 | 1.2347 | 1.9491 | met on the schematic |
| phase margin of the fast loop from rail_regulator through the pass device | at least 45 | 67.57 | deg | ss_cold_rc_low | 67.57 | 81.359 | met on the schematic |
| rail impedance at the 1 MHz tone difference, both loops closed | at most 15 | 6.1812 | ohm | ff_hot_1v71 | 4.8278 | 6.1812 | met on the schematic |
| replica chopper edge inside the gap from p2 to p1, nearer margin | at least 0.5 | 0.5079 | ns | ff_hot_rc_high | 0.5079 | 0.7693 | met on the schematic |
| VDD to VRAIL at 1 MHz with both loops closed | at most -20 | -27.607 | dB | ss_hot_1v71 | -29.617 | -27.607 | met on the schematic |
| sampled resistance against 1/(4 f C_sc) at the locked rail, worse of the 1 and 3 ns gaps | at least -1, at most 1 | 1.0069 | % | ff_hot_1v71 | 0.18664 | 1.0069 | missed on the schematic |
| clk_ok falling after the last CLK edge, longer than a clock period and early enough for READY to fall within 1 us | at least 60, at most 700 | 94.538 | ns | ff_hot_1v71 | 94.538 | 137.83 | met on the schematic |
