# Cutoff with mismatch at the two extreme crossings

The filter testbench was run over fixed-seed mismatch samples at the two crossings where
the cutoff without mismatch is highest and lowest, with the extracted core: 8 samples at
ss, 1.71 V, 85 C with resistors and capacitors high, and 16 samples at ff, 1.89 V, -20 C
with resistors and capacitors low. The run was `signoff run
crossing_mismatch/orgmtune_crossing_mismatch.toml -j 5 -v --out build/crossing_mismatch`,
the command of `make crossing_mismatch RUNS=5`, on a clean clone of commit 480efd7 with this
configuration added. It took 80 wall minutes and 380.6 CPU minutes, 15.9 CPU minutes a run,
beside three scratch runs. Without mismatch the filter testbench reads 52.79 and 47.53 MHz
at these crossings (`make crossings` on commit 990e269, the same circuit). The rows and
every sample's figure are in table.md and values.csv beside this file. signoff labels the
rows "on the schematic", although every run's netlist holds the Magic extraction of
filter_core.

## 1 Cutoff

The table lists the cutoff over the samples at each crossing.

| Crossing                                  | Samples | Lowest to highest   | Mean      | Sigma             | Outside 46.5 to 53.5 MHz                    |
|-------------------------------------------|---------|---------------------|-----------|-------------------|---------------------------------------------|
| ss, 1.71 V, 85 C, R and C high            | 8       | 51.50 to 54.44 MHz  | 53.20 MHz | 1.00 MHz (1.89 %) | 3: samples 1, 6 and 7 (54.33, 54.44, 53.98) |
| ff, 1.89 V, -20 C, R and C low            | 16      | 46.19 to 50.35 MHz  | 47.91 MHz | 1.19 MHz (2.48 %) | 2: samples 9 and 15 (46.41, 46.19)          |

The cutoff with mismatch fails the specification's 46.5 to 53.5 MHz at both crossings.
READY rose at 4.31 us in every sample at ss, 1.71 V, 85 C and at 2.71 to 3.51 us at ff,
1.89 V, -20 C, before the tones at 4.5 us, and the attenuation at 100 MHz was 15.36 dB or
more.

## 2 Share of the rail

A straight line fitted to each crossing's cutoff against its settled rail (the filter
testbench's vrail_v, 4.75 to 5.75 us) gives the split below.

| Quantity                                  | ss, 1.71 V, 85 C | ff, 1.89 V, -20 C |
|-------------------------------------------|------------------|-------------------|
| Sigma of the settled rail                 | 8.9 mV           | 3.8 mV            |
| Slope of cutoff against rail              | 102 MHz/V        | 179 MHz/V         |
| Share of the variance carried by the rail | 81 %             | 32 %              |
| Sigma left at a given rail (core)         | 0.44 MHz         | 0.98 MHz          |

At ss, 1.71 V, 85 C the lock carries most of the spread, as at tt (montecarlo/record.md).
At ff, 1.89 V, -20 C the rail carries a third of it and the core's own mismatch the rest.
With 16 samples these shares are rough.

The miss stands in signoff/pending as cutoff_mismatch_crossings. Design failures and
fixes, 1.24, gives its cause and the attempts made so far.
