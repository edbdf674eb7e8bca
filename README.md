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

The table gives the figures of the whole circuit at the final state, with the extracted
core in every whole-circuit testbench. They come from `signoff sim` runs of the testbench
named in the first column. filter and tune_ctrl come from the circuit of
commit b09c762, the final one. im3, psr, noise, startup, loop, power_up, clock_stop and
model come from commit 49b8c59, the step before, which had the chopper's edge 0.24 to
0.30 ns later; b09c762 moved the filter's cutoffs by less than 0.2 %. The logic rows come from
commit 1142d94 and the core row of `signoff/orgmtune_core.toml` from commit 024679a;
neither the logic nor the core has changed since. Mismatch figures span the four
fixed-seed samples; the samples are drawn per device in netlist order and with each
device's size, so they reshuffle whenever a block's devices change (the last change was
in sc_resistor, replica and error_amp). The noise is an estimate from .noise with
sc_equiv in place of the switched capacitor. The model's figures come from the gm-C model
in model/, the others from transistors. en_restart and startup_offset were not run with
`signoff sim` at this state; their rows run in CI. tune_ctrl and sc_resistor_r are block
testbenches of the schematic. sc_resistor_r reads the sampled
resistance +0.16, +0.20 and +0.51 % above 1/(4 f C_sc) at tt, ss_cold and ff_hot
(commit 49b8c59; it holds the chopper still).

| Figure (testbench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Cutoff, MHz (filter) | 49.68 | 50.04 | 49.30 | 46.5 to 53.5 |
| Cutoff with mismatch, MHz (filter, 4 samples) | 49.00 to 51.19 | 49.17 to 51.66 | 48.72 to 50.92 | 46.5 to 53.5 |
| Cutoff at ss, 1.71 V, 85 C, MHz (filter) |  | 53.39 |  | 46.5 to 53.5 (own row) |
| Attenuation at 100 MHz, dB (filter) | 17.53 | 17.75 | 16.36 | at least 15 |
| Attenuation at ss, 1.71 V, 85 C, dB (filter) |  | 15.67 |  | at least 15 (own row) |
| Passband at 5 MHz, dB (filter) | -0.45 | 0.00 | -1.62 | 0 +/- 1 (stretch) |
| IM3, dBc (im3) | -48.8 | -45.8 | -43.7 | at most -40 |
| Products above the tones, dBc (im3) | -34.5 | -32.8 | -36.9 | at most -40 (stretch) |
| Supply rejection at 1 MHz, dB, worst sample (psr) | 69.9 |  |  | at least 30 |
| Output noise 1 to 50 MHz, uVrms, estimate (noise) | 82.7 | 72.5 | 92.7 | at most 300 |
| Rail settling to 1 %, us (startup) | 1.77 | 1.77 | 2.07 | at most 5 |
| Input common mode at READY, mV (startup) | -0.12 | -0.06 | -0.31 | +/- 5 (own row) |
| Power, mW (startup) | 6.02 |  |  | at most 6.5 at tt |
| Tuning loop phase margin, deg (loop) | 70.9 | 71.9 | 72.3 | at least 45 |
| Fast rail loop phase margin, deg (loop) | 74.5 | 77.3 | 76.6 | at least 45 (own row) |
| VDD to VRAIL at 1 MHz, dB (loop) | -30.1 | -27.5 | -28.5 | at most -20 (own row) |
| Rail impedance at 1 MHz, ohm (loop) | 4.9 | 4.7 | 6.2 | at most 15 (own row) |
| Chopper edge inside the p2 to p1 gap, nearer margin, ns (tune_ctrl) | 0.68 | 0.85 | 0.65 | at least 0.5 (own row) |
| Rail while CLK is held low, % of lock (clock_stop) | +0.95, -0.43 |  |  | +/- 1 (own rows) |
| Rail and input CM at READY after power-up, %, mV (power_up) | -0.11, -0.04 |  |  | 1 %, 5 mV (own rows) |
| Extracted core cutoff on the locked rail, MHz (core, orgmtune_core) | 51.30 | 51.84 | 50.79 | 46.5 to 53.5 |
| Model cutoff, MHz (model, gm-C model) | 50.52 | 51.28 | 49.91 | 46.5 to 53.5 (own row) |
| Model against transistor cutoff, % (model) | 1.68 | 2.35 | 1.40 | at most 3 |
| Logic testbench failures (logic_bench) | 0 |  |  | 0 |
| Setup and hold slack, ns, routed (logic_flow) | 12.81, 0.16 |  |  | at least 0 |
| Routing, DRC and antenna violations (logic_flow) | 0 |  |  | 0 |

The core testbench reads 1.5 to 1.8 MHz above the filter testbench at the same corner,
because it takes the small-signal AC response of a second core on the averaged rail,
while the filter testbench measures the running circuit with its clock and chopper. The
crossings, the Monte Carlo runs, the dynamic range and the comparison with an unregulated
rail are given in the datasheet, sections 6 and 7.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`
with their best figure. The datasheet is `doc/datasheet.rst`.

## Set-up and use

The tools are those of the chip machine image: ngspice, Yosys with read_slang, Icarus
Verilog, OpenROAD-flow-scripts (in $FLOW_HOME), Magic, netgen, KLayout with its Python
module, Python 3 with pip, and `signoff`, which is required. The two commands below do all set-up themselves on a fresh machine (the Python
packages of `requirements.txt` are installed by pip).

| Command | What it does |
|---|---|
| `make main` | Synthesises tune_ctrl to kit cells, draws the core, and runs the whole-circuit filter testbench once at tt with the extracted core, printing cutoff, passband and attenuation |
| `make test` | Runs the pytest tests of the measurements and the model, draws the core, then `signoff run` on the three configurations in `signoff/` side by side, then prints `signoff/pending`; this is what `.ci/run` calls |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list. The configuration
`signoff/orgmtune_crossing_rows.toml` holds the corner crossings that still miss a row of
the specification, so CI reads `SIGNOFF OPEN` while any of them misses.

`.ci/run` ends with the CPU minutes of every simulation, read from the run folders by
doc/run_table.py, and with its own wall and CPU minutes. Each testbench prints the CPU
seconds of its run (measure/cpu_time.py) as the last line of its log.

The longer runs are make targets outside CI: `make crossings` (block, filter and startup
testbenches at the corner crossings) and `make montecarlo` (the filter testbench at tt over
30 fixed-seed samples) write their records beside their configurations; `make
model-studies` runs the model testbench at the corners and crossings and then the model's
cutoff Monte Carlo, two-tone sweep and unregulated comparison into build/model; `make
plots` runs the testbenches behind the datasheet's plots and draws them with
doc/plots.py.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level orgmtune |
| layout/ | filter_core.py, the klayout.db script that draws the core |
| rtl/, synth/ | tune_ctrl in SystemVerilog, its Yosys script and the JSON-to-SPICE writer |
| flow/ | the stock OpenROAD flow of tune_ctrl on sky130hd: configuration, constraints and the script that times it |
| model/ | the gm-C model, its block decks, its testbench and the studies that use it |
| benches/ | ngspice testbenches (harness.spice holds the supplies, clock and loads of the whole-circuit benches), and the Icarus testbenches of tune_ctrl with their script |
| measure/ | cutoff, attenuation, IM3, supply-rejection and settling measurements used as post scripts |
| tests/ | pytest tests of the measurements, the model and the logic testbench's parser; tests/cases/ holds the inputs that the project writes, tests/faults/ the planted faults |
| signoff/ | sign-off configurations (orgmtune, kind models; orgmtune_core, kind analog; orgmtune_crossing_rows, the crossings that miss a row), the locked limits and the pending list |
| crossings/, montecarlo/ | configurations and records of the runs outside CI |
| doc/ | datasheet, design review, design failures, the plots and doc/plots.py that draws them |
