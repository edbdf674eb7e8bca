=================================
orgmtune: design failures and fixes
=================================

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

1.7 Intermodulation through the tuned rail (open)
-------------------------------------------------

IM3 is -39.0 dBc at tt and -37.9 dBc at ss_cold, against a limit of -40 dBc. The core alone
on a stiff rail gives -47.7 dBc. The supply current of each inverter pair contains the square
of its input, so the two tones draw current at f2 - f1 (1 MHz) and at 2 f1, f1 + f2 and
2 f2. The rail, whose impedance above the loop bandwidth is the 40 ohm of its own load,
carries 6.2 mV at 1 MHz and 4.4 mV at 21 MHz in the im3 testbench, and this modulates every
cell's gm into the IM3 products. The row stays in signoff/pending.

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
