# Cutoff over 30 mismatch samples at tt

The filter testbench was run at tt over 30 fixed-seed mismatch samples with the
extracted core (`make montecarlo RUNS=5`, commit e9fda57, 57 minutes on a machine
shared with a CI run). The replica is two cells with four trip-point diode pairs,
and C_sc is 78 units. The mismatch-free run at tt gave 49.96 MHz (filter, signoff sim
on commit 024679a, the same circuit). The rows and every sample's figure are in
table.md and values.csv beside this file. signoff labels the rows "on the schematic",
although every run's netlist holds the Magic extraction of filter_core.

## 1 Spread

The table lists the spread of the cutoff.

| Figure                      | Value                     |
|-----------------------------|---------------------------|
| Mean                        | 49.70 MHz                 |
| Sigma                       | 1.00 MHz (2.02 %)         |
| Lowest sample               | 47.64 MHz (sample 20)     |
| Highest sample              | 51.51 MHz (sample 3)      |
| Mean plus and minus 3 sigma | 46.64 to 52.76 MHz        |
| Passband, every sample      | -0.78 to +0.10 dB         |

Every sample and the 3-sigma range lie inside the specification's 46.5 to 53.5 MHz.
The 1 % sigma of the mismatch budget is missed by a factor of 2.

## 2 Contributors

The loop sets the rail from the replica, so mismatch reaches the cutoff in two
ways. Errors of the lock (the replica's gm against the core's average, the
sampler's charge injection and the error amplifier's offset) move the settled
rail, while mismatch inside the core moves the cutoff at a given rail. A straight
line fitted to the 30 samples' cutoff against their settled rail (the filter
testbench's vrail_v, 3.7 to 4.7 us) gives the split below.

| Quantity                                  | Value             |
|-------------------------------------------|-------------------|
| Sigma of the settled rail                 | 5.8 mV            |
| Slope of cutoff against rail              | 159 MHz/V         |
| Share of the variance carried by the rail | 84 %              |
| Sigma left at a given rail (core)         | 0.40 MHz (0.80 %) |

The earlier run (commit d7f10fa, schematic core, one replica cell, sigma 2.83 %,
rail sigma 9.5 mV) shows that the second replica cell and the four diode pairs took
the lock's share down, and the lock is still the larger part. The gm-C model's Monte
Carlo of 2,000 draws, with block sigmas taken at ff_hot, gives 2.29 % at tt
(orgmtune datasheet, section 7.2).
