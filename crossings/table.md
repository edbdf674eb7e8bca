| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff, 50 MHz within 7 percent, no trim | at least 46.5, at most 53.5 | 52.785 | MHz | ss_hot_1v71 | 47.526 | 52.785 | met on the schematic |
| -3 dB cutoff, 50 MHz within 4 percent | at least 48, at most 52 | 52.785 | MHz | ss_hot_1v71 | 47.526 | 52.785 | missed on the schematic (stretch) |
| attenuation at 100 MHz relative to the passband | at least 15 | 15.371 | dB | ff_hot_rc_high | 15.371 | 19.545 | met on the schematic |
| tuned rail within 1 percent of its final value after enable | at most 5 | 3.0187 | us | ss_hot_1v71 | 1.5182 | 3.0187 | met on the schematic |
| phase margin of the rail regulation loop | at least 45 | 63.593 | deg | ff_cold_1v89 | 63.593 | 75.813 | met on the schematic |
| passband gain at 5 MHz within 1 dB of 0 dB | at least -1, at most 1 | -1.5699 | dB | ff_hot_1v71 | -1.5699 | 0.0265 | missed on the schematic (stretch) |
| differential DC gain of a unit cell into its next stage, positive and at least 30 dB | at least 31.6 | -209.16 |  | ss_cold_rc_low | -209.16 | 115.04 | missed on the schematic (stretch) |
| switched-capacitor resistance from the plate sample, 3 ns gap against 1 ns | at least -1, at most 1 | -0.072514 | % | ss_hot_1v71 | -0.072514 | 0.0093534 | met on the schematic |
| replica input common mode against the common mode of a core node | at least -5, at most 5 | -0.79653 | mV | ss_cold_rc_low | -0.79653 | 0.24862 | met on the schematic |
| reference tap voltage with the rail at 0 V, so VRAIL = 0 is no DC solution | at least 100 | 119.03 | mV | ff_hot_1v71 | 119.03 | 168.05 | met on the schematic |
| core input common mode at READY against its settled value | at least -5, at most 5 | 0.0764 | mV | ss_cold_rc_low | -0.0245 | 0.0764 | met on the schematic |
| non-overlap gap of the two phases into their switch loads | at least 1, at most 3 | 2.7389 | ns | ss_hot_1v71 | 1.734 | 2.7389 | met on the schematic |
| phase margin of the fast loop from rail_regulator through the pass device | at least 45 | 66.945 | deg | ss_cold_rc_low | 66.945 | 81.169 | met on the schematic |
| rail impedance at the 1 MHz tone difference, both loops closed | at most 15 | 6.5097 | ohm | ff_hot_1v71 | 5.003 | 6.5097 | met on the schematic |
| replica chopper edge inside the gap from p2 to p1, nearer margin | at least 0.5 | 0.5171 | ns | ff_cold_1v89 | 0.5171 | 0.6871 | met on the schematic |
| VDD to VRAIL at 1 MHz with both loops closed | at most -20 | -27.454 | dB | ff_hot_1v71 | -29.378 | -27.454 | met on the schematic |
| sampled resistance against 1/(4 f C_sc) at the locked rail, worse of the 1 and 3 ns gaps | at least -1, at most 1 | 0.5328 | % | ss_cold_rc_low | -0.091828 | 0.5328 | met on the schematic |
| clk_ok falling after the last CLK edge, longer than a clock period and early enough for READY to fall within 1 us | at least 60, at most 700 | 94.538 | ns | ff_hot_1v71 | 94.538 | 137.83 | met on the schematic |
| rise of ref over a 16-cycle window at which still falls: 4 mV or more passes a settled loop, 10 mV or less only a window that began within about 1.2 % of the lock | at least 4, at most 10 | 5.5477 | mV | ss_cold_rc_low | 5.5477 | 8.151 | met on the schematic |
| fall of ref over a 16-cycle window at which still falls: 4 mV or more passes a settled loop, 10 mV or less only a window that began within about 1.2 % of the lock | at least 4, at most 10 | 8.486 | mV | ff_hot_rc_high | 5.801 | 8.486 | met on the schematic |
| still stays high through a window in which ref holds, look edges included | at least 90 | 98.865 | % | ff_hot_1v71 | 98.865 | 99.102 | met on the schematic |
