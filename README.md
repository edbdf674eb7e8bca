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
clean clone at commit 4068478, by the testbench named in the first column, with the
extracted core in every whole-circuit testbench. Mismatch figures span the four
fixed-seed samples. The noise is an estimate from .noise with sc_equiv in place of the
switched capacitor. That run missed the power row (6.77 mW at tt), so C1 to C3 and C_sc
were then scaled down together (8, 18 and 8 units, C_sc 38 units). The second table gives
the rows that were run again at the final state with `signoff sim`. The figures of the
first table that depend on gm or the node capacitance (IM3, noise, supply rejection) have
not been run again at the final state.

| Figure (testbench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Cutoff, MHz (filter) | 48.79 | 49.85 | 47.87 | 46.5 to 53.5 |
| Cutoff with mismatch, MHz (filter, 4 samples) | 48.60 to 49.54 | 49.65 to 50.89 | 48.06 to 48.83 | 46.5 to 53.5 |
| Cutoff at 85 C, MHz (filter) | | 53.20 | | 46.5 to 53.5 (own row) |
| Attenuation at 100 MHz, dB (filter) | 18.02 | 17.91 | 17.18 | at least 15 |
| Passband at 5 MHz, dB (filter) | -0.53 | -0.11 | -1.64 | 0 +/- 1 (stretch) |
| IM3, dBc (im3) | -50.6 | -46.9 | -45.2 | at most -40 |
| Products above the tones, dBc (im3) | -36.1 | -34.6 | -38.3 | at most -40 (stretch) |
| Supply rejection at 1 MHz, dB, worst sample (psr) | 68.1 | 65.4 | 76.4 | at least 30 |
| Output noise 1 to 50 MHz, uVrms, estimate (noise) | 76.7 | 67.4 | 86.9 | at most 300 |
| Rail settling to 1 %, us (startup) | 2.04 | 1.99 | 2.39 | at most 5 |
| Power, mW (startup) | 6.77 | | | at most 6.5 at tt |
| Tuning loop phase margin, deg (loop) | 73.5 | 74.6 | 74.6 | at least 45 |
| Fast rail loop phase margin, deg (loop) | 74.0 | 79.9 | 75.3 | at least 45 (own row) |
| VDD to VRAIL at 1 MHz, dB (loop) | -30.0 | -24.8 | -29.0 | at most -20 (own row) |
| Rail impedance at 1 MHz, ohm (loop) | 4.5 | 4.7 | 5.5 | at most 15 (own row) |
| Sampled R against 1/(4 f C_sc), % (sc_resistor_r) | +0.75 | -0.06 | +0.25 | +/- 1 (own row) |
| Extracted core cutoff on the locked rail, MHz (core, orgmtune_core) | 49.82 | 51.19 | 49.13 | 46.5 to 53.5 |

At the final state (C1 to C3 of 8, 18 and 8 units, C_sc of 38 units) these rows were run again, one testbench at a time with `signoff sim` and
`signoff run signoff/orgmtune_core.toml`, with the extracted core.

| Figure (testbench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Cutoff, MHz (filter) | 49.32 | 50.39 | 48.37 | 46.5 to 53.5 |
| Cutoff at 85 C, MHz (filter) | | 53.32 | | 46.5 to 53.5 (own row) |
| Attenuation at 100 MHz, dB (filter) | 17.76 | 17.66 | 16.85 | at least 15 |
| Attenuation at 85 C, dB (filter) | | 15.73 | | at least 15 (own row) |
| Passband at 5 MHz, dB (filter) | -0.44 | 0.00 | -1.60 | 0 +/- 1 (stretch) |
| Power, mW (startup) | 5.14 | | | at most 6.5 at tt |
| Rail settling to 1 %, us (startup) | 1.72 | | | at most 5 |
| Tuned rail, V (filter) | 1.228 | 1.430 | 1.030 | |
| Tuning loop phase margin, deg (loop) | 70.3 | | | at least 45 |
| VDD to VRAIL at 1 MHz, dB (loop) | -29.9 | | | at most -20 (own row) |
| Sampled R against 1/(4 f C_sc), % (sc_resistor_r) | +0.66 | | | +/- 1 (own row) |
| Extracted core cutoff on the locked rail, MHz (core) | 50.71 | 51.99 | 50.06 | 46.5 to 53.5 |
| IM3, dBc (im3) | | | -44.1 | at most -40 |
| Products above the tones, dBc (im3) | | | -36.3 | at most -40 (stretch) |
| Rail while CLK is held low, % of lock (clock_stop) | +0.92, -0.15 | | | +/- 1 (own rows) |
| Overshoot and relock after EN low, %, us (en_restart) | 0.09, 1.67 | | | 5 %, 5 us (own rows) |
| Rail and input CM at READY after power-up, %, mV (power_up) | -0.08, -0.19 | | | 1 %, 5 mV (own rows) |

The core testbench reads 1.4 to 1.7 MHz above the filter testbench at the same corner,
because it takes the small-signal AC response of a second core on the averaged rail,
while the filter testbench measures the running circuit with its clock and chopper.

The mode-change rows of the CI run are all met at tt: READY falls 0.125 us after the clock
stops and the rail stays within +0.91 % and -0.11 % of its lock (clock_stop), EN low for
0.5 us gives 0.19 % of overshoot and relock in 1.94 us (en_restart), and after a 1 us
supply ramp the rail is within 0.15 % and the input common mode within 1.4 mV at READY
(power_up; at ff_hot and 1.71 V 0.08 % and 0.37 mV). The crossings and the Monte Carlo
run are given in the datasheet, section 5.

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
