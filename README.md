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

The table gives the figures of the whole circuit, from the schematic with estimated wire
loads, all from one `signoff run signoff/orgmtune.toml` of the CI, by the testbench named in
the first column. Mismatch figures are the worst of the four fixed-seed samples. The noise
is an estimate from .noise with sc_equiv in place of the switched capacitor.

| Figure (testbench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Cutoff, MHz (filter) | 50.65 | 52.51 | 49.37 | 46.5 to 53.5 |
| Cutoff with mismatch, MHz (filter, 4 samples) | 49.14 to 52.22 | | | 46.5 to 53.5 |
| Attenuation at 100 MHz, dB (filter) | 17.08 | 16.98 | 16.03 | at least 15 |
| IM3, dBc (im3) | -47.8 | -47.4 | -51.2 | at most -40 |
| Supply rejection at 1 MHz, dB, worst sample (psr) | 35.4 | 33.7 | 40.9 | at least 30 |
| Output noise 1 to 50 MHz, uVrms, estimate (noise) | 77.8 | 69.4 | 84.5 | at most 300 |
| Rail settling to 1 %, us (startup) | 2.76 | 2.98 | 1.87 | at most 5 |
| Power, mW (startup) | 6.14 | | | at most 6.5 at tt |
| Tuning loop phase margin, deg (loop) | 54.9 | 53.7 | 58.6 | at least 45 |
| Fast rail loop phase margin, deg (loop) | 72.4 | 75.1 | 74.7 | at least 45 (own row) |
| Rail impedance at 1 MHz, ohm (loop) | 6.2 | 6.5 | 7.1 | at most 15 (own row) |
| Tuned rail, V (startup) | 1.270 | 1.471 | 1.078 | |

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
