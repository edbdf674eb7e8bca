==========================================================
orgmtune: 50 MHz tuned gm-C channel filter, datasheet
==========================================================

1 Description
=============

orgmtune is a fully differential third-order Butterworth low-pass filter with a 50 MHz
cutoff, for the I or Q baseband of a wideband receiver on SKY130. The signal path is a
leapfrog ladder of eight Nauta inverter transconductors (gm_cell) with MIM integrating
capacitors, and the core is drawn (section 5). The inverters run from a tuned rail, VRAIL,
which a PMOS pass device supplies from VDD. A fast regulator (rail_regulator) drives the
pass gate and holds VRAIL at its reference with 11 to 14 MHz of loop bandwidth, so the
rail stays stiff against the core's own supply current. A single-stage error amplifier,
whose output is referred to ground, moves that reference until a replica of two gm_cells,
driven by 150 mV around the cells' trip point, develops the same 150 mV across a 20 MHz flip
switched capacitor. This sets each cell's g = 1/R = 4 f C_sc, so the cutoff follows the ratio of C_sc
to the integrating capacitors and the clock frequency. VDD reaches the rail at -25 dB or
less at 1 MHz.

The replica cells are chopped at 10 MHz, so their offset does not reach the rail. The loop
compares the voltage across C_sc's own plates at the end of each phase, taken by a
ping-pong sampler inside the flip switches. Charge balance makes that voltage exactly
I/(4 f C_sc), whatever the hold capacitance, the gap and the switch resistance. The core
inputs are AC-coupled and biased at the trip point of a diode-connected unit inverter on
VRAIL, so the input cells stay balanced over the corners.

A missing-clock detector in clock_gen gives clk_ok. It is low from power-up until edges
arrive on a working supply, and falls about 120 ns after the clock stops. While clk_ok or
EN is low, tune_ctrl clears READY and its counters, the phases stop at the end of a whole
phase 1, and the error amplifier's integrator holds. EN low also clears the integrator and
the held samples, so a restart looks like the first start. After a clock loss, and after
power-up, the integrator waits 16 cycles for fresh samples. READY comes from a lock flag.
lock_detect stores ref at the start of every 16-cycle window and compares its change over
the window with edges of about 7 mV. The flag rises at the end of a window in which ref
stayed inside, which ends fast and raises READY, and falls as soon as ref leaves (section 4).

2 Ports
=======

The top-level ports are listed below.

============  =========  ==============================================================
Port          Direction  Description
============  =========  ==============================================================
inp, inn      input      differential input, AC-coupled, driven through 50 ohm a side
outp, outn    output     differential output at the last integrator, 250 fF a side
clk           input      20 MHz reference, 1.8 V CMOS
en            input      enable, active high, asynchronous
ibias         input      10 uA sunk by the IP, from a source of at least 1 Mohm
ready         output     high once ref has held within about 7 mV over a 16-cycle window
vrail         output     tuned rail, for observation
vdd, vss      supply     1.71 to 1.89 V, ground
============  =========  ==============================================================

The whole-circuit testbenches drive ibias with an ideal 10 uA source beside 1 Mohm to VDD,
so the pin takes 10.9 to 11.1 uA at the corners below (11.0 uA at tt, operating points of
the first row's runs), and they raise EN 0.1 us into a record that starts from the DC
operating point with the supply up. With 10 uA at the pin, and with EN raised soon after
power-up, the rail settles later and READY as late or later, the rail within the
specification's 5 us. The table gives the rail's 1 % settling and READY, both from EN
(from the end of the supply ramp where EN is tied to VDD), in us. The rows with 10 uA at
the pin are scratch runs of the startup deck on commit 326f41a with the extracted core, in
copies of signoff sim run folders with the 1 Mohm left out and a 20 ns supply ramp added;
the first row is signoff sim of the startup testbench on the same commit.

===================================  ==========  ===========  ===========  ===========  ==============
Start                                ibias pin   tt           ss_cold      ff_hot       ss 1.71 V 85 C
===================================  ==========  ===========  ===========  ===========  ==============
EN 0.1 us into a settled supply      11 uA       2.07, 3.41   2.12, 3.41   2.22, 3.41   3.02, 4.21
EN 0.1 us into a settled supply      10 uA       2.32, 3.41                             3.42, 5.01
EN 2 us after the supply ramp        10 uA       2.35, 3.44
EN 0.3 us after the supply ramp      10 uA       3.05, 4.24   3.45, 5.04   3.05, 4.24   4.05, 5.84
EN tied to VDD                       10 uA                                              4.45, 5.84
===================================  ==========  ===========  ===========  ===========  ==============

3 Blocks
========

Each analog block is one subcircuit under spice/. The table lists the blocks with their ports.

==============  ==========================================  =========================================
Block           Ports                                       Function
==============  ==========================================  =========================================
gm_cell         inp inn outp outn vrail vq vss              six lvt inverters, L 0.35 um, inputs in
                                                            two 6 um fingers
filter_core     inp inn outp outn vrail vq vss              leapfrog ladder, C1 C2 C3 of 8, 18, 8   
                                                            unit MIMs (drawn)
input_bias      inp inn outp outn fast vrail vss            10 pF coupling, trip-point bias through
                                                            400 kohm
replica         outp outn refp refn chop ibias vrail vq     two gm_cells with chopper, 150 mV tap
                vdd vss                                     string
sc_resistor     a b p1 p1b p2 p2b vdd vss sp sn             C_sc of 78 unit MIMs (18.0 pF), plate  
                                                            sampler
sc_equiv        a b p1 p1b p2 p2b vdd vss sp sn             poly resistor of 1/(4 f C_sc) for AC
clock_gen       clk run p1 p1b p2 p2b clk_ok ibias vdd vss  non-overlapping phases, gap 1.7 to 2.7
                                                            ns, missing-clock detector
error_amp       sp sn refp refn out en run ibias vdd vss    folded cascode DDA into a grounded 7.7 pF
                                                            MIM, hold gate on run
rail_regulator  ref fb gate en ibias vdd vss                folded cascode, pass gate capacitor to VDD
pass_device     gate vrail en vdd vss                       PMOS pass, 50 pF MOS decoupling
tune_ctrl       clk en clk_ok still run fast ready chop     synchroniser, 4-bit window count, lock
                tune look vdd vss                           flag, chopper toggle (kit cells)
lock_detect     ref look still en ibias vdd vss             two auto-zeroed comparators on ref,
                                                            window edges near 7 mV
orgmtune        inp inn outp outn clk en ibias ready        top level, vq tied to vrail
                vrail vdd vss
==============  ==========================================  =========================================

The port lists and blocks below differ from the plan of the architecture.

* replica has a vdd port. The top of its tap string is sourced by a PMOS mirror from VDD and
  the bottom is sunk by an NMOS mirror from the ibias line, so refp - refn is about 146 mV
  even with VRAIL at 0 V and the loop cannot rest there.
* sc_equiv takes the same ports as sc_resistor (the phase ports are not used), so that the AC
  top level benches/orgmtune_ac.spice differs from orgmtune only in that block and in the
  pass gate, which it brings out for the loop testbench.
* error_amp is one stage into a grounded capacitor, not a Miller amplifier, and has a run
  input. While run is low a transmission gate between its drive node and its output is
  open, so the integrator holds, and its drive node is parked on the mirror.
* tune_ctrl has vdd and vss ports, which the kit cells need, a chop output that toggles
  on every rising clock edge once the enable is synchronised, and a tune output that
  drives error_amp's run.
* There is no separate power-on reset. The detector's capacitor returns to VDD, so clk_ok
  is low until the clock discharges it on a working supply.
* replica has a chop input. Its cell's inputs and outputs swap together once a clock
  period, so the sample keeps its sign while the cell's own offset current alternates and
  averages out on the hold. A delay of three long inverters puts the swap in the gap
  between p2 and p1.
* rail_regulator is not in the plan. The error amplifier drives its ref input and
  rail_regulator drives the pass gate. The AC top level brings out ref (ref_amp on the
  amplifier side) and the regulator's sense input fb, so the loop testbench breaks each
  loop at a MOS gate.

The ibias line is the gate of the 10 uA NMOS diode inside error_amp. The replica and the
missing-clock detector mirror their currents from it.

4 Control logic
===============

tune_ctrl is synthesisable SystemVerilog (rtl/tune_ctrl.sv). Yosys maps it to
sky130_fd_sc_hd cells (synth/tune_ctrl.tcl), and every whole-circuit testbench simulates
those cells as the kit's transistors. Its sequence is given below in cycles of the 20 MHz
clock.

==================  ========================================================================
Event               Behaviour
==================  ========================================================================
EN rises            two flops synchronise the release, cleared at once by EN or clk_ok low
run                 follows the synchronised enable on the falling edge of clk, so the
                    phases start and stop whole; clk_ok low clears it at once
tune                rises on the first synchronised edge after a start from EN low, or 16
                    cycles later after a clock loss or power-up, when the held samples are
                    stale
look                high for the first cycle of every 16-cycle window from tune's rise,
                    while lock_detect stores ref
lock flag           rises at the end of a window in which still stayed high (judged two
                    edges after the next look, through a two-flop synchroniser), falls
                    as soon as the synchronised still falls
fast                high until the lock flag rises, and again when it falls
READY               the lock flag; cleared at once by EN or clk_ok low
chop                toggles on every rising edge while tune is high, low while cleared
==================  ========================================================================

The logic is verified in three ways, each a command testbench of signoff/orgmtune.toml.

* logic_bench runs a self-checking Icarus testbench (benches/tune_ctrl_tb.sv) that
  compares every output with a behavioural model of the sequence
  (benches/tune_ctrl_model.sv) every 5 ns, over power-up, late EN, restarts, clock loss
  and return, and 60 EN glitches from a fixed seed, and checks that run moves only while
  clk is low. A reset test (benches/tune_ctrl_reset_tb.sv) starts from unknown state and
  fails on any unknown or floating output after the clear, on the RTL and on the
  synthesised cells with the kit's Verilog models. It reads 0 failures (CI run of commit b54c703).
* logic_flow takes tune_ctrl through the stock OpenROAD flow on sky130hd (flow/) and times
  the routed block at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
  corners, each alone, with a 5 % derate and the flow's extracted parasitics. Worst setup
  slack is 12.82 ns, worst hold slack 0.16 ns, with no routing, DRC or antenna violation
  (CI run of commit b54c703, 1.7 CPU minutes). en and clk_ok are timed as synchronous
  to clk, so their release is checked as recovery and removal.
* The transistor testbench tune_ctrl runs the synthesised cells with clock_gen, with
  still tied high: fast falls and READY rises together 18.5 cycles after run rises, at
  the judgement of the first window (signoff sim on commit a9fb5b0, tt, schematic).

5 Layout of the core
====================

filter_core is drawn by layout/filter_core.py, a klayout.db script (`make layout`). The
eight cells sit in a column, each a row of nFETs under a row of pFETs, with the ladder's
nodes on vertical met3 buses beside the capacitor arrays. The fingers of inverters 1 and 2
are interdigitated (ABBA). Inverters 3 and 6, and 4 and 5, are single devices mirrored
about a shared source, because narrower fingers fell into other model bins and lost the
negative conductance that sets Ao (failure note 3.2), so these pairs are not
interdigitated. The pFETs of inverters 1 and 2 sit in a well on vrail and those of 3 to 6
in a separate well on vq. Every cell has a p+ guard ring to vss, and each n-well has an n+
tap strip along its top. C1, C2 and C3 are two-row arrays of one 10.6 um unit MIM, the unit
of C_sc too, with half the units of each node's capacitor having the p node on the top
plate and half the n node, mirrored about the array's axis, and a ring of dummy units
shorted to the plate under them. The picture below is written by the same script.

.. image:: filter_core_layout.png

signoff/orgmtune_core.toml runs KLayout's and Magic's DRC, netgen's LVS against
spice/filter_core.spice and gm_cell, and Magic's capacitance extraction. The extracted
netlist holds 192 MOSFETs and the 34 MIM units of C1 to C3 with their dummies, and the
wiring adds about 10 % to each node (287 fF between n2p and n2n in the first layout). Every whole-circuit testbench of
signoff/orgmtune.toml simulates this extraction. The core testbench runs the whole circuit
until the loop has locked, then drives a second extracted core from the locked rail and
takes its AC response, so a layout error is never tuned away.

6 Performance
=============

The results of the whole circuit at the locked corners are given in the table of the
README. Each figure there names its testbench and corner, and every whole-circuit figure
comes from the extracted core. The plots below are drawn by doc/plots.py from the
`signoff sim` runs of commit 024679a (filter, startup, im3 and loop of
signoff/orgmtune.toml, and core of signoff/orgmtune_core.toml), all with the extracted core.
They were not redrawn after commit 49b8c59, which changed the sampler's track switches,
the chopper's input switches and the error amplifier's tail trim (design failures and
fixes, 4.6), nor after commit 990e269, which widened the phase gap, moved the chopper's
swap and trimmed the tail to centre the small-signal cutoff about 2.7 % lower (design
failures and fixes, 1.23). The README gives the figures of the final state.

6.1 Main curves
---------------

The frequency response at the three corners is shown below, each relative to its own
gain at 5 MHz. The lines are the core testbench's .ac of a second extracted core on the
locked rail and the circles are the filter testbench's tone phasors of the running
circuit.

.. image:: plot_response.png

The output spectrum of the im3 testbench at tt, two tones of 150 mVpp at 10 and 11 MHz,
is shown below. IM3 is -48.3 dBc and the products above the tones -34.6 dBc.

.. image:: plot_im3_spectrum.png

VRAIL after EN at the three corners is shown below, with READY marked 3.41, 3.41 and
3.41 us after EN (startup testbench, signoff sim on commit 326f41a, extracted core; a
10 uA source beside 1 Mohm into ibias and EN on a supply settled from its DC operating
point, section 2).

.. image:: plot_startup.png

The gain and phase of the tuning loop, broken at the regulator's reference, are shown
below (loop testbench at tt, sc_equiv in place of the switched capacitor). With the half
clock period of sample delay the margin is 71.1 deg at 0.35 MHz.

.. image:: plot_loop.png

6.2 Crossings
-------------

`make crossings` runs the block testbenches and the filter and startup testbenches once at
the crossings that the specification's ranges allow, outside CI, from
crossings/orgmtune_crossings.toml. The ss corner at 1.71 V and -20 C is the locked ss_cold
corner and is not repeated there. The table gives the main figures of its run on commit
990e269, with the extracted core in every whole-circuit testbench (about 38 minutes, six
runs at a time beside two scratch runs). signoff labels these rows "on the schematic", although the run's netlist
holds the Magic extraction of filter_core (listed in signoff/pending). Every record is in
crossings/table.md and crossings/values.csv.

=========================  ===========  ===========  ============  ==============  ==============  ============
Figure                     ss 1.71 V    ff 1.71 V    ff 1.89 V     ss, R and C     ff, R and C     Limit
                           85 C         85 C         -20 C         low, -20 C      high, 85 C
=========================  ===========  ===========  ============  ==============  ==============  ============
Cutoff, MHz                52.79        49.51        47.53         47.55           51.85           46.5 to 53.5
Attenuation, dB            16.14        16.60        18.90         19.55           15.37           at least 15
Passband, dB               -0.50        -1.57        -0.55         0.03            -1.52           0 +/- 1
Settling, us (a)           3.02         2.22         1.73          1.52            3.02            at most 5
Input CM at READY, mV      -0.02        +0.02        +0.00         +0.08           -0.02           +/- 5
Tuning loop PM, deg        75.8         72.2         63.6          64.6            75.4            at least 45
Fast loop PM, deg          79.4         76.7         71.3          66.9            81.2            at least 45
VDD to VRAIL, dB           -28.1        -27.5        -29.4         -28.2           -29.2           at most -20
Sampled R error, %         -0.09        +0.17        +0.50         +0.53           +0.49           +/- 1
Non-overlap gap, ns        2.74         2.34         1.73          2.62            1.93            1 to 3
clk_ok after the loss, ns  137.8        94.5         109.9         126.6           125.5           60 to 700
Chopper edge margin, ns    0.69         0.66         0.52          0.64            0.58            at least 0.5
=========================  ===========  ===========  ============  ==============  ==============  ============

(a) From EN, with the startup testbench's 10 uA source beside 1 Mohm into ibias and EN on
a supply settled from its DC operating point (section 2).

The filter testbench's tones are 1 mV a side, so its cutoff is the small-signal one.
Without mismatch the cutoff holds at every crossing, from 47.53 MHz (ff, 1.89 V, -20 C)
to 52.79 MHz (ss, 1.71 V, 85 C), and so does the attenuation at 100 MHz, at least
15.37 dB (ff, 1.89 V, 85 C with resistors and capacitors high, where Ao is lowest and the
passband droops 1.52 dB). With the fixed-seed mismatch samples the cutoff fails the limit
at both of those crossings (section 6.4, signoff/pending). The chopper edge margin is read with sc_resistor on the phases. The replica
common mode, the rail impedance and the lock detector's windows hold at every crossing
as well (crossings/table.md). Of the stretch rows, the 4 % cutoff window misses at
ss, 1.71 V, 85 C, at ff, 1.89 V, -20 C and at ss, 1.71 V, -20 C with R and C low, and
the passband and Ao miss where Ao is low or negative (ao_every_corner in signoff/pending).

6.3 Cutoff spread with mismatch
-------------------------------

`make montecarlo` runs the filter testbench at tt over 30 fixed-seed mismatch samples,
with the extracted core. Its run on commit e9fda57 is recorded in montecarlo/record.md,
and the table gives its spread.

==============================  ==============================
Figure                          Value
==============================  ==============================
Mean                            49.70 MHz
Sigma                           1.00 MHz (2.02 %)
Lowest and highest sample       47.64 and 51.51 MHz
Mean plus and minus 3 sigma     46.64 to 52.76 MHz
Passband, every sample          -0.78 to +0.10 dB
Sigma left at a given rail      0.40 MHz (0.80 %)
==============================  ==============================

A straight line of cutoff against the settled rail carries 84 % of the variance, so the
spread still comes mostly from the lock (the replica's gm against the core's average,
sampler injection and the amplifier's offset), not from the core. Every sample and the
3-sigma range meet the specification's cutoff, but the 1 % budget for mismatch is missed
by a factor of 2, and the case is listed in signoff/pending. The gm-C model's Monte Carlo
(section 7.2) gives 2.29 %, with block sigmas taken at ff_hot. The 30-sample run was not
repeated after commit 49b8c59; its changed switch and tail sizes draw different samples
(the four samples of the filter testbench at tt, with tones of 1 mV a side, now read
48.57 to 51.64 MHz, CI run of commit 207d55a).

6.4 Cutoff with mismatch at the extreme crossings
-------------------------------------------------

`make crossing_mismatch` runs the filter testbench over fixed-seed mismatch samples at the
two crossings of the highest and the lowest cutoff without mismatch, outside CI, from
crossing_mismatch/orgmtune_crossing_mismatch.toml. Its run on the circuit of commit
480efd7, with the extracted core, is recorded in crossing_mismatch/record.md, and the
table gives its spread.

=================================  =======  ===================  =========  ==============  ==============
Crossing                           Samples  Lowest to highest    Mean       Sigma           Outside limit
=================================  =======  ===================  =========  ==============  ==============
ss, 1.71 V, 85 C, R and C high     8        51.50 to 54.44 MHz   53.20 MHz  1.00 MHz        3 above
ff, 1.89 V, -20 C, R and C low     16       46.19 to 50.35 MHz   47.91 MHz  1.19 MHz        2 below
=================================  =======  ===================  =========  ==============  ==============

The cutoff with mismatch fails the specification's 46.5 to 53.5 MHz at both crossings,
and the miss is listed in signoff/pending. Without mismatch the corners alone span 47.53
to 52.79 MHz, which leaves 1.03 MHz below and 0.71 MHz above, less than the samples'
deviations.

7 Model
=======

model/ holds a gm-C model of the ladder in Python (numpy, scipy and python-control),
written as its nodal equations C dv/dt + G v + b vs = i_x(v) in differential voltages.
Their linear part is a state-space system. Each cell carries its transconductance, its
differential output conductance g_out = 3 go + gm4 - gm3 (so Ao = gm / g_out), its input
conductance and the capacitances of its two ports. i_x is the current that each cell adds
beyond gm vi - g_out vo at large signal, fitted as an odd polynomial of the third and fifth
degree in its input and output voltages together. The ladder adds the 50 ohm source, the
10 pF coupling capacitors of input_bias and the 250 fF load, and the node capacitances of
the extracted core (its MIM units and every wiring capacitor between the ladder's nets or to
ground, read from the netlist of the run).

The model reads block runs that its command testbench (model, `python3 -m model.bench`)
makes at the same corner through signoff's header and netlist.

==================  ===========================================================================
Block run           What the model takes from it
==================  ===========================================================================
gm_cell (blocks)    on a VRAIL grid of 0.80 to 1.90 V in 20 mV steps: the trip point of a
                    terminating cell, the output current on a 7 by 7 grid of 0 to 300 mV of
                    differential input and -300 to 300 mV of differential output, and the
                    two-port at 1 MHz and 50 MHz
replica (blocks)    the tap voltage vid and its common mode against VRAIL, and one cell's
                    current with vid at its input and the same vid across its output
sc_resistor_r       the sampled resistance inside its own tuning loop, mean of the 1 and 3 ns
                    gaps
MIM units (blocks)  the 10.6 um unit and the 28.72 um coupling capacitor
==================  ===========================================================================

The model then solves the lock itself: the rail at which two replica cells drive vid/R
with vid across their outputs. It builds the ladder from the cells on that rail, never
from the rail that the transistors found, and compares its cutoff with the filter
testbench of the whole circuit, which the same command runs.

7.1 Model against the transistors
---------------------------------

The table compares the model with the whole circuit's filter testbench, which the model
testbench runs in the same command, at the locked corners and at the crossings (`make
model-studies` on commit 5e6d156, whose circuit is that of commit 024679a). Model figures
come from the model, the others from transistors with the extracted core.

=========================  =======  =======  ========  ===========  ===========  ========
Corner                     Model    Circuit  Model Ao  Model        Circuit      Cutoff
                           VRAIL V  VRAIL V            cutoff MHz   cutoff MHz   error %
=========================  =======  =======  ========  ===========  ===========  ========
tt                         1.224    1.233    124       50.16        49.96        +0.41
ss_cold                    1.425    1.429    -256      51.18        50.26        +1.83
ff_hot                     1.031    1.036    24.6      50.00        49.20        +1.63
ss 1.71 V 85 C             1.355    1.378    101       51.82        53.36        -2.88
ff 1.71 V 85 C             1.029    1.039    24.6      49.78        49.56        +0.44
ff 1.89 V -20 C            1.120    1.122    92.9      48.72        47.44        +2.70
ss, R and C low, -20 C     1.352    1.355    -201      48.93        47.85        +2.24
ff, R and C high, 85 C     1.150    1.160    25.0      52.43        52.23        +0.39
=========================  =======  =======  ========  ===========  ===========  ========

The model's lock sits 2 to 10 mV under the circuit's at every corner but ss at 1.71 V and
85 C, where the circuit's rail is 24 mV higher and its cutoff 3 % above the model's. The
model holds the replica's own cell at its reference with ideal switches, so that excess
lies in the chopped replica and the sampled loop (the chopper's switches and the sampler),
not in the core or the capacitor ratio. Ao is the cell's differential gain, gm / g_out;
a negative Ao at ss_cold means that the cross-coupled pair outweighs the output
conductance there (listed in signoff/pending).

`make model-studies` was not run again after commit 49b8c59, so the table and sections
7.2 to 7.4 describe the circuit of commit 024679a, whose filter testbench read the cutoff
with tones of 10 mV a side. In the CI run of commit 207d55a the model testbench gave
50.52, 51.28 and 49.91 MHz at tt, ss_cold and ff_hot against the circuit's small-signal
49.54, 49.79 and 49.29 MHz (filter, extracted core, in the same command), errors of
+1.99, +2.99 and +1.26 %. At ss, 1.71 V, 85 C it gave 52.12 MHz against 52.79 MHz, an
error of -1.25 % (signoff sim of crossings/orgmtune_crossings.toml on commit 207d55a),
with its rail 7 mV under the circuit's (1.357 against 1.365 V). The model leaves out
error_amp's tail trim, which lowers the circuit's cutoff by about 4 % (estimated from the
2.0 % that 2.5 % more tail width gave at tt, scratch runs of the core testbench with the
extracted core), and the replica's
chopper, which raises the circuit's rail by 0.3 to 0.45 % (design failures and fixes,
1.23); at ss_cold its error stands 0.01 % inside the model row's 3 %.

7.2 Cutoff Monte Carlo
----------------------

The model draws the mismatch of the two replica cells, the replica's trip-point diodes,
the error amplifier and each of the eight core cells, with sigmas from .op runs of each
block over 25 to 29 fixed seeds with the kit's mismatch models (orgmtune: design failures
and fixes, section 3.5): 1.8 % of one cell's gm, 0.92 % of amplifier offset against the
tap voltage, and 1.75 mV of trip point for four diode pairs at 4.4 % of gm per 10 mV. Over
2,000 draws at tt (numpy seed 20261225) the regulated cutoff has a mean of 50.17 MHz and a
sigma of 1.15 MHz (2.29 %), and 6 draws (0.3 %) lie above 53.5 MHz. The same core cells on
an unregulated 1.8 V rail give 126.6 MHz with a sigma of 1.35 %, because only the core's
own mismatch moves it. The regulated spread is wider, because the lock adds the replica's
and the amplifier's offsets to every cell, but it is centred in the window, where the
unregulated ladder is 2.5 times too fast.

.. image:: plot_montecarlo.png

The transistor Monte Carlo of 30 samples (`make montecarlo`, section 6.3) gives 2.02 %, with a mean of
49.70 MHz.

7.3 Dynamic range
-----------------

The model sweeps two tones at 10 and 11 MHz through the ladder, with each cell's fitted
large-signal current over its input and output, integrated in time (scipy's LSODA) over a
1 us window after 1 us of settling. The table compares it with the whole circuit's im3
testbench at tt (signoff sim on commit 024679a, extracted core).

==========================================  ===========  ===========
Figure at tt                                Model        Circuit
==========================================  ===========  ===========
IM3 beside the tones at 150 mVpp, dBc       -46.0        -48.3
Products above the tones at 150 mVpp, dBc   -45.5        -34.6
Tone for -40 dBc beside the tones, mVpp     218
Tone for -40 dBc above the tones, mVpp      210
Dynamic range, dB                           59.4
==========================================  ===========  ===========

The dynamic range is one tone's rms at the -40 dBc level beside the tones against the
output noise over 1 to 50 MHz of 82.4 uVrms at tt (noise testbench, an estimate from
.noise with sc_equiv). The model follows the circuit beside the tones within 2.3 dB, but
it gives the products above the tones 11 dB lower than the circuit does, because those do
not come from the cells' static curvature (orgmtune: design failures and fixes, 1.20 and
4.4). If the circuit's products above the tones grow 2 dB for each dB of tone, as third-order
products do, they reach -40 dBc near 110 mVpp a tone. That level is extrapolated from the
one circuit point and was not run.

.. image:: plot_dynamic_range.png

7.4 Regulated against unregulated rail
--------------------------------------

The same ladder on VRAIL = VDD, with no tuning loop, gives the cutoffs below (model, from
each corner's own block runs). The regulated model and the circuit hold 47.4 to 53.4 MHz,
while the unregulated ladder spans 85 to 187 MHz.

=========================  ======  ==================  ================  ==================
Corner                     VDD V   Circuit cutoff MHz  Regulated model   Unregulated model
                                                       MHz               MHz
=========================  ======  ==================  ================  ==================
tt                         1.80    49.96               50.16             126.5
ss_cold                    1.71    50.26               51.18             96.6
ff_hot                     1.89    49.20               50.00             146.2
ss 1.71 V 85 C             1.71    53.36               51.82             85.4
ff 1.71 V 85 C             1.71    49.56               49.78             129.8
ff 1.89 V -20 C            1.89    47.44               48.72             186.7
ss, R and C low, -20 C     1.71    47.85               48.93             121.5
ff, R and C high, 85 C     1.89    52.23               52.43             116.2
=========================  ======  ==================  ================  ==================

The studies are made by `make model-studies`. The records above come from its run on
commit 5e6d156 with eight runs at a time: the model testbench took 10 minutes at the
three corners and 19 minutes at the five crossings, and `python3 -m model.studies` took
48 s.

8 Testbenches
=============

The testbenches under benches/ are listed below with the figures they print and the CPU
time of one run on one core, measured with `signoff sim` on a machine shared by several
runs before the records were lengthened for READY on lock, each at a 0.2 ns maximum
step. psr, startup, startup_offset, power_up, en_restart and clock_stop now step at most
2 ns, which cut their CPU at tt by about 45 % and moves the worst psr sample by up to 2.5 dB
and the settling at ss_cold by 0.1 us (design failures and fixes, 2.15); filter, im3 and
the model keep 0.2 ns. tune_ctrl's record now ends 0.5 us after READY, and its minutes
come from signoff sim at tt, ss_cold and ff_hot on commit bc3434d with that deck, three
runs at once (design failures and fixes, 2.17). The design review, section 6.1, gives
every run of the latest CI with its measured CPU minutes. Every whole-circuit testbench
simulates the extracted core.

================  ================================================  ==========================  ==========
Testbench         Circuit and stimulus                              Figures                     Minutes
================  ================================================  ==========================  ==========
filter            whole circuit, nine tones of 1 mV a side from 5   cutoff_mhz, passband_db,    5 to 6
                  to 103 MHz after READY, 1 us window               atten_100m_db
im3               whole circuit, 10 and 11 MHz, 150 mVpp each       im3_dbc, im3_above_dbc      3.5
psr               whole circuit, 20 mV at 1 MHz on VDD, 2 us        psr_db                      3.5
                  window
startup           whole circuit from VRAIL = 0, to 6 us             settle_us, power_mw,        5 to 7
                                                                    input_cm_error_mv
startup_offset    startup with 50 mV of amplifier offset against    settle_us                   7.5
                  starting
power_up          VDD ramped from 0 in 1 us, EN tied to VDD         rail and input common mode  5 to 7
                                                                    at READY
clock_stop        CLK held low for 2 us after lock                  READY drop, rail excursion  5.5 to 6.5
en_restart        EN low for 0.5 us after lock                      overshoot, relock time      6.5 to 8.5
noise             whole circuit with sc_equiv, .noise               noise_uvrms (estimate)      0.5
loop              whole circuit with sc_equiv, injection at ref     pm_deg, pm_fast_deg,        0.2
                  and at fb, current into the rail, AC on VDD       z_rail_1m_ohm,
                                                                    vdd_to_rail_1m_db
core              whole circuit to lock, then a second extracted    cutoff_mhz, passband_db,    3.5 to 4
                  core on the locked rail, .ac                      vrail_lock_v
sc_resistor_r     sc_resistor inside a closed tuning loop at the    r_error_pct,                1 to 3
                  corner's own rail, gaps 1 and 3 ns                r_gap_change_pct
gm_cell_ao        unit cell into its next stage at a 1.6 mS rail    ao_re, out_cm_error_mv      0.2
replica_cm        replica at .op, rail at lock and at 0 V           replica_cm_error_mv, vid    0.1
filter_core_ac    input_bias and filter_core on a bench rail, .ac   cutoff_mhz, atten_100m_db   0.1
error_amp_ol      error_amp into rail_regulator and pass device     gain_db, ugf_mhz            0.1
pass_device_dc    pass device at 3.5 mA, gate at 0.2 V              drop_v, vrail_off_v         0.1
clock_gen         clock_gen into 0.3 pF a phase, then a clock stop  gap_min_ns, clk_ok_loss_ns  0.4
tune_ctrl         synthesised tune_ctrl with clock_gen, to 1.6 us   run, fast and READY cycles  2
model             block runs of gm_cell, replica and sc_resistor_r  cutoff_mhz,                 9 to 11
                  (command), the model's lock and ladder, and the   cutoff_error_pct,
                  filter testbench of the whole circuit             vrail_v, gm_ms, ao
logic_bench       tune_ctrl in Icarus against its behavioural       failures                    under 0.1
                  model, reset test on RTL and kit cells (command)
logic_flow        stock OpenROAD flow of tune_ctrl on sky130hd,     setup_slack_ns,             1 (two
                  timed at the slow and fast corners (command)      hold_slack_ns, violations   cores)
================  ================================================  ==========================  ==========

Four planted faults are applied by signoff to a copy of the project, and each must fail
its row. They are listed below.

======================================  ==================================================  ====================
Patch (tests/faults/)                   Deliberate bug                                      Row that must fail
======================================  ==================================================  ====================
input_finger_wrong_output.patch         a finger of inverter 1 strapped onto the wrong      lvs (orgmtune_core)
                                        output in every cell
miller_cap.patch                        error_amp's integrating capacitor on the mirror     loop_pm
                                        node
csc_row.patch                           one row of 13 units left out of C_sc in             model_cutoff_band
                                        sc_resistor, which the model reads
sync_one_stage.patch                    a one-stage EN synchroniser in tune_ctrl            logic_bench
======================================  ==================================================  ====================
