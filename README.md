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
 EN ---[tune_ctrl]-- run, fast, tune, READY, chop, look <-- still -- [lock_detect on ref]
```

## Results

The table gives the figures of the whole circuit from one CI run, `.ci/run` on a clean
clone of commit 207d55a with an empty HOME, read from its run folders under build/signoff.
Every whole-circuit testbench simulates the extracted core, and the core row comes from
`signoff/orgmtune_core.toml`. Mismatch figures span the four fixed-seed samples. The noise
is an estimate from .noise with sc_equiv in place of the switched capacitor. The model's
figures come from the gm-C model in model/, the others from transistors. tune_ctrl and
sc_resistor_r are block testbenches of the schematic. sc_resistor_r reads the sampled
resistance +0.15, +0.18 and +0.50 % above 1/(4 f C_sc) at tt, ss_cold and ff_hot. The psr,
startup, power_up and clock_stop figures come from a 2 ns maximum step, which moves the
worst psr sample by up to 2.5 dB and the settling at ss_cold by 0.1 us against the 0.2 ns
step of the other whole-circuit testbenches (design failures and fixes, 2.15). The same
run took 103 minutes on 8 cores and 733 CPU minutes, against targets of 30 and 200; the
CI run of commit f111fa1 had taken 68 and 498 for nearly the same work (section 6 of the
design review).

| Figure (testbench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Cutoff, MHz (filter) | 49.54 | 49.79 | 49.29 | 46.5 to 53.5 |
| Cutoff with mismatch, MHz (filter, 4 samples) | 48.57 to 51.64 | 48.83 to 52.21 | 48.17 to 51.08 | 46.5 to 53.5 |
| Cutoff at ss, 1.71 V, 85 C, MHz (filter, without mismatch) |  | 52.79 |  | 46.5 to 53.5 (own row) |
| Attenuation at 100 MHz, dB (filter) | 17.86 | 18.13 | 16.72 | at least 15 |
| Attenuation at ss, 1.71 V, 85 C, dB (filter) |  | 16.14 |  | at least 15 (own row) |
| Attenuation at ff, 1.89 V, 85 C, R and C high, dB (filter, orgmtune_crossing_rows) |  |  | 15.37 | at least 15 |
| Passband at 5 MHz, dB (filter) | -0.43 | 0.02 | -1.57 | 0 +/- 1 (stretch) |
| IM3, dBc (im3) | -48.3 | -45.6 | -43.5 | at most -40 |
| Products above the tones, dBc (im3) | -34.0 | -32.3 | -36.4 | at most -40 (stretch) |
| Supply rejection at 1 MHz, dB, worst sample (psr) | 65.3 | 64.6 | 68.8 | at least 30 |
| Output noise 1 to 50 MHz, uVrms, estimate (noise) | 86.4 | 76.5 | 91.8 | at most 300 |
| Rail settling to 1 % after EN, us (startup; 10 uA source beside 1 Mohm into ibias, EN on a supply settled from its DC operating point) | 2.07 | 2.12 | 2.22 | at most 5 |
| READY after the rail's 1 % settling, us (startup; 10 uA source beside 1 Mohm into ibias, EN on a supply settled from its DC operating point) | 1.35 | 1.29 | 1.20 | 0 to 2 (own row) |
| Input common mode at READY, mV (startup) | +0.03 | +0.03 | -0.00 | +/- 5 (own row) |
| Power, mW (startup) | 5.80 |  |  | at most 6.5 at tt |
| Tuning loop phase margin, deg (loop) | 69.8 | 70.5 | 71.5 | at least 45 |
| Fast rail loop phase margin, deg (loop) | 74.1 | 76.5 | 76.5 | at least 45 (own row) |
| VDD to VRAIL at 1 MHz, dB (loop) | -30.0 | -27.7 | -28.3 | at most -20 (own row) |
| Rail impedance at 1 MHz, ohm (loop) | 5.1 | 4.8 | 6.5 | at most 15 (own row) |
| Lock window edges up and down, mV (lock_detect) | 7.21, 7.23 | 6.46, 6.94 | 6.73, 6.65 | 4 to 10 (own rows) |
| Chopper edges inside the p2 to p1 gap, nearer margin, ns (tune_ctrl, phases loaded) | 0.61 | 0.63 | 0.61 | at least 0.5 (own row) |
| Rail while CLK is held low, % of lock (clock_stop) | +0.43, -0.40 |  |  | +/- 1 (own rows) |
| READY low after the clock stops, us (clock_stop) | 0.124 |  |  | at most 1 (own row) |
| Rail and input CM at READY after power-up, %, mV (power_up) | -0.10, +0.11 |  |  | 1 %, 5 mV (own rows) |
| Extracted core cutoff on the locked rail, MHz (core, orgmtune_core) | 49.67 | 49.91 | 49.20 | 46.5 to 53.5 |
| Model cutoff, MHz (model_blocks, gm-C model) | 50.52 | 51.28 | 49.91 | 46.5 to 53.5 (own row) |
| Model against transistor cutoff, % (model) | 1.99 | 2.99 | 1.26 | at most 3 |
| Logic testbench failures (logic_bench) | 0 |  |  | 0 |
| Setup and hold slack, ns, routed (logic_flow) | 12.82, 0.16 |  |  | at least 0 |
| Routing, DRC and antenna violations (logic_flow) | 0 |  |  | 0 |

The startup figures hold for the testbench's bias and start: an ideal 10 uA source beside
1 Mohm to VDD, so the ibias pin takes 10.9 to 11.1 uA (operating points of signoff sim of
startup on commit 326f41a) against the port table's 10 uA, and EN on a supply settled from
its DC operating point. With 10 uA at the pin and EN soon after power-up the rail settles
later, at worst in 4.45 us at ss, 1.71 V, 85 C with EN tied to VDD, within the
specification's 5 us, and READY rises up to 5.84 us after EN (scratch runs of the startup
deck on commit 326f41a, extracted core; datasheet, section 2, gives every case).

The filter testbench's tones are 1 mV a side, small enough that their gains no longer move
with the level, so it reads the small-signal cutoff of the running circuit; the core
testbench's .ac of a second core on the locked rail agrees within 0.13 MHz. The model
reads 1.3 to 3.0 % above the transistors at the corners, 2.99 % at ss_cold against the
limit of 3 %; it leaves out error_amp's tail trim, which lowers the circuit's cutoff by
about 4 %, estimated from the 2.0 % that 2.5 % more tail width gave at tt (scratch runs of
the core testbench, extracted core). The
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
`signoff/orgmtune_crossing_rows.toml` holds the crossing where a row without mismatch once
missed, so CI reads `SIGNOFF OPEN` while it misses. The cutoff with mismatch misses at ss,
1.71 V, 85 C and at ff, 1.89 V, -20 C, but those samples run only in `make
crossing_mismatch`, outside CI, so CI's `SIGNOFF PASS` does not cover them; the miss is
listed in `signoff/pending` as cutoff_mismatch_crossings.

`.ci/run` ends with the CPU minutes of every simulation, read from the run folders by
doc/run_table.py, and with its own wall and CPU minutes. Each testbench prints the CPU
seconds of its run (measure/cpu_time.py) as the last line of its log.

The longer runs are make targets outside CI: `make crossings` (block, filter and startup
testbenches at the corner crossings), `make montecarlo` (the filter testbench at tt over
30 fixed-seed samples) and `make crossing_mismatch` (the filter testbench's fixed-seed
samples at the crossings of the highest and the lowest cutoff) write their records beside
their configurations; `make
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
| signoff/ | sign-off configurations (orgmtune, kind models; orgmtune_core, kind analog; orgmtune_crossing_rows, the crossing where a row once missed), the locked limits and the pending list |
| crossings/, montecarlo/, crossing_mismatch/ | configurations and records of the runs outside CI |
| doc/ | datasheet, design review, design failures, the plots and doc/plots.py that draws them |
