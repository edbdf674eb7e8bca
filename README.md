# orgmtune

orgmtune is a fully differential third-order Butterworth gm-C low-pass filter with a
50 MHz cutoff, for the I or Q baseband of a wideband receiver on SKY130. It is a leapfrog
ladder of Nauta inverter transconductors. The inverters run from a tuned rail (VRAIL) that a
master-slave loop regulates until a replica transconductor equals a switched-capacitor
resistor clocked at 20 MHz. The integrating capacitors and the switched capacitor are built
from one unit MIM, so the cutoff follows a capacitor ratio and the reference clock, and
supply, process and temperature move only the rail. A fast regulator inside the tuning loop
keeps the rail stiff against the core's own supply current, and the tuning amplifier's
output is referred to ground, so the supply does not reach the rail. The filter core is
drawn by a klayout.db script and every whole-circuit testbench simulates its extraction.

```
 INP/INN --[input_bias]--[filter_core: gm_cell x8, C1 C2 C3, drawn]-- OUTP/OUTN
             ^ fast            | VRAIL
 VDD --[pass_device]---------- VRAIL ------------------------------+
          ^ gate                 | fb                              |
     [rail_regulator] <----------+                                 |
          ^ ref (ground-referred)                                  |
     [error_amp] <-- plate sample sp/sn, refp/refn -- [replica: gm_cell at the trip point, chopped]
          ^ IBIAS 10 uA, run (hold)                      | outp, outn
 CLK --[clock_gen]-- p1, p2, clk_ok -----------------> [sc_resistor, ping-pong plate sampler]
 EN ---[tune_ctrl]-- run, fast, tune, READY, chop
```

## Results

The first table gives the figures of the whole circuit from one run of `.ci/run` on a
clean clone at commit e630995, by the testbench named in the first column, with the
extracted core in every whole-circuit testbench. Mismatch figures span the four
fixed-seed samples. The noise is an estimate from .noise with sc_equiv in place of the
switched capacitor. That run missed two own rows: the lowest ff_hot mismatch sample
(46.26 MHz) and the input common mode at READY at ff_hot (-5.52 mV). The changes made
after it are in orgmtune: design failures and fixes, section 3.7, and the second table gives the rows that were run
again at the final state with `signoff sim`, also on the extracted core. The figures of
the first table that the second does not repeat (IM3, noise, supply rejection, the loops)
have not been run at the final state.

| Figure (testbench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Cutoff, MHz (filter) | 49.43 | 50.06 | 48.68 | 46.5 to 53.5 |
| Cutoff with mismatch, MHz (filter, 4 samples) | 46.79 to 50.57 | 46.92 to 51.43 | 46.26 to 49.72 | 46.5 to 53.5 |
| Cutoff at ss, 1.71 V, 85 C, MHz (filter) |  | 52.97 |  | 46.5 to 53.5 (own row) |
| Attenuation at 100 MHz, dB (filter) | 17.66 | 17.74 | 16.63 | at least 15 |
| Attenuation at ss, 1.71 V, 85 C, dB (filter) |  | 15.84 |  | at least 15 (own row) |
| Passband at 5 MHz, dB (filter) | -0.45 | -0.02 | -1.97 | 0 +/- 1 (stretch) |
| IM3, dBc (im3) | -48.3 | -45.5 | -47.2 | at most -40 |
| Products above the tones, dBc (im3) | -34.4 | -32.8 | -37.4 | at most -40 (stretch) |
| Supply rejection at 1 MHz, dB, worst sample (psr) | 61.9 | 58.5 | 65.0 | at least 30 |
| Output noise 1 to 50 MHz, uVrms, estimate (noise) | 82.7 | 72.4 | 92.9 | at most 300 |
| Rail settling to 1 %, us (startup) | 2.22 | 2.17 | 2.72 | at most 5 |
| Input common mode at READY, mV (startup) | -0.11 | -0.26 | -5.52 | +/- 5 (own row) |
| Power, mW (startup) | 5.95 |  |  | at most 6.5 at tt |
| Tuning loop phase margin, deg (loop) | 68.8 | 70.7 | 69.8 | at least 45 |
| Fast rail loop phase margin, deg (loop) | 74.5 | 77.4 | 76.5 | at least 45 (own row) |
| VDD to VRAIL at 1 MHz, dB (loop) | -29.8 | -24.9 | -28.8 | at most -20 (own row) |
| Rail impedance at 1 MHz, ohm (loop) | 5.0 | 4.7 | 6.3 | at most 15 (own row) |
| Sampled R against 1/(4 f C_sc), % (sc_resistor_r) | +0.67 | +0.35 | +0.35 | +/- 1 (own row) |
| Sampled R at ss, 1.71 V, 85 C, % (sc_resistor_r) |  | +0.76 |  | +/- 1 (own row) |
| Rail while CLK is held low, % of lock (clock_stop) | +0.44, -0.27 |  |  | +/- 1 (own rows) |
| Overshoot and relock after EN low, %, us (en_restart) | 0.20, 2.19 |  |  | 5 %, 5 us (own rows) |
| Rail and input CM at READY after power-up, %, mV (power_up) | -0.04, -0.13 |  |  | 1 %, 5 mV (own rows) |
| Extracted core cutoff on the locked rail, MHz (core, orgmtune_core) | 50.90 | 51.62 | 50.19 | 46.5 to 53.5 |

At the final state (commit f12f8f9) these rows were run again with `signoff sim`, on the
extracted core. The last two rows ran one step earlier, before the 0.6 % trim of
error_amp's sample tail, which lowers the cutoff about 0.5 %. The other rows of the first
table were not run at the final state.

| Figure (testbench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Cutoff, MHz (filter) | 49.92 | 50.29 | 49.15 | 46.5 to 53.5 |
| Cutoff with mismatch, MHz (filter, 4 samples) | 47.15 to 51.08 | 46.98 to 51.77 | 46.59 to 50.55 | 46.5 to 53.5 |
| Cutoff at ss, 1.71 V, 85 C, MHz (filter) | | 53.37 | | 46.5 to 53.5 (own row) |
| Attenuation at 100 MHz, dB (filter) | 17.40 | 17.62 | 16.44 | at least 15 |
| Attenuation at ss, 1.71 V, 85 C, dB (filter) | | 15.68 | | at least 15 (own row) |
| Passband at 5 MHz, dB (filter) | -0.45 | -0.00 | -1.60 | 0 +/- 1 (stretch) |
| Input common mode at READY, mV (startup, before the tail trim) | | | -0.22 | +/- 5 (own row) |
| Rail while CLK is held low, % of lock (clock_stop, before the tail trim) | +0.91, -0.46 | | | +/- 1 (own rows) |

In the CI run of commit e630995 the core testbench reads 1.5 to 1.6 MHz above the filter
testbench at the same corner,
because it takes the small-signal AC response of a second core on the averaged rail,
while the filter testbench measures the running circuit with its clock and chopper.
The crossings and the Monte Carlo run are given in the datasheet, section 5; neither has
been run at the final state.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`
with their best figure. The datasheet is `doc/datasheet.rst`.

## Set-up and use

The tools are those of the chip machine image: ngspice, Yosys with read_slang, Magic,
netgen, KLayout with its Python module, Python 3 with pip, and `signoff`, which is
required. The two commands below do all set-up themselves on a fresh machine (the Python
packages of `requirements.txt` are installed by pip).

| Command | What it does |
|---|---|
| `make main` | Synthesises tune_ctrl to kit cells, draws the core, and runs the whole-circuit filter testbench once at tt with the extracted core, printing cutoff, passband and attenuation |
| `make test` | Runs the measurement tests (pytest), draws the core, then `signoff run` on both configurations in `signoff/` side by side, then prints `signoff/pending`; this is what `.ci/run` calls |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list.

The longer runs are make targets outside CI, and each writes its record beside its
configuration: `make crossings` (block, filter and startup testbenches at the corner
crossings) and `make montecarlo` (the filter testbench at tt over 30 fixed-seed samples).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level orgmtune |
| layout/ | filter_core.py, the klayout.db script that draws the core |
| rtl/, synth/ | tune_ctrl in SystemVerilog, its Yosys script and the JSON-to-SPICE writer |
| benches/ | ngspice testbenches; harness.spice holds the supplies, clock and loads of the whole-circuit benches |
| measure/ | cutoff, attenuation, IM3, supply-rejection and settling measurements used as post scripts |
| tests/ | pytest tests of the measurements; tests/cases/ holds the inputs that the project writes, tests/faults/ the planted faults |
| signoff/ | sign-off configurations (orgmtune, kind models; orgmtune_core, kind analog), the locked limits and the pending list |
| crossings/, montecarlo/ | configurations and records of the runs outside CI |
| doc/ | datasheet, design review, design failures and the layout picture |
