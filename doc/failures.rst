===================================
orgmtune: design failures and fixes
===================================

Each failure met while the circuit was brought up and drawn is kept below with its cause
and fix. Figures are from the schematic at tt unless a corner is named.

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

1.13 Supply on the tuning reference
-----------------------------------

The error amplifier's PMOS second stage was referred to VDD, so its output (the fast
regulator's reference) followed the supply above the amplifier's dominant pole and the
regulator copied it onto the rail. VDD to VRAIL was +5.4 dB at 1 MHz at tt (loop
testbench). The amplifier is now one folded-cascode stage into a grounded 7.7 pF MIM, so
the reference is referred to ground. VDD to VRAIL is now -30.0 dB at tt and -25.0 dB at
ss_cold.

1.14 Bias start of the tuning amplifier
---------------------------------------

A PMOS bias mirror three times wider, tried to keep the tails out of triode at ss_cold,
put about 60 pF of gate on the 10 uA bias line. The rail stayed near 0 V until 2.7 us and
the core input common mode was 267 mV off at READY. The widths were restored and pbias now
stays biased while EN is low, so the amplifier is ready at enable (settling 1.97 us at tt).

1.15 Sampled resistance at the slow corners
-------------------------------------------

The 2/0.15 track switches into the 1 pF samplers lagged the plate ramp and released only
0.3 ns after the plates froze. The sampled R read 1.3 % low at tt, 3.0 % low at ss_cold and
4.3 % low at ss, 1.71 V, 85 C, so the loop set gm high and the cutoff reached 56.9 MHz
there. The track switches are 6/0.15 and release about 0.5 ns after the flip switches. The
sampled R now lies within -0.1 to +0.9 % of 1/(4 f C_sc) (sc_resistor_r).

1.16 Holding the loop while the clock is lost
---------------------------------------------

The first hold stopped the amplifier's cascodes. The mirror gates (about 8 pF) turned off
slowly and kept sourcing current into the output, and the rail moved +11.4 % and -5.3 %
during a 2 us clock stop. A transmission gate between the amplifier's drive node and its
output now opens to hold, while the amplifier keeps running with the drive node parked on
the mirror. With both phases stopped the replica current runs the hold capacitors away, so
the first samples after the clock returns are stale and kicked the rail by -4.2 %. After a
clock loss tune_ctrl now waits 16 cycles before it releases the integrator. The rise of
1.1 % before the loss was detected came from integrating a frozen sample for about 230 ns,
and the detector capacitor was halved to 0.36 pF (about 120 ns). The rail now stays within
+0.90 % and -0.20 % of its lock (clock_stop testbench at tt).

1.17 READY after power-up at ff, 1.71 V, 85 C
---------------------------------------------

The flop that marks a warm restart has no reset at power-up. When it came up set, the loop
waited 16 cycles but READY did not, and the input common mode was 5.8 mV off at READY.
fast and READY are now counted from the cycle in which the integrator is released
(-0.34 mV, power_up testbench).

1.18 Passband and the input bias point
--------------------------------------

The core inputs were biased at half the rail, about 70 mV under a unit inverter's trip
point at ff_hot and 30 mV over it at ss_cold, so the input cells were unbalanced and the
passband read -4.35 dB at ff_hot and +1.48 dB at ss_cold. The inputs are now biased at the
trip point of a diode-connected unit inverter through 400 kohm res_xhigh_po resistors,
which gives -1.47 and +0.49 dB on the schematic (filter testbench).

1.19 Longer load inverters
--------------------------

Cross-coupled and diode inverters at L 0.4 or 0.45 raised the small-signal Ao (42, 59 and
31 dB at tt, ss_cold and ff_hot at L 0.4), but the narrower pairs expand the gain at large
swing. The cutoff at ss_cold rose to 54.6 MHz, and at L 0.45 IM3 on an ideal rail was
-37.5 dBc. The 6.4/5.6 pair at L 0.35 is kept, and Ao stays negative at ss_cold (a
separate Q rail is needed).

1.20 Products above the tones
-----------------------------

On an ideal rail (core and input_bias alone at tt) the products at 2 f1 + f2 and 2 f2 + f1
are -38.0 dBc, the third harmonics 10.4 dB under them (9.5 dB for a memoryless cubic), and
the products beside the tones 8.6 dB further down, where a memoryless cubic would make them
equal. The products above the tones are therefore the cells' own cubic term, which the
ladder's loop gain suppresses well inside the band but not at 0.6 fc. The regulated rail
adds about 3 dB at tt (-34.95 dBc in the im3 testbench). Narrower load pairs cut them to
-43.7 dBc but failed the cutoff (1.19), so they are not lowered yet. The two-port fit of the
model later gave only -45.5 dBc there from the cells' static current (4.4).

1.21 Cutoff spread through the lock
-----------------------------------

Thirty fixed-seed samples at tt gave a sigma of 2.83 % (record of the montecarlo
configuration, schematic core, before 1.15). A straight line of cutoff against the settled
rail carries 93 % of the variance, and the core's own mismatch leaves 0.75 %. The spread
therefore comes from the lock (the replica's gm against the core's average, sampler
injection and amplifier offset), and it is not reduced yet.

1.22 Rail kick at the restart after a clock stop
------------------------------------------------

With the lock detector and READY from the lock flag, the clock_stop testbench at tt read
VRAIL 0.93 % above its lock, 36 ns after the phases ran again (signoff sim on commit
65786af, extracted core). A clock held low keeps phase 2 on for about 120 ns, until the
loss is seen, and the unloaded replica drove the plates of C_sc 0.58 V apart meanwhile.
The park switch emptied the hold across a and b, but C_sc was isolated and kept that
charge through the stop, so the first phases of the restart dumped it into the replica.
The park gate k now also shorts the plates, and the testbench reads +0.44 % (signoff sim
on commit a9fb5b0, tt, extracted core). The highest point is now 0.96 us after the clock
returns, when tune closes the hold again.

1.23 Small-signal cutoff at ss, 1.71 V, 85 C
--------------------------------------------

At ss, 1.71 V, 85 C with resistors and capacitors high the small-signal cutoff of the
locked circuit was 54.0 MHz against 53.5 MHz (.ac at the locked rail, and tones of 1 mV a
side, on commit 49236de), while the cutoff rows read 53.2 to 53.4 MHz from tones that
compressed the cells (2.18). error_amp's tail trim (4.6) had centred that large-signal
reading, so the small-signal cutoff sat about 1.4 MHz above the middle of the window at
the locked corners as well. The chopper's switch gates also crossed VDD/2 only 0.27 to
0.37 ns before p1 rose in the whole circuit at tt, ss_cold, ff_hot and the two crossings
at 85 C and at -20 C (a scratch testbench of orgmtune on commit 49236de, extracted
core), nearer than the
tune_ctrl testbench had shown (2.18).

Runs of the core testbench with a 5.5 us lock, in scratch copies with the extracted core:
the chopper held still lowered the locked rail by 0.45 % at ss, 1.71 V, 85 C and 0.33 %
at tt; a swap about 0.75 ns before p2 fell (first two delay inverters at L 0.5) by
0.18 % and 0.05 %; chopper drivers twice as wide by under 0.03 %. The swap thus costs the
replica an almost constant part of its gm, and its timing only a small part of the excess
at slow and hot. The rest of the rail's 1.2 % excess there was not located. A wider
gap alone (L 1.0) moved p2's fall later and put the swap on it (-0.02 to -0.05 ns).

Fix: clock_gen's gap inverters at L 1.0 and the chopper's first two delay inverters at
L 1.7, which put both switch gates 0.52 to 0.69 ns from both ends of the loaded gap
(tune_ctrl, a testbench of the schematic, at the corners in the CI run of commit 207d55a
and at the crossings in make crossings on commit 990e269);
and the
sample tail 5.2 % wider instead of 1.45 %. The tail at 3.95 % with the old gap read
53.09 MHz at ss, 1.71 V, 85 C and 48.00 MHz at ff, 1.89 V, -20 C. With both changes the
core testbench reads 47.48 (ff, 1.89 V, -20 C) to 52.53 MHz (ss, 1.71 V, 85 C) over the
three corners and five crossings, and 15.36 dB of attenuation at ff, 1.89 V, 85 C with
resistors and capacitors high (scratch copies of commit 990e269). With tones of 1 mV a
side the filter testbench reads 49.29 to 49.79 MHz at the locked corners and 52.79 MHz at
ss, 1.71 V, 85 C (CI run of commit 207d55a), and 47.53 to 52.79 MHz over the crossings
(make crossings on commit 990e269).

1.24 Cutoff with mismatch at the extreme crossings
--------------------------------------------------

The cutoff held at every corner and crossing without mismatch, and in the four samples at
tt, ss_cold and ff_hot that CI runs, but the crossings ran without mismatch. The filter
testbench's fixed-seed samples at the two crossings of the extreme cutoff (`make
crossing_mismatch`, run with five runs at a time on the circuit of commit 480efd7,
extracted core) read 51.50 to 54.44 MHz over 8 samples at ss, 1.71 V, 85 C with R and C
high, three of them above 53.5 MHz, and 46.19 to 50.35 MHz over 16 samples at ff,
1.89 V, -20 C with R and C low, two of them below 46.5 MHz. Without mismatch these
crossings read 52.79 and 47.53 MHz, so the corners alone leave 0.71 and 1.03 MHz to the
limits against sigmas of 1.00 and 1.19 MHz (crossing_mismatch/record.md).

Cause: the corners' own spread is too wide for the mismatch. Much of it comes from the
capacitor corner. With process, supply and temperature the same, resistors and capacitors
high against low raise the cutoff 4.7 % at ss, 1.71 V, -20 C and 5.2 % at ff, 1.89 V,
85 C (filter testbench, crossings record of commit 990e269 against the CI run of commit
207d55a). The loop sets gm to 4 f C_sc, and C_sc is all
MIM, whose capacitance per area moves about 11.5 % between the kit's corners. The
integrators, however, also carry the cells' gate, junction and wiring capacitance, which
does not follow the MIM corner; if about a fifth of their capacitance is of that kind, it
accounts for the 4.7 % (an estimate from the MIM corner alone). The rest of the spread
comes with temperature: ss, 1.71 V, 85 C reads 6.0 % above ss_cold (52.79 against
49.79 MHz, same records).

Attempts, in scratch copies of commit 480efd7. Each was run with the core testbench with
a 5.5 us lock, extracted core, without mismatch. The unchanged circuit reads 49.65 MHz at
tt, 52.53 at ss, 1.71 V, 85 C, 47.48 at ff, 1.89 V, -20 C, 49.95 at ss_cold and 49.30 at
ff_hot.

1. Four replica cells, driven at half the reference from taps at a quarter and three
   quarters of the string, so that the cells' mismatch and their large-signal curvature
   weigh less. This read 51.92, 56.87 and 50.07 MHz at tt and the two crossings. The
   spread between the crossings grew from 10.1 % to 13.6 % of 50 MHz, so it was left out.
   Its cause was not located.
2. 2 pF of MIM from refp and from refn to ground, so that the chopper's swaps take the
   gates' charge from a capacitor instead of through 7.5 kohm. This read 49.66, 52.50 and
   47.61 MHz, no change, so it was left out.
3. 800 um2 of lvt nFET gate from each plate of C_sc to ground, a non-MIM part like the
   integrators'. With 62 MIM units this read 47.30, 49.34 and 46.38 MHz, a spread of 5.9 %
   between the crossings. With 58 units it read 44.56 MHz at tt, since fewer units lower
   gm. With 66 units it read the following:
   - tt 50.08 MHz
   - ss, 1.71 V, 85 C 52.41 MHz
   - ff, 1.89 V, -20 C 49.03 MHz
   - ss_cold 49.71 MHz
   - ff_hot 50.58 MHz

   That spans 6.8 % over those five corners, against 10.1 %. The low end gains 1.55 MHz,
   but the high end at ss and 85 C stays.
4. Attempt 3 carried through the circuit and the samples, in commits 32bb8fb and 2e3e50e,
   which were then reverted. It had 66 MIM units with the gate share, and the sample tail
   7.75 % wider instead of 5.2 %, to centre the cutoff. The core testbench (5.5 us lock,
   scratch copies of commit 480efd7 with these two changes, extracted core, no mismatch)
   then read:
   - tt 49.08 MHz
   - ss, 1.71 V, 85 C 51.32 MHz
   - ff, 1.89 V, -20 C 48.08 MHz
   - ss, 1.71 V, -20 C with R and C low 48.76 MHz
   - ff, 1.89 V, 85 C with R and C high 50.09 MHz

   sc_resistor_r took the gate share by .ac of a copy of one plate's gates at the plates'
   common mode; a transient charge step of the copy (plain ngspice at ss, 85 C) agreed
   with that to 0.1 %. With the gate share the 4 um track switches read R 1.21 % below
   1/(4 f C_sc) at ss, 1.71 V, 85 C, against the own row's 1 % (signoff sim in a scratch
   copy of commit 32bb8fb). 5 um switches read -0.59 to -0.05 % at tt, ss_cold, ff_hot
   and ss at 85 C (the same with the change of commit 2e3e50e).

   The model had locked to the sampled R without the amplifier's trim, and at ss_cold it
   read 4.60 % above the transistors against the 3 % row (signoff sim of model in a
   scratch copy of commit 32bb8fb). With error_amp_ol's systematic offset in its lock
   (-5.39 % of the tap voltage at tt, -6.36 % at ss_cold) it read -2.21, -2.35 and
   -1.46 % at tt, ss_cold and ff_hot (the same in a clean copy of commit 2e3e50e); the
   model's figures come from the model, the others from transistors with the extracted
   core.

   `make crossing_mismatch` on commit 2e3e50e (six runs at a time, extracted core) read
   49.92 to 52.85 MHz over the 8 samples at ss, 1.71 V, 85 C (sigma 0.87 MHz), all inside
   the window. Over the 16 samples at ff, 1.89 V, -20 C it read 45.50 to 51.19 MHz (mean
   47.84, sigma 1.43 MHz), with samples 9, 11 and 15 below 46.5 MHz (45.87, 46.30 and
   45.50 MHz). The worst sample there was 1.35 % below the limit, against 0.67 % before,
   so the change was left out. The new devices move the seeds' draws, so these are
   other chips than before. The ff spread grew, however, and its mean stayed where it
   was, although the cutoff without mismatch there rose about 1.2 %.

The miss stands in signoff/pending as cutoff_mismatch_crossings. Attempt 4 shows that a
narrower corner spread does not close the window at ff, 1.89 V, -20 C while the samples'
sigma there is 1.2 to 1.4 MHz. The next step is the lock's own mismatch: the replica's
two cells, its trip-point diodes and the amplifier's offset.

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
Most of the CPU goes to the clock edges, not to the steps between them (2.10).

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

2.7 Lock window of the core testbench
-------------------------------------

The core testbench first averaged the rail from 3.0 to 3.3 us and caught it still
settling (0.9 % drift, READY low). It now records to 4 us, averages 3.5 to 4 us and prints
the drift between the two halves of that window (at most 0.11 %).

2.8 Settling that could not fail
--------------------------------

The startup record ended at 4.7 us and its final value was the 3.7 to 4.7 us average, so
the last 1 % crossing always lay before 4.6 us and a rail still ramping read as settled.
The records now run to 6 us. measure/settle.py takes the final value from 5.1 us after the
enable edge to the end, and fails when the last exit from the 1 % band lies inside that
window or when a line fitted to it drifts by more than half the band.

2.9 Phasors with a trend
------------------------

The single-window transform read the decaying step of the coupling capacitors and the
drift of the rail into the bins beside the tones. The tones are now fitted together with
an offset, a slope and a curvature, and psr takes two periods of its 1 MHz tone.

2.10 Maximum step of the whole-circuit transient
------------------------------------------------

A larger maximum step was accepted only if it kept the cutoff within 0.1 % and the
passband, the attenuation at 100 MHz and both IM3 figures within 0.1 dB of the 0.2 ns
run, at tt, ss_cold and ff_hot. The filter and im3 testbenches were run at 0.2, 0.4 and
0.3 ns, with only the step and maximum step of the tran line changed (signoff sim
signoff/orgmtune.toml filter im3 --corner tt,ss_cold,ff_hot --samples 0 on commit f8ed6b2,
extracted core). CPU is the analysis time that ngspice printed. The machine carried a load
of 6 to 7 on 8 cores during these runs, so the 0.2 ns runs took 560 to 650 s against the
415 s of an idle core, and the CPU figures compare steps only with each other.

The table below gives the figures. The 0.3 ns im3 runs were stopped once the cutoff had
failed, and their cells are empty.

=======  ====  ======  ========  ======  ======  =========  ========  ==========  =======
Corner   Step  Cutoff  Passband  Atten   IM3     IM3 above  Points    CPU         CPU
         (ns)  (MHz)   (dB)      (dB)    (dBc)   (dBc)      (filter)  filter (s)  im3 (s)
=======  ====  ======  ========  ======  ======  =========  ========  ==========  =======
tt       0.2   49.681  -0.453    17.532  -48.80  -34.49     27925     630         637
tt       0.4   49.676  -0.449    17.610  -48.78  -34.50     18100     525         541
tt       0.3   49.609  -0.446    17.604                     21310     609
ss_cold  0.2   50.040  0.005     17.750  -45.74  -32.77     27780     639         649
ss_cold  0.4   50.006  0.004     17.845  -45.88  -32.78     18411     575         614
ss_cold  0.3   50.045  0.001     17.781                     21300     608
ff_hot   0.2   49.300  -1.621    16.362  -43.84  -36.93     27828     563         615
ff_hot   0.4   49.257  -1.621    16.454  -43.75  -36.92     17968     541         564
ff_hot   0.3   49.203  -1.619    16.439                     21186     605
=======  ====  ======  ========  ======  ======  =========  ========  ==========  =======

At 0.4 ns the cutoff stayed within 0.09 % and the attenuation within 0.095 dB, but IM3 at
ss_cold moved by 0.14 dB. At 0.3 ns the cutoff read 0.14 % low at tt and 0.20 % low at
ff_hot, more than at 0.4 ns, so the cutoff does not converge steadily as the step falls
and part of its spread comes from the time grid itself. Neither step holds the limits,
and every whole-circuit testbench keeps the 0.2 ns maximum step. The gain would have been
small in any case. A step of 0.4 ns removed 35 % of the time points but only 4 to 17 % of
the CPU, so most of the CPU goes to the clock edges and little to the steps between them.

2.11 Length of the tune_ctrl and core testbenches
-------------------------------------------------

The tune_ctrl record ran to 4.5 us for a second READY, which comes about 3.3 us after EN
returns at 3.9 us and so never fell inside it. The record now stops at 3.9 us, just after
the 3.85 us reads of READY and fast. The core testbench locks at a 2 ns maximum step
instead of 1 ns. Each testbench was run once at tt before and after the change (signoff
sim signoff/orgmtune.toml tune_ctrl --corner tt, schematic, and signoff sim
signoff/orgmtune_core.toml core --corner tt, extracted core, on commit f8ed6b2 with the
change applied). The machine carried the load given in 2.10.

The figures and the CPU before and after the change are given below.

=========  ==============  ==========  =========
Testbench  Figure          Before      After
=========  ==============  ==========  =========
tune_ctrl  every figure    unchanged   unchanged
tune_ctrl  CPU (s)         578         448
core       vrail_lock_v    1.23048     1.23018
core       lock_drift_pct  -0.014      -0.018
core       cutoff_mhz      51.073      51.028
core       passband_db     -0.4320     -0.4318
core       atten_100m_db   17.163      17.185
core       CPU (s)         503         400
=========  ==============  ==========  =========

The tune_ctrl figures, chop_margin_ns among them, agree in every printed digit. A 0.5 ns
maximum step on the shorter record cut the CPU to 373 s but raised chop_margin_ns from 0.678 to 0.704 ns,
and it was not kept. The core cutoff moved by 0.09 %, within the 0.1 % that 2.10 allows.

2.12 Records after READY on lock
--------------------------------

READY on the lock flag was expected to come earlier than the count of 64 cycles
(3.41 us) and so to shorten every record. It did not. The flag rises at the end of a
16-cycle window, so READY lands on a grid of 0.8 us, and a loop that settles within 1 %
at 2.1 to 2.3 us after EN is judged clean only in the window that ends at 3.51 us. At ss,
1.71 V, 85 C and at ff, 1.89 V, 85 C with resistors and capacitors high the rail settles
after 3.1 us, and READY comes one window later, at 4.31 us. The startup testbench read
READY at 3.513 us at tt, ss_cold and ff_hot, 4.313 us at those two crossings, 3.513 us at
ff, 1.71 V, 85 C and at ss with resistors and capacitors low, and 2.713 us at ff, 1.89 V,
-20 C (signoff sim of startup at the corners and of crossings/orgmtune_crossings.toml on
commit a9fb5b0, extracted core). The filter testbench at tt and 85 C read READY at
4.313 us as well (signoff sim on commit 41ce887).

The tones of filter and im3 now start at 4.5 us, and their 1 us window opens at 4.75 us,
0.44 us after the latest READY. The records end at 5.75 us instead of 4.7 us, and the psr
record with its 2 us window at 6.75 us instead of 5.7 us. The filter testbench at tt then
took 679 s of CPU under load, against 630 s for the 4.7 us record under a similar load
(2.10), and read 49.676 MHz, -0.451 dB and 17.535 dB against 49.681 MHz, -0.453 dB and
17.532 dB (signoff sim on commit 41ce887, extracted core). Windows of 8 cycles would halve
the grid, but they would also halve the change of ref that the detector's 7 mV edges
see in a window, and they were not tried.

2.13 Noise testbench without its outputs
----------------------------------------

When the testbenches were cut to save only what their figures read, the noise testbench
got a save list as well. With a save list ngspice keeps none of the noise outputs and
stops with "no data saved for Noise analysis; analysis not run". The save line was
removed from that testbench again, and it reads 82.66 uVrms at tt (signoff sim on commit
f8ed6b2, an estimate from .noise with sc_equiv).

2.14 CI past its time
---------------------

The CI run of commit b54c703 took 124 minutes on 8 cores, past the 120 that CI allows,
and 861 CPU minutes (design review, 6.1). The spec phase took 6551 s and the planted
faults 824 s after it. signoff gives each of the three faults a whole share of its jobs,
8 // 3 = 2, so the C_sc fault ran its three model_blocks corners two and then one at a
time (a probe configuration with three faults of three corners each ran six at once
with -j 8 and nine with -j 9). Fix: signoff runs with one job more than the cores, and
the own rows of the whole-circuit testbenches come first in signoff/orgmtune.toml, so
their long runs do not start behind the block runs. Neither change has been measured by
a CI run of its own: the landing CI of commit 74bdade, which carried both, was stopped at
CI's limit while signoff was still running ("ci wall minutes = 120" in its log), so the
two changes were not enough. Fix, second part: 2.15.

2.15 Maximum step of the testbenches without tones
--------------------------------------------------

Six whole-circuit testbenches measure no tone above 1 MHz: psr (a 1 MHz supply tone) and
startup, startup_offset, power_up, en_restart and clock_stop (rail, READY and input bias
in time). Their maximum step of 0.2 ns, taken over from the filter testbench, was raised
to 2 ns, so that the step follows the truncation error between the clock edges. The
filter, im3 and model testbenches keep 0.2 ns (2.10). A larger step was accepted if it
kept the psr leakage phasor within 0.05 uV of the 0.2 ns run (40 dB under the 12 uV of
the worst mismatch sample in CI, so that an error that adds a floor would move that
figure by less than 0.05 dB), rail figures within 0.05 % of the rail, READY within 1 ns,
the input common mode within 0.1 mV and the power within 0.2 %.

Each testbench was run at 2 ns at tt, ss_cold and ff_hot without mismatch (signoff sim
signoff/orgmtune.toml with the six names --corner tt,ss_cold,ff_hot --samples 0 on
commit 74bdade with only the tran lines changed, extracted core). The 0.2 ns references
of psr and startup and the 0.5 ns runs of startup are the same run folders with the tran
line changed, run with ngspice outside signoff; where marked (CI), the 0.2 ns figure is
that of the CI run of commit b54c703, printed to two or three digits in the results
table of the project overview. The machine carried 7 to 16 runs at once on 8 cores, so
the CPU seconds compare steps only roughly.

==============  =======  ===========================  =========  =========  =========
Testbench       Corner   Figure                       0.2 ns     0.5 ns     2 ns
==============  =======  ===========================  =========  =========  =========
psr             tt       leakage at 1 MHz, uV         0.084                 0.086
psr             ss_cold  leakage at 1 MHz, uV         0.108                 0.103
psr             ff_hot   leakage at 1 MHz, uV         0.087                 0.134
psr             tt       CPU, s                       1167                  647
startup         tt       settle_us                    2.1171     2.1168     2.1168
startup         tt       ready_after_settle_us        1.2957     1.2960     1.2960
startup         tt       vrail final, V               1.2306     1.2304     1.2303
startup         tt       power_mw                     6.0397     6.0355     6.0327
startup         tt       input_cm_error_mv            +0.032     +0.037     +0.048
startup         tt       CPU, s                       1038       689        573
startup         ss_cold  settle_us                    2.2166     2.1185     2.1185
startup         ss_cold  ready_after_settle_us        1.1963     1.2944     1.2944
startup         ss_cold  vrail final, V               1.4277     1.4273     1.4275
startup         ss_cold  power_mw                     5.9088     5.8983     5.9050
startup         ss_cold  input_cm_error_mv            +0.023     +0.019     -0.011
startup         ff_hot   settle_us                    2.24 CI    2.2649     2.2657
startup         ff_hot   ready_after_settle_us        1.17 CI    1.1478     1.1470
startup         ff_hot   power_mw                     not run    6.5687     6.5732
startup         ff_hot   input_cm_error_mv            -0.06 CI   -0.052     -0.021
startup_offset  tt       settle_us                    not run               2.2178
startup_offset  ss_cold  settle_us                    not run               2.3173
startup_offset  ff_hot   settle_us                    not run               2.3177
power_up        tt       rail_error_at_ready_pct      -0.13 CI              -0.121
power_up        tt       input_cm_error_at_ready_mv   +0.10 CI              +0.121
en_restart      tt       restart_overshoot_pct        0.34 CI               0.333
en_restart      tt       relock_us                    2.02 CI               2.017
clock_stop      tt       ready_drop_us                0.125 CI              0.124
clock_stop      tt       rail_hold_high_pct           +0.44 CI              +0.430
clock_stop      tt       rail_hold_low_pct            -0.37 CI              -0.378
clock_stop      tt       rail_end_pct                 +0.036 CI             +0.031
==============  =======  ===========================  =========  =========  =========

READY came at 3.5130 us in every startup and psr run. At these corners the psr leakage
and the rail, power, common-mode and READY figures held their criteria. The settling
time moved by 0.0003 us at tt, by about +0.03 us at ff_hot against CI's 2.24 us (printed
to two decimals), and by -0.098 us at ss_cold, where it is shorter at 0.5 and 2 ns. The
rail there carries a ripple of about 0.5 % of the rail from the clock while it settles,
and at 0.2 ns one trough at 2.317 us reaches 1.002 % under the final value, 0.002 %
outside the band, while at 0.5 and 2 ns the same trough reaches 0.963 and 0.974 %. The
last exit therefore moves back by one cycle of the ripple, 0.1 us, for a change of that
trough of 0.03 % of the rail, within the criterion for rail figures. The settling time
at ss_cold is as ill- conditioned at 0.2 ns, so this is a limit of the figure rather
than of the step. The settle row keeps 2.8 us of margin to its 5 us, and
ready_after_settle at ss_cold reads 1.29 instead of 1.20 us against 0 to 2 us. The 0.2
ns references of startup_offset and of startup's power at ff_hot were started but
stopped unfinished, to keep the CI run beside them within signoff's time per run (2.16),
so those cells are empty and startup_offset's three settling times have no reference.
0.5 ns gave the same figures as 2 ns and saved less, so 2 ns was kept. At tt the 2 ns
runs of psr and startup took 45 % less CPU than the 0.2 ns ones.

The criterion for psr held at the three corners without mismatch, on which the step was
chosen, but it did not hold on the mismatch samples. In the CI run of commit 8b78417 the
worst psr sample read 68.2, 64.3 and 66.8 dB at tt, ss_cold and ff_hot, against 65.9,
64.5 and 69.3 dB at 0.2 ns in the CI run of commit b54c703, so the worst figure moved by
up to 2.5 dB. The samples leak 10 to 12 uV, against a floor of 0.1 uV without mismatch,
so the step changes the leakage by up to about 30 %, and a comparison at the corners
without mismatch could not show it. The psr row keeps 34 dB of margin to its 30 dB, and
the figure is now good to about 2.5 dB. A run of the samples at 0.2 or 0.5 ns, to bound
the error sample by sample, was not made. The other five testbenches run no mismatch
samples in CI; of their cases, startup_offset at its three corners and power_up at ff,
1.71 V have no 0.2 ns reference.

Three other levers were tried and not kept. Raising trtol from 7 to 20 in the filter
testbench at tt moved the cutoff from 49.676 to 49.781 MHz (+0.21 %) and the attenuation
from 17.535 to 17.482 dB (signoff sim on 74bdade with the option added); trtol only
loosens the steps at the clock edges, so the lock point most likely depends on how
finely the switched capacitor's edges are followed, which was not isolated by a run.
sc_resistor_r at a 1 ns step instead of 0.1 ns read r_error_pct +0.43 % at tt against
+0.16 % in CI (signoff sim on 74bdade with the tran line changed, schematic). A larger
step before READY and 0.2 ns after it within one run was looked for in ngspice 45: the
source sets the maximum step only when a transient starts; in a small RC deck, a run
stopped at 0.5 us, saved with snsave and resumed after snload of a deck with a 0.2 ns
tmax took 351 points over its last 0.5 us, where 0.2 ns needs 2500, so it kept its first
step; and breakpoints every 0.2 ns would cut the order to one and the step to a tenth
after each of them, so the filter, im3 and model records keep 0.2 ns from their start.

2.16 Runs past signoff's time per run
-------------------------------------

The first CI try of commit 5ad8518 failed in its first wave of whole-circuit runs: the
crossing configuration's filter run and eight filter and im3 runs of orgmtune were
stopped by signoff at 30 minutes of wall time, after 15.5 to 16 CPU minutes each. Three
configurations ran side by side with nine jobs each, and four reference runs at 0.2 ns
(note 2.15) ran beside them on the same 8 cores, so up to 14 simulations shared the
cores. The CI run of commit b54c703 had passed with the same first wave because nothing
else ran. Fix: the whole-circuit testbenches may take 60 minutes a run (minutes = 60 in
signoff/orgmtune.toml and signoff/orgmtune_crossing_rows.toml; model 60 instead of 40,
model_blocks 20 instead of 10), and the two small configurations run one simulation at a
time beside orgmtune, so that about ten simulations share 8 cores. No other run was made
on the machine during the CI run that followed. That run, of commit 8b78417, passed in
113 minutes and 827 CPU minutes, with no run stopped.

2.17 A fine step for the tones only
-----------------------------------

ngspice 45 keeps one maximum step through a run (2.15), so a step holder was tried: two
1 pF capacitors on sine sources in quadrature, connected to nothing of the circuit, whose
truncation error holds the step near a set value from a set time, without the breakpoints
that would cut the order and the step after each of them. The filter testbench then ran
at a 2 ns maximum step through the start-up. Runs on commit bc3434d, extracted core, no
mismatch; the 0.2 ns references are signoff sim of the unchanged decks, the holder runs
signoff sim or plain runs of a copy of its run folder with signoff's settings; two to
sixteen runs shared the 8 cores, so CPU compares only runs of one batch.

=========================  =========  ===========  ===========  ===========  ==========
Case                       Corner     Cutoff       Atten (dB)   IM3 (dBc)    Rail (V)
                                      (MHz)
=========================  =========  ===========  ===========  ===========  ==========
0.2 ns                     tt         49.6758      17.5352      -48.759      1.230621
0.2 ns                     ss_cold    50.0522      17.7420      -45.632      1.427605
0.2 ns                     ff_hot     49.1541      16.4358      -43.914      1.036020
0.2 ns                     ss, 85 C   53.4479      15.6605                   1.379188
634 MHz from 4.49 us       tt         49.6611      17.5417      -48.759      1.230510
634 MHz from 4.49 us       ss_cold    50.0509      17.7408      -45.779      1.427601
634 MHz from 4.49 us       ff_hot     49.2302      16.4016      -43.724      1.036559
634 MHz from 4.49 us       ss, 85 C   53.4089      15.6804                   1.378754
634 MHz from 3.5 us        ff_hot     49.1977      16.4165      -43.662      1.036338
634 MHz from 3.5 us        ss_cold                              -45.707
760 MHz from 3.5 us        tt         49.7015      17.5121                   1.230768
760 MHz from 3.5 us        ss_cold    49.9752      17.7708      -45.700      1.427135
760 MHz from 3.5 us        ff_hot     49.1407      16.4362      -43.650      1.035897
760 MHz from 3.5 us        ss, 85 C   53.3958      15.6761                   1.378665
=========================  =========  ===========  ===========  ===========  ==========

The holder at 634 MHz held the step at 0.17 to 0.26 ns and, from 4.49 us, cut the CPU of
the filter run at tt from 499 to 294 s (two runs at once). It moved the cutoff at ff_hot by
+0.155 % and IM3 there by +0.19 dB: the rail that the loop locks to depends on the step
through the switched capacitor (0.05 % at ff_hot), and 0.25 us of fine steps before the
window do not carry it back. From 3.5 us the rail came back within 0.03 %, but IM3 at
ff_hot still moved by +0.25 dB. At 760 MHz the step was 0.15 to 0.19 ns, finer than the
0.2 ns run, and the cutoff at ss_cold still moved by -0.154 % and IM3 at ff_hot by
+0.26 dB, while the CPU came within about 10 % of the 0.2 ns run. A change of the step
sequence alone, even to a finer one, thus scatters the cutoff by about 0.15 % and IM3 by
about 0.25 dB, more than the 0.1 % and 0.1 dB that a new step must hold against the
0.2 ns run. No holder was kept; the filter, im3 and model testbenches step at most 0.2 ns
from their start.

The tune_ctrl testbench ran on for 2.7 us after READY (1.11 us at tt, with still held
high) to clear READY with EN at 3.8 us. EN now falls at 1.5 us and the record ends at
1.6 us. The step sequence up to then is that of the longer record, and chop_margin_ns,
the one row on this testbench, read 0.7126, 0.8678 and 0.6484 ns at tt, ss_cold and
ff_hot as before, with READY cleared and fast restored by EN at every corner; the run at
tt took 120 s of CPU against 249 s (signoff sim on commit bc3434d with the deck changed,
three runs at once).

2.18 Tones that compressed and phases left unloaded
---------------------------------------------------

The filter testbench drove nine tones of 10 mV a side (40 mVpp differential each), which
compress the cells near the band edge. At ss, 1.71 V, 85 C with resistors and capacitors
high it read 53.18 MHz where tones of 1 mV a side read 54.05 MHz, and at the locked
corners 1.4 to 1.8 MHz under the core testbench's .ac (commit 49236de). The cutoff rows
therefore judged a large-signal figure and passed a small-signal miss. The tones are 1 mV
a side now, where the gains no longer move with the level.

The tune_ctrl testbench timed one edge of chop_d against phases that drove nothing but
their wire loads, and read a nearer margin of 0.65 to 0.87 ns. With sc_resistor on the
phases and both switch gates at both swaps it read 0.50, 0.43 and
0.50 ns at tt, ss_cold and ff_hot and 0.37 ns at ff, 1.89 V, -20 C on the old circuit
(signoff sim on commit 49236de with that deck, a block testbench of the schematic; chop's
20 fF of wire load was added
after). In the whole circuit the edges came 0.10 to 0.20 ns nearer to p1 than this
testbench shows (1.23).

3 Layout
========

3.1 Input fingers
-----------------

Input inverters drawn as 1.5 um fingers gave 15 % (tt) to 19 % (ss_cold) less gm than the
single 12 um device, because the narrow fingers fall into other model bins. The loop took
the rail to 1.564 V at ss_cold, 0.15 V under the supply, and the core read 54.1 MHz. Two
6 um fingers a device lose only 2 %, and gm_cell's schematic is written in those fingers.

3.2 Load fingers
----------------

Load inverters in 0.8 um fingers lost much of their negative conductance (-22.7 to
-12.8 uS at tt) and the passband fell to -1.73 dB. Two fingers a device still spread the
cutoff by 13.5 % from ss_cold to ff_hot. The cross-coupled and diode inverters are now
single devices, mirrored about a shared source, which keeps them in the schematic's bins.

3.3 Extracted wiring and C_sc
-----------------------------

Extraction adds 9 to 11 % of each node in wiring (for example 287 fF between n2p and n2n).
A C_sc of 46 units, set from the first extraction, gave 54.0 MHz at tt and 44 units
centred the extracted core with the earlier sampler. With the sampler of 1.15 and the
input bias of 1.18 the cutoff fell by about 5 % at every corner (47.66 MHz at tt, 46.73 MHz
at ff_hot). 46 units gave 49.91 MHz at tt and 48.91 MHz at ff_hot, but scaled from the
44-unit run they would put ss at 1.71 V and 85 C near 54.2 MHz. With 45 units ff_hot reads
47.87 MHz and ss at 1.71 V and 85 C 53.20 MHz (filter testbench, extracted core).

3.4 Power after the core was drawn
----------------------------------

With the extracted wiring (about 10 % of each node) and C_sc re-centred to 45 units, the
loop set about 8 % more gm than on the schematic, and the rail rose to 1.294 V at tt. The
supply power of the CI run at that state was 6.77 mW against the specification's 6.5 mW
(startup testbench at tt). C1, C2 and C3 went from 10, 22 and 10 units to 8, 18 and 8,
and C_sc from 45 to 38 units, so every node and gm scale down together. The startup
testbench at tt then gave 4.93 mW with 37 units (rail 1.219 V).

3.5 Mismatch samples after the re-centring
------------------------------------------

The CI run after the change of 3.4 missed the own row cutoff_mismatch_corners: sample 4
at ff_hot gave 45.90 MHz against 46.5 MHz, with its rail 15.2 mV under the mismatch-free
rail (filter at ff_hot, C_sc of 38 units, extracted core). The three other ff_hot samples
gave 48.96 to 50.10 MHz. The lock path was taken apart with short .op decks of one block
at a time over 25 to 29 fixed seeds, and with whole-circuit runs of that sample in which one
block's devices had their mismatch term removed through the kit models' mult parameter.

- One replica cell's G (the current at 150 mV in and out) has a 1.8 % sigma at ff_hot,
  and G moves 4.4 % for 10 mV of input common mode at tt. The single diode pair that
  sets the replica's input common mode has a trip-point sigma of 3.6 mV (1.6 % of G),
  as much as the cell itself; four pairs give 1.75 mV.
- error_amp's input offset has a sigma of 0.92 % of the 150 mV reference and a
  systematic part of -0.9 % at ff_hot and +0.9 % at ss, set by the Vds of its mirror
  loads.
- In sample 4 at tt (75 units), the replica cells, the replica's other devices and the
  amplifier carried 6.8, 8.4 and 5.8 mV of the rail's 21.9 mV offset. These are
  differences from the same deck rerun with ngspice outside signoff (rail 1.1987 V;
  signoff's own run of that sample read 1.2043 V, a difference not explained).
  The sampler, clock_gen, the regulator and input_bias carried under 0.6 mV each.

The chopper also set the rail high. Its 1/0.15 input switches lagged the cells' gates at
each swap, which reads as less gm: the rail sat 20 mV (ss, 1.71 V, 85 C) and 8 mV (tt)
above the rail with the chopper held still (sc_resistor_r and a swept-edge copy of it).
Where the swap falls in the period made no difference. This was most of the excess at
ss and 85 C.

Fixes: two replica cells in parallel with C_sc doubled, flip switches and output
switches doubled, 6/0.15 chopper input switches and four diode pairs for the tap string
centre. error_amp's folding sinks first went to 12.5 uA, which halves the loads' current
and their offset; 3.7 gives why they are now at 16.25 uA. A first re-centring went the
wrong way (75 units lower the cutoff, since fewer units give a higher R and a lower gm).
With 77 units the twelve mismatch samples of the filter testbench at tt, ss_cold and
ff_hot read 47.01 to 51.23 MHz and ss at 1.71 V and 85 C 52.89 MHz (filter, signoff sim,
extracted core).

3.6 Rail step when the clock stops
----------------------------------

With two replica cells the clock_stop testbench at tt read the rail 1.69 % above its lock
against 1 %, 37 ns after the phases ran again (0.92 % with one cell). While the phases
stand still the replica drives the open hold to its limits, and at the restart the cells
come back from there and step the rail. A park switch in sc_resistor now shorts a to b
while both phases stay low. Driven hard within 40 ns it moved the step to the stop
(1.28 %); its gate now ramps over about 1 us from a 1.4 uA source on 1 pF, and the
testbench reads +0.44 % and -0.27 % (signoff sim, tt, extracted core). That gate was
first also released slowly, over about 0.1 us, which 3.7 undoes.

3.7 The CI run of commit e630995
--------------------------------

`.ci/run` on a clean clone of commit e630995 (50 minutes on 8 cores) missed two rows.

- cutoff_mismatch_corners: sample 4 at ff_hot read 46.26 MHz. The park's devices come
  before the amplifier in the netlist, so they shift the fixed-seed draws that follow,
  and sample 4 again carried a lock offset of -14 to -15 mV of rail at every corner
  (tt 46.79, ss_cold 46.92 MHz). ss at 1.71 V and 85 C read 52.97 MHz, so a whole
  C_sc unit (1.3 %) did not fit between the two limits.
- input_cm_ready at ff_hot: -5.52 mV against 5 mV. The slow release of the park held
  a to b for about 0.1 us after the first phase, and the loop started against a
  hold near zero; the rail settled 0.3 us later (2.72 us).

Fixes: the park's gate is released by the first phase within ns (input common mode at
READY at ff_hot then -0.22 mV, startup testbench). error_amp's folding sinks carry
16.25 uA, which leaves 6.25 uA in the mirror loads: by .op their Vds offset (-1.0 % of
the reference at ff_hot, +1.3 % at ss) should lower the cutoff at ss against ff_hot, but
the filter testbench showed no such gain at ss and 85 C. C_sc has 78 units, with the
hold in nine plates instead of ten, so the number of instances, and with it the draws
that follow, is unchanged. With that, ss at 1.71 V and 85 C read 53.67 MHz and the
lowest ff_hot sample 46.84 MHz: 6.83 MHz of the 7 MHz window, so no whole C_sc unit fits.
The sample pair's tail in error_amp is therefore 0.6 % wider than the reference pair's,
a trim of about -0.5 % of the cutoff; 1 % wider moved the cutoff -0.8 to -1.0 % and put
that ff_hot sample at 46.46 MHz.

3.8 Interdigitated load fingers
-------------------------------

Inverters 3 and 6, and 4 and 5, were drawn as two fingers a device in ABBA strips. Fingers of
3.2 and 2.8 um (3.2) fell into two model bins (3 to 5 um and 1 to 3 um). Widths that keep
both devices in the 3 to 5 um bin were compared in the filter testbench with the
extracted core (signoff sim, nominal sample, copies of commit 5c42b3c). 3.02 um fingers
failed DRC, because the mcon column came 25 nm inside met1.

- 3.45/3.05: 50.49, 51.10 and 49.96 MHz at tt, ss_cold and ff_hot, 54.06 MHz at ss,
  1.71 V, 85 C, 52.64 MHz and 14.64 dB of attenuation at ff, 1.89 V, 85 C with resistors
  and capacitors high, 48.84 and 48.51 MHz at ss_cold with them low and at ff, 1.89 V,
  -20 C.
- 3.47/3.05: 50.46 MHz at tt, 53.95, 52.62 (14.77 dB), 48.78 and 48.52 MHz at the same
  crossings.
- 3.50/3.05: 53.79, 52.58 (14.98 dB), 48.70 and 48.55 MHz, but gm_cell_ao gives a
  slightly negative output conductance at tt as well as at ss_cold.

Every corner moved up by 1.3 to 2.5 %, the low crossings most, so the spread from the
lowest crossing to ss at 85 C fell from 12.6 % to 11.2 %. 3.47/3.05 was kept (Ao 46.6 dB at
tt, 27.9 dB at ff_hot, negative at ss_cold), and C_sc went from 78 to 77 units (-1.3 %).
The filter testbench then read 49.82, 50.35 and 49.30 MHz at the three corners, 53.17 MHz
at ss, 1.71 V, 85 C, 51.90 MHz and 15.08 dB at ff_hot with resistors and capacitors high,
48.16 and 47.96 MHz at the two low crossings, and im3 gave -47.5, -44.0 and -43.9 dBc
(signoff sim on commit 8d872e9, before the lock detector, extracted core).

The CI run of commit 465c66a, stopped before its end, then missed the replica_cm row: the
replica's input common mode sat 6.81 mV below a core node at ss_cold (4.41 mV at tt,
2.25 mV at ff_hot, read in its run folders; replica_cm is a block testbench of the
schematic). Its sc_resistor_r testbench also still took
the ideal resistance from 78 units (fixed in commit ad4aa94, reverted with the rest). The new
load fingers moved the cells' output common mode, which the loads set, while the replica
still takes its centre from 6 um diode pairs like the input inverters. Diode pairs of
4.9 um read -2.16, -4.30 and -0.88 mV and of 3.47 um +2.73, +2.99 and +2.00 mV
(replica_cm, signoff sim of the schematic), so about 4.2 um would centre them, but the
replica's gm moves
about 4.4 % for 10 mV of input common mode and the cutoff would have to be centred again.
That did not fit in the time left, and commit 21c6a03 returns to the single load devices
and 78 units of C_sc. The interdigitated loads stay listed in signoff/pending.

4 Logic and model
=================

4.1 Runt phase when EN falls
----------------------------

The Icarus testbench found run cleared at once by EN, through the same asynchronous
clear as the synchroniser. EN falling while clk was high cut phase 1 short, and while clk
was low it cut phase 2. run is now cleared at once only by clk_ok, when there is no clock
to cut, and otherwise follows the synchronised enable on the falling edge, so the last
phase 1 ends whole and phase 2 does not start.

4.2 fast and READY one cycle early after EN
-------------------------------------------

After a start from EN the count moved on the same edge that raised tune, so fast fell 47
cycles and READY rose 63 cycles after tune (48 and 64 after a clock loss). The edge that
raises tune now leaves the count at zero. The transistor testbench tune_ctrl reads 48.5
and 64.5 cycles from the edge that raises tune, and READY comes 50 ns later in every
whole-circuit testbench, so the psr record is 0.1 us longer.

4.3 warm unknown at power-up
----------------------------

warm, which makes a start wait 16 cycles for fresh samples, was cleared only by EN. With EN
tied high at power-up it started in either state, so the wait was random. The reset test
on the synthesised cells showed tune, fast and READY unknown a few cycles after clk_ok
rose. warm is now set while clk_ok is low and cleared by a clock edge with EN low, so a
power-up always waits and a start after EN has been low does not. A flop with both an
asynchronous set and an asynchronous clear was tried first, and the SystemVerilog front
end of Yosys (read_slang) rejects more than one asynchronous load.

4.4 Model distortion from the input alone
-----------------------------------------

The model first fitted each cell's nonlinearity to a sweep of the differential input with
the outputs held at the trip point. At the 150 mVpp tones of the im3 testbench it gave
-65.0 dBc beside the tones, where the circuit gives -48.3 dBc, and the difference was put
down to the clock. A sweep of one cell at tt (VRAIL 1.2326 V) showed that the output side
carries a cubic term of about -0.18 gm per V squared against +0.40 gm per V squared on the
input side, and that with 0.3 V on both ports the cross terms take 4.4 uA off the 228.6 uA
of the input alone. The model now fits an odd polynomial of the third and fifth degree in
the input and output voltages together (a 7 by 7 grid a rail point) and gives -46.0 dBc
beside the tones at tt, near the -46.6 dBc that the core gave on an ideal rail (1.20).
Above the tones it gives -45.5 dBc against the circuit's -34.6 dBc, so those products do
not come from the cells' static curvature alone.

4.5 Sampler charge and the sampled resistance
---------------------------------------------

sc_resistor_r read R 1.007 % above 1/(4 f C_sc) at ff, 1.71 V, 85 C. Runs of the same
testbench with the sampler changed showed the cause. When the track switches open, their
channel charge lands on the 1 pF holds in proportion to the plate voltage, and it reads
the sample about 1.8 % high. Copies of the testbench's runs with the 1 ns gap, averaged
over 3 to 4 us, gave the shifts. With 1.5 pF holds R fell 0.39, 0.51 and 0.22 % at tt,
ss_cold and ff_hot, 0.78 % at ss at 85 C and 0.47 % at ff, 1.71 V, 85 C, which would put
the testbench's error between -0.3 and +0.5 %. 2 pF holds lagged the frozen plates and
read -0.78 % at ss_cold, and half-size dummy switches left -0.25 % at ff, 1.71 V, 85 C but
+0.78 % at ff_hot. The whole circuit did not follow the testbench. With 1.5 pF holds and
79 units of C_sc the filter testbench gave 50.88, 51.46 and 50.05 MHz at tt, ss_cold and
ff_hot (49.96, 50.26 and 49.20 MHz before, with 78 units). Less the 1.3 % of the added
unit, that is a rise of 3.0 to 3.7 % for a sampled R that fell only 0.2 to 0.5 %. With the
replica's chopper held still (chop tied low in copies of the tt run) the filter testbench
gave 49.30 MHz with 1 pF holds and 49.53 MHz with 1.5 pF holds, both with 78 units, a rise
of 0.47 % that the sampled R predicts. Chopping therefore adds 1.3 % to the cutoff with 1
pF holds and about 4 % with 1.5 pF holds, so the error lies in how the chopper's swap
meets the sampler and not in the switched capacitor. A tt run that saved the plates showed
the plate at the end of phase 2 about 5 % above the plate at the end of phase 1 in both
chop states (159.6 against 151.9 mV on average), and the chopper's swap falls in the gap
before phase 1. The change was not kept.

4.6 Smaller track switches and the chopper's switches
-----------------------------------------------------

Attempts 2 and 3 on the sampled resistance at ff, 1.71 V, 85 C (4.5 records attempt 1).
The figures are `signoff sim` runs of copies of commit 2f9566d with one change each: the
filter testbench with the extracted core at its nominal sample, and sc_resistor_r, a
block testbench of the schematic.

- 3/0.15 track switches read R -0.02, -0.32 and -0.01 % at tt, ss_cold and ff_hot in
  sc_resistor_r, but lagged the plates and read -1.17 % at ss, 1.71 V, 85 C.
- Attempt 2, 4/0.15 track switches: sc_resistor_r read +0.16, +0.20 and +0.51 % at tt,
  ss_cold and ff_hot, -0.04 % at ss, 1.71 V, 85 C and +0.19 % at ff, 1.71 V, 85 C. The
  filter testbench read 50.12, 50.60, 49.60 and 53.96 MHz at tt, ss_cold, ff_hot and ss
  at 1.71 V and 85 C, against 49.96, 50.26, 49.20 and 53.36 MHz before. From the sampled R
  alone ss at 85 C should have risen 0.56 % and ff_hot fallen 0.18 %; they rose 1.1 and
  0.8 %. With the chopper held still (chop tied low in the copies) the switches alone
  moved ss at 85 C from 52.48 to 53.02 MHz and ff_hot from 48.61 to 48.95 MHz, so
  sc_resistor_r, whose phases come from pulse sources, does not predict the whole
  circuit's change. ss at 85 C sat 8.79 % above ff_hot instead of 8.46 %, and that ratio
  with the lowest ff_hot mismatch sample uses up the 46.5 to 53.5 MHz window.
- The runs with chop held still also split the spread. Chopping adds 1.34, 1.21 and
  1.68 % to the cutoff at tt, ff_hot and ss at 85 C (49.30, 48.61 and 52.48 MHz held),
  so the chopper carries 0.5 % of the 8.46 %, and the rest of the spread is not the
  chopper's.
- Attempt 3, 4/0.15 track switches and 12/0.15 chopper input switches (6/0.15 before):
  50.04, 50.51, 49.56 and 53.81 MHz, a ratio of 8.58 % (12/0.15 alone on the earlier
  circuit gave 8.32 %). With the error amplifier's sample tail 1.45 % wider instead of
  0.6 % the filter testbench read 49.69, 50.10, 49.22 and 53.38 MHz, within 0.6 % of the
  earlier circuit at every corner, and 1.6 % wider gave 49.63, 50.03, 49.17 and 53.31 MHz.

Fix: attempt 3 with the 1.45 % tail is kept (commit 49b8c59). In `make crossings` on that
commit sc_resistor_r reads -0.05 to +0.55 % at every crossing, and the cutoff spans 47.42
to 53.38 MHz.

4.7 Chopper edge after the wider input switches
-----------------------------------------------

The 12/0.15 input switches of 4.6 load chop_d and chop_db, and the replica's swap came
later: 0.499 ns before p1 at ff, 1.89 V, 85 C with resistors and capacitors high (make
crossings on commit 49b8c59) and 0.498 ns at ff_hot (tune_ctrl, a block testbench of the
schematic, signoff sim), against the
0.5 ns of the chop_gap row, while it came 0.89 ns after p2. A wider last driver alone
(5/10) made it later still (0.471 ns), because it loads the long inverter before it. That
inverter at L 1.0 with the 5/10 driver puts the edge 0.65 ns after p2 and 0.71 ns before
p1 at ff_hot, and 0.56 and 0.69 ns at ff, 1.89 V, -20 C (tune_ctrl, signoff sim of the
circuit of commit b09c762).

4.8 Lock detector windows
-------------------------

READY was to wait also for lock_detect, which compares the change of ref over a window with
two auto-zeroed comparators. A plain pair of comparators on one sampled node was not
built: by an estimate from the kit's matching figures, inputs large enough for an offset
well under 1 mV would have halved the part of ref's change that reaches the node. A tail
current raised during look, gain stages with fixed trip points and a full-size dummy on
the gain-stage gate were tried in the block testbench and dropped (offset that followed
the current, about 2 mV of trip offset, and 1.2 mV of over-compensation).

The runs below used the interdigitated loads of 3.8, which were reverted afterwards.

- Windows of 32 cycles: READY never rose inside the filter testbench's 4.7 us at tt. The
  window that began at count 32 started with the rail 2.3 % low, and ref moved 20 mV in
  it (a copy of the filter run at tt with ref, look and still saved, extracted core).
- Windows of 16 cycles with edges of about 5 mV: READY at count 64 at tt, ss_cold and
  ff_hot, but at count 80 (4.21 us) at tt and 85 C and at ss, 1.71 V, 85 C. There the
  window from count 48 began with the rail 0.87 % and 1.87 % low, and ref moved 6.2 and
  14.1 mV in it. The filter testbench opened its window at 3.7 us and failed (signoff
  sim and saved copies of its tt and ss runs, extracted core).

Fix: edges near 7 mV (7.2 mV at tt), which pass a loop that is within about 0.9 % at
count 48, and testbench windows that open after a READY at count 80 (filter and im3 run
to 5.5 us, psr to 6.5 us). At ss, 1.71 V, 85 C the detector still holds READY to count
80, where the rail is 0.15 % low. It was 0.54 % low at count 64, so there the detector
waits longer than the 1 % needs (the same saved copy of the ss run).

With the load fingers of 3.8 reverted, the last check before the end of the work ran the
clock_stop testbench at tt with the detector: ngspice stopped with "Timestep too small" at
3.86 us, about 0.3 us after clk_ok fell with the clock held low, at the stop source
(signoff sim on commit 21c6a03, extracted core). A copy of that run with the gear
method stopped at the
same time and node, so the integration method is not the cause. 3.8625 us is a period
boundary of the stop source's pulse train after its last pulse. The cause was not found
in the time left. The detector, its logic and the longer testbenches were therefore
reverted (commits 176ede8 to 3bf8898 and the ones before them), and READY is again the
count of 64 cycles. The detector's block testbench, a schematic run, read edges of 6.4 to
8.1 mV at the corners and tt samples (CI run of commit 465c66a), and the logic testbench
0 failures (commit e20487d). The next step is the clock-loss case of the detector: what
its comparators and the still gate do while look and the clock stand still.

The abort came from the testbench's stopped clock, not from the detector. That clock was
a PULSE source with a pulse count, which stopped the transient with "Timestep too small"
at a period boundary after its last pulse. Written as one PWL source, the clock_stop
testbench runs through with the detector restored: READY at 3.513 us, READY low 0.125 us
after the stop, VRAIL +0.44 % and -0.37 % of its lock while the clock is away and
+0.036 % after the relock (signoff sim at tt on commit a9fb5b0, extracted core).
