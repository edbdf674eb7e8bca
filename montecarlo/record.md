# Cutoff over 30 mismatch samples at tt

The filter testbench was run at tt over 30 fixed-seed mismatch samples on the
schematic core (`make montecarlo`, 30 runs of about 4.3 CPU minutes each), at commit
d7f10fa: before the core was drawn, with the earlier plate sampler (2/0.15 track
switches) and C_sc of four 34.87 um plates. It has not been run again on the drawn
core, nor since the replica became two cells with four diode pairs for its input common
mode. The mismatch-free run at tt gave 50.62 MHz. The rows and every sample's figure
are in table.md and values.csv beside this file.

## 1 Spread

The table lists the spread of the cutoff.

| Figure                    | Value                     |
|---------------------------|---------------------------|
| Mean                      | 50.765 MHz                |
| Sigma                     | 1.435 MHz (2.83 %)        |
| Lowest sample             | 48.075 MHz (sample 8)     |
| Highest sample            | 54.031 MHz (sample 30)    |
| Mean plus and minus 3 sigma | 46.46 to 55.07 MHz      |
| Passband, every sample    | -0.603 to +0.681 dB       |

Sample 30 misses the specification's 46.5 to 53.5 MHz, and the 3-sigma range
misses it on both sides. The 1 % sigma of the mismatch budget is missed by a
factor of 2.8.

## 2 Contributors

The loop sets the rail from the replica, so mismatch reaches the cutoff in two
ways. Errors of the lock (the replica's gm against the core's average, the
sampler's charge injection and the error amplifier's offset) move the settled
rail, while mismatch inside the core moves the cutoff at a given rail. A straight
line fitted to the 30 samples' cutoff against their settled rail gives the split
below.

| Quantity                                  | Value          |
|-------------------------------------------|----------------|
| Sigma of the settled rail                 | 9.5 mV         |
| Slope of cutoff against rail              | 145.5 MHz/V    |
| Share of the variance carried by the rail | 93 %           |
| Sigma left at a given rail (core)         | 0.38 MHz (0.75 %) |

The lock path carries about 1.39 MHz of the 1.44 MHz sigma. The core's own
mismatch alone would meet the 1 % budget. The lock path was not split further
between the replica, the sampler and the amplifier in this run. One later sample
was split by block through the kit devices' mult parameter, which scales only
their mismatch term (orgmtune: design failures and fixes, section 3.5). The amplifier's offset budget of
0.7 mV (1 sigma) against the 150 mV reference would account for about 0.5 % by
hand, which leaves the replica's single cell against the eight core cells as the
likely largest term.
