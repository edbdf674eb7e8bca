===================================
orgmtune: design failures and fixes
===================================

Each failure met while the first circuit was brought up is kept below with its cause and
fix. Figures are from the schematic at tt unless a corner is named.

1 Circuits
==========

1.1 Integrator gain of the unit cell
------------------------------------

With equal cross-coupled and diode inverters the cell's DC gain was 21.6 dB
(benches/gm_cell_ao.sp), because the output conductance of all six inverters loads each
node. The ladder then gave a passband of -3.7 dB and a cutoff of 45.7 MHz with the nominal
capacitors. The cross-coupled inverters were made 6.4 um wide against 5.6 um for the
diodes, so their extra gm cancels most of the output conductance: 40 dB at tt, 28 dB at
ff_hot, and a slightly negative conductance at ss_cold. A separate Q rail is left for later
work.

1.2 Error amplifier headroom
----------------------------

Regular-Vt pFET input pairs at L 10 need about 1.1 V of source-gate voltage and left no
headroom under 1.71 V. The input pairs are pfet_01v8_lvt.

1.3 Error amplifier pairing
---------------------------

Pairing sp with refp and sn with refn gives each pair a small input at lock, but when the
sample collapses (start-up, or ss) the amplifier sees no error and the loop stuck at
VRAIL = 0.63 V at ss. Each input pair now takes one differential input (sp/sn, refp/refn)
and is sized for 0.25 V of overdrive, so 150 mV stays in its linear range.

1.4 Sampler lag
---------------

With the plate samplers released by p1 and p2 themselves, R came out 7.4 % low (1157 ohm),
because the sampler lagged the plate ramp at the end of each phase. The samplers now track
on phases delayed by two inverters (about 0.3 ns), so they release inside the gap onto
frozen plates. The gap must stay above about 0.8 ns.

1.5 Sampler pole
----------------

0.25 pF samplers against a 2 pF hold and about 2 pF of amplifier gate moved the hold only
6 % a dump, a pole near 0.35 MHz at the loop crossover. The samplers are 1 pF and the hold
0.5 pF (pole near 1.8 MHz). The loop keeps 51 deg at tt. The sampled resistance moved from
+0.4 % to -1.6 % of 1/(4 f C_sc), which the cutoff carries.

1.6 Non-overlap gap
-------------------

Four inverters at L 0.5 gave a gap of 0.77 ns at tt, below the 1 ns that the sampler
needs. At L 0.8 the gap is 1.56 ns at tt, 1.87 ns at ss_cold and 1.36 ns at ff_hot.

1.7 Intermodulation through the tuned rail
------------------------------------------

IM3 was -39.0 dBc at tt and -37.9 dBc at ss_cold, against a limit of -40 dBc, with the
error amplifier driving the pass gate directly. The supply current of each inverter pair
contains the square of its input, so the two tones draw current at f2 - f1 (1 MHz) and at
2 f1, f1 + f2 and 2 f2. Above the 0.4 MHz tuning loop the rail impedance was that of its
own load, and the rail carried 6.2 mV at 1 MHz, which modulates every cell's gm into the
IM3 products. Scratch runs of input_bias and filter_core alone at tt separated the causes:
-47.5 dBc on a stiff rail, -47.8 dBc with 30 ohm above 5 MHz only, and -44.5 dBc with 30 ohm
at every frequency. The low-frequency rail impedance was therefore the cause. A fast
regulator (rail_regulator) now drives the pass gate, and the error amplifier sets its
reference. The rail impedance at 1 MHz is 6.2 ohm at tt (loop testbench), and IM3 is
-47.8 dBc at tt, -47.4 dBc at ss_cold and -51.2 dBc at ff_hot (im3 testbench).

1.8 Regulator starved at low reference
--------------------------------------

With ref below the input pair's range, the fold currents of rail_regulator balanced at the
pass gate and the rail rose to about 0.49 V, where the fb input took the tail current. The
tuning amplifier then saw a rail that it could not move. A 1.25 uA source into the pass gate
outweighs the output mirror while the pair is starved, so the pass device stays off until
ref rises. It costs about 10 mV of offset, which the tuning loop takes up.

1.9 Start-up of the two loops
-----------------------------

With ref held at 0 V and the amplifier's internal node x parked at VDD, x had to slew 1.1 V
through the 4.2 pF Miller capacitor before the output stage turned on. The rail rose only
after 2.9 us, after fast had fallen, and the core input common mode was 110 mV off at READY.
With ref held at VDD instead, the rail went straight to 1.49 V, the amplifier wound up, and
the rail rang down to 0.36 V and back, so the input common mode was still 5.5 mV off at READY.
Now x parks at VSS, with a supply switch in series with the output stage so that nothing
flows while EN is low. At enable, ref rises at the Miller slew rate with x near its working
point. The rail settles in 2.54 us at tt, and the input common mode is 2.9 mV off at READY
(startup testbench).

1.10 Replica offset
-------------------

With mismatch, the cutoff at tt spread from 48.2 to 54.2 MHz over the four samples of the
filter testbench (sigma 2.7 MHz), and the rail spread with it. replica_cm with four
samples showed the replica's output against vid varying by 4.5 % at 1 sigma, from the
trip points of its six inverters, against 0.7 % for the error amplifier. The replica cell
is now chopped. Its inputs and outputs swap together once a clock period, so its offset
current alternates and averages out on the hold. The swap is delayed by three long
inverters into the gap between p2 and p1 (tune_ctrl testbench). In the next filter run at
tt the spread was 49.97 to 50.77 MHz. The charge that the cell's output nodes exchange at
each swap loads a and b by about 3 % more, and C_sc was reduced by the same amount.

1.11 Pass device in triode at ss_cold
-------------------------------------

With the pass device at W 100, the gate sat at 0.19 to 0.24 V at ss_cold with only 0.24 V
across the device, so it ran in triode and the fast loop lost its gain. IM3 was -38.1 dBc
at ss_cold. At W 300 the gate sits near 0.55 V, the fast loop keeps 13 MHz of bandwidth,
and the next im3 run at ss_cold gave -44.0 dBc.

1.12 Tuning amplifier headroom with the regulator
-------------------------------------------------

When the error amplifier set the regulator's reference equal to the rail, its output had
to reach 1.5 V at ss_cold under a 1.71 V supply. The PMOS output stage ran into triode,
its first stage into the cascodes, and in one of four mismatch samples the amplifier
railed and the rail did not reach lock. The regulator now senses 0.8 of the rail through a
compensated poly divider, so ref stays below 1.2 V. The tuning loop gain rose by the same
factor and the Miller capacitor went from 4.2 to 7.7 pF.

2 Testbenches and flow
======================

2.1 Tones present when fast falls
---------------------------------

With the tones running from t = 0, the coupling capacitors held part of the tone when the
fast tap released, and the step decayed with the 4 us time constant of the dividers across
the window. The leakage read as -44 dBc of IM3 at the core input itself. The tones now start
from zero just after READY.

2.2 Kit cells of the synthesised logic
--------------------------------------

signoff supplies the cells that a testbench instantiates, not the kit cells inside a built
netlist. synth/netlist_spice.py copies the kit's subcircuit of each cell in use into
build/tune_ctrl.spice.

2.3 Conditional top level
-------------------------

An .if block in the top level that chose sc_equiv or sc_resistor made ngspice fail on the
parameters of the kit's passive models. The AC top level is a separate file,
benches/orgmtune_ac.spice.

2.4 Transient run time
----------------------

A 5.8 us whole-circuit transient at a 0.1 ns maximum step took 6.9 minutes on one core. With
1 us windows (4.7 us records), a 0.2 ns maximum step and KLU, one run takes about 5 minutes.
The clock edges, not the maximum step, set most of the time points.

2.5 Synthesised netlist at every corner
---------------------------------------

With the synthesised netlist given under the netlist key, a `signoff run` over all three
corners looked for spice/tune_ctrl.spice at ss_cold and ff_hot and every whole-circuit
testbench stopped there, while a run at one corner found it. The cell now gives
build/tune_ctrl.spice under the schematic key, which every corner reads.

2.6 False operating point of the tap string
-------------------------------------------

In one ff_hot mismatch sample of the psr testbench the initial solution put the replica's
string centre at -1.1 V and one cell input at 3.8 V, and the transient then stalled on
time steps of 1e-22 s until the run stopped. The string was res_xhigh_po, which is known
to give such solutions in ngspice. It is now res_high_po of the same 7.5 kohm a half, and
the same sample starts from a correct operating point.
