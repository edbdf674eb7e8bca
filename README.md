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
named in the first column: filter, im3, noise, startup, loop and model at commit 024679a,
psr, power_up, clock_stop and the logic at commit 1142d94 (the same circuit), and the core
row of `signoff/orgmtune_core.toml` at commit 024679a. Mismatch figures span the four
fixed-seed samples; the samples are drawn per device in netlist order, so they reshuffle
whenever a block's device count changes (the last change was in tune_ctrl's cells). The
noise is an estimate from .noise with sc_equiv in place of the switched capacitor. The
model's figures come from the gm-C model in model/, the others from transistors.
en_restart and startup_offset were not run with `signoff sim` at this state; their rows
run in CI. sc_resistor_r ran at commit 4b6d336 (the same circuit) and reads the sampled
resistance +0.84, +0.36 and +0.33 % above 1/(4 f C_sc) at tt, ss_cold and ff_hot.

| Figure (testbench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Cutoff, MHz (filter) | 49.96 | 50.26 | 49.20 | 46.5 to 53.5 |
| Cutoff with mismatch, MHz (filter, 4 samples) | 49.32 to 51.51 | 49.37 to 52.02 | 48.77 to 50.83 | 46.5 to 53.5 |
| Cutoff at ss, 1.71 V, 85 C, MHz (filter) |  | 53.36 |  | 46.5 to 53.5 (own row) |
| Attenuation at 100 MHz, dB (filter) | 17.39 | 17.64 | 16.42 | at least 15 |
| Attenuation at ss, 1.71 V, 85 C, dB (filter) |  | 15.68 |  | at least 15 (own row) |
| Passband at 5 MHz, dB (filter) | -0.45 | 0.00 | -1.60 | 0 +/- 1 (stretch) |
| IM3, dBc (im3) | -48.3 | -46.0 | -44.1 | at most -40 |
| Products above the tones, dBc (im3) | -34.6 | -32.8 | -36.8 | at most -40 (stretch) |
| Supply rejection at 1 MHz, dB, worst sample (psr) | 73.5 |  |  | at least 30 |
| Output noise 1 to 50 MHz, uVrms, estimate (noise) | 82.4 | 72.2 | 92.4 | at most 300 |
| Rail settling to 1 %, us (startup) | 1.72 | 1.77 | 2.02 | at most 5 |
| Input common mode at READY, mV (startup) | -0.01 | -0.06 | -0.11 | +/- 5 (own row) |
| Power, mW (startup) | 6.06 |  |  | at most 6.5 at tt |
| Tuning loop phase margin, deg (loop) | 71.1 | 72.2 | 72.5 | at least 45 |
| Fast rail loop phase margin, deg (loop) | 74.6 | 77.5 | 76.6 | at least 45 (own row) |
| VDD to VRAIL at 1 MHz, dB (loop) | -30.1 | -27.4 | -28.5 | at most -20 (own row) |
| Rail impedance at 1 MHz, ohm (loop) | 4.9 | 4.7 | 6.1 | at most 15 (own row) |
| Rail while CLK is held low, % of lock (clock_stop) | +0.92, -0.45 |  |  | +/- 1 (own rows) |
| Rail and input CM at READY after power-up, %, mV (power_up) | -0.11, -0.05 |  |  | 1 %, 5 mV (own rows) |
| Extracted core cutoff on the locked rail, MHz (core, orgmtune_core) | 51.30 | 51.84 | 50.79 | 46.5 to 53.5 |
| Model cutoff, MHz (model, gm-C model) | 50.16 | 51.18 | 50.00 | 46.5 to 53.5 (own row) |
| Model against transistor cutoff, % (model) | 0.41 | 1.83 | 1.63 | at most 3 |
| Logic testbench failures (logic_bench) | 0 |  |  | 0 |
| Setup and hold slack, ns, routed (logic_flow) | 12.81, 0.16 |  |  | at least 0 |
| Routing, DRC and antenna violations (logic_flow) | 0 |  |  | 0 |

The core testbench reads 1.3 to 1.6 MHz above the filter testbench at the same corner,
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
| `make test` | Runs the pytest tests of the measurements and the model, draws the core, then `signoff run` on both configurations in `signoff/` side by side, then prints `signoff/pending`; this is what `.ci/run` calls |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list.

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
| signoff/ | sign-off configurations (orgmtune, kind models; orgmtune_core, kind analog), the locked limits and the pending list |
| crossings/, montecarlo/ | configurations and records of the runs outside CI |
| doc/ | datasheet, design review, design failures, the plots and doc/plots.py that draws them |
