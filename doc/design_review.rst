==============================
orgmtune: design review record
==============================

1 Findings of the review of the plan
====================================

The plan was reviewed before any circuit existed. The table keeps each finding with its
severity, the fix that the design carries and the testbench or run that covers it, with the
result on the schematic. Runs are `signoff sim signoff/orgmtune.toml BENCH --corner CORNER`
unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The averaged output of the flip capacitor shares charge with the hold capacitors and
       moves with the gap, so the loop set gm 1.2 to 1.9 times too high.
     - fatal
     - The error amplifier compares the end-of-phase voltage across C_sc's own plates, taken
       by a ping-pong sampler that releases inside the gap.
     - sc_resistor_r at tt: 1254.5 ohm at a 1 ns gap and 1254.3 ohm at 3 ns, where the
       a-b average gives 1195.1 and 1299.5 ohm. ss_cold 1102.3 and 1100.4 ohm, ff_hot
       1425.5 and 1425.5 ohm (the MIM corner moves C_sc). filter and startup at every corner lock.
   * - R2
     - The replica inputs sat at VRAIL/2 while the core cells sit at the trip point.
     - serious
     - The tap string is centred on a diode-connected copy of the input inverter.
     - replica_cm: replica input common mode against a core node, 0.47 mV at tt, -0.53 mV
       at ss_cold, 0.69 mV at ff_hot.
   * - R3
     - Replica and amplifier offsets against vid gave a cutoff spread of 6 to 10 % at 3 sigma.
     - serious
     - vid 150 mV, k = 1, lvt input pairs of 360 um2, and a replica cell chopped once a
       clock period, so its own offset (4.5 % of vid at 1 sigma) averages out on the hold.
     - filter at tt, 4 fixed-seed samples: 49.14 to 52.22 MHz. Before the chopper the
       same testbench gave 48.2 to 54.2 MHz.
   * - R4
     - Node parasitics of 6 to 30 % do not follow the MIM corners.
     - serious
     - Cell input and output capacitance (49 and 76 fF a side) and wire loads are subtracted
       from each MIM, 4 to 10 % of a node.
     - filter at ss_cold (capacitors high) 52.51 MHz and ff_hot (low) 49.37 MHz.
   * - R5
     - The cutoff budget left out the replica's own output conductance.
     - serious
     - k = 1. The cross-coupled inverters are 6.4/5.6 of the diodes, which lifts Ao from
       21.6 dB to 40 dB at tt (28 dB at ff_hot).
     - filter at every corner, 49.37 to 52.51 MHz. The model comparison is not built yet.
   * - R6
     - A loop testbench without the core put the rail pole at 9 MHz.
     - serious
     - The loop testbench is the whole circuit with sc_equiv, the core as the rail's load. It
       breaks the tuning loop at ref and the fast rail loop at the regulator's sense input.
     - loop, tuning loop less a sample delay of half a clock period: 54.9 deg at
       0.33 MHz (tt), 53.7 deg at 0.35 MHz (ss_cold), 58.6 deg at 0.29 MHz
       (ff_hot). Fast loop: 72.4, 75.1 and 74.7 deg at 14.5, 13.3 and 12.6 MHz.
   * - R7
     - A fixed poly resistor for sc_equiv put the .op of the AC testbenches at the wrong
       cutoff, and a dead filter passes the noise row.
     - serious
     - sc_equiv takes its length from the kit's MIM and poly corner parameters. vid comes
       from IBIAS and VDD, so VRAIL = 0 is not a DC solution.
     - VRAIL at the .op of noise and loop against the settled VRAIL of startup: 1.2584 against
       1.2704 V at tt, 1.4501 against 1.4706 V at ss_cold, 1.0613 against 1.0784 V at
       ff_hot. The .op sits 0.9 to 1.6 % low, because the poly resistor's temperature
       coefficient is not tracked, the sampled resistance sits below 1/(4 f C_sc), and the
       charge that the replica chopper exchanges at a and b is absent with the chopper held.
       The chopper's part was found later to be the lag of its 1/0.15 input switches
       (3.5); with 6/0.15 switches the chopped rail sat 4 mV (tt) and 7 mV (ss, 1.71 V,
       85 C) above the held one, against 8 and 20 mV before. The switches are 12/0.15
       since 4.6.
   * - R8
     - The input coupling left the core input common mode up to 147 mV low when the
       measurement opened.
     - serious
     - fast holds the core inputs at a switched half-rail tap for 48 cycles, READY rises at
       64, windows open after READY.
     - startup: core input common mode at READY against its final value, 3.38 mV at tt,
       1.74 mV at ss_cold, 0.66 mV at ff_hot. tune_ctrl testbench: fast falls 47.5 cycles
       and READY rises 63.5 cycles after run.
   * - R9
     - Averaging resistors at the amplifier inputs added a pole near 2.5 MHz.
     - serious
     - Two input pairs, no resistors at the inputs, 1 pF samplers against 2.5 pF of hold and
       gate (sampler pole near 1.8 MHz), crossover near 0.33 MHz.
     - loop at every corner, as R6.
   * - R10
     - CI could not finish in 30 minutes on 8 cores.
     - serious
     - 1 us windows, 0.2 ns maximum step and KLU in the transients. The two configurations
       run side by side, the mode-change rows run at tt alone, and the crossings and the
       Monte Carlo are make targets.
     - Minutes of one run a testbench are in section 6 of the datasheet. Whole CI on a
       clean clone at commit 4068478: 49 minutes on 8 cores, with the crossing runs
       sharing the machine for its first 15 minutes, and at commit e630995: 50 minutes
       on 8 cores alone, against the 30 minutes aimed at.
       spec took 2715 s of it. That run ended in SIGNOFF FAIL on the power row alone,
       which the next change mends (failure note 3.4).
   * - R11
     - With the pass gate referred to ground, VDD ripple reached VRAIL almost unattenuated.
     - serious
     - rail_regulator holds the rail with about 13 MHz of loop bandwidth, and its
       compensation capacitor returns the pass gate to VDD, so the gate follows VDD above it.
       The tuning amplifier's output is referred to ground (C1).
     - Row vdd_to_rail (loop), as C1. The psr row does not cover this case, because the
       differential output rejects a common rail when no signal is present.

2 Cases of the second review
============================

Three more cases were found by reading the plan. The table gives how each stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Resolution
     - Test or run
   * - S1
     - No testbench judges the cutoff of the extracted core, and a core testbench that
       searches the rail for 50 MHz tunes a layout error away.
     - Fixed. Every whole-circuit testbench simulates the extracted core. The core
       testbench runs the locked loop in a transient, then drives a second extracted core
       from that rail and holds its cutoff to 46.5 to 53.5 MHz.
     - core_cutoff in orgmtune_core, and cutoff in orgmtune, at every corner.
   * - S2
     - Without a VDD port the replica's string current came from the rail, so VRAIL = 0
       was a balanced state that the amplifier offset could hold.
     - Fixed. The replica has a vdd port and sources its string from a VDD mirror.
     - replica_cm: refp - refn with VRAIL at 0 V is 146.7 mV at tt, 160.1 mV at ss_cold and
       128.5 mV at ff_hot, against an amplifier offset of about 1 mV (1 sigma). startup
       rises from 0 V and locks at every corner. startup_offset, with 50 mV of offset forced
       on the amplifier input that holds the rail down, settles in 2.75 us at tt,
       3.03 us at ss_cold and 1.40 us at ff_hot (start_offset row).
   * - S3
     - The switch resistance adds a corner-dependent error to the sampled replica output.
     - Fixed. The sampler takes C_sc's own plates inside the flip switches.
     - sc_resistor_r: the plate sample gives the same R at 1 and 3 ns gaps (1254.5 and
       1254.3 ohm at tt), where the a-b sample moves 9 %. The remaining error of the
       sampler is carried in the cutoff of the filter testbench.

3 Findings of the review of the first circuit
=============================================

The first whole circuit was reviewed after it landed. The table keeps each finding with
its fix and the testbench or run that covers it. Results marked CI are from the sign-off
run recorded in the README. The other results name the testbench, the corner and the
state of the design (schematic core, or extracted core).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - The amplifier's PMOS second stage was referred to VDD, so ref followed the supply
       and the regulator copied it onto the rail (VDD to VRAIL +5.4 dB at 1 MHz).
     - serious
     - One folded-cascode stage into a grounded MIM, so ref is referred to ground.
     - Row vdd_to_rail (loop): at most -20 dB at every corner. loop with the extracted
       core: -30.0 dB at tt, -25.0 dB at ss_cold, -28.9 dB at ff_hot. The crossings
       gave -25.9 to -29.6 dB (loop, schematic core).
   * - C2
     - The sampled R sat 2 to 5.8 % below 1/(4 f C_sc), so the cutoff reached 56.9 MHz at
       ss, 1.71 V, 85 C.
     - serious
     - Wider track switches released later inside the gap (1.15 of the failure notes).
       sc_resistor_r runs inside a closed tuning loop, so each corner sets its own rail.
       Their channel charge then read R up to 1.007 % high at ff, 1.71 V, 85 C; 4/0.15
       track switches, with the chopper's and the amplifier's changes that keep the
       cutoff centred, replaced them (4.5 and 4.6).
     - Rows sc_r_error, sc_r_error_ss_hot, cutoff_ss_hot and atten_ss_hot.
       sc_resistor_r at commit 49b8c59: +0.16 % at tt, +0.20 % at ss_cold, +0.51 % at
       ff_hot and -0.05 % at ss_cold taken to 85 C (signoff sim, schematic); -0.05 to
       +0.55 % at the five crossings (make crossings on commit 49b8c59, schematic).
   * - C3
     - The passband followed Ao and the input bias over the corners (-0.48, +1.48 and
       -4.35 dB), and Ao was negative at ss_cold.
     - serious
     - The core inputs are biased at a unit inverter's trip point (1.18). The load
       inverters are unchanged, because longer ones expand the gain at large swing (1.19).
     - Stretch rows passband_stretch and integrator_ao. Passband -0.52 dB at tt, -0.10 dB
       at ss_cold, -1.63 dB at ff_hot (filter, extracted core, 44 units of C_sc). Ao
       39.8 dB at tt, 27.9 dB at ff_hot and negative at ss_cold (gm_cell_ao). Ao is not
       yet positive at every corner, which needs the Q rail.
   * - C4
     - Mismatch was judged at tt only, and ss_cold sat 1 MHz under the upper limit.
     - serious
     - Corners re-centred (C2, C3). After the CI run missed this row at 38 units (3.5),
       the replica became two cells with C_sc of 78 units, the chopper's input switches
       were widened, and error_amp's sample tail trims the cutoff by -0.5 % (3.7), by
       about -1.2 % since the sampler change of 4.6.
     - Row cutoff_mismatch_corners (four samples at ss_cold and ff_hot) with the locked
       cutoff_mismatch row at tt: 46.59 to 51.77 MHz over the twelve samples, and
       53.37 MHz at ss, 1.71 V, 85 C (filter, signoff sim at commit f12f8f9, extracted
       core). The lowest sample and ss at 85 C sat 0.09 and 0.13 MHz inside the limits.
       On the circuit of commit b09c762 the twelve samples read 48.72 to 51.66 MHz and
       ss at 85 C 53.39 MHz (filter, signoff sim, extracted core); the samples were
       redrawn by the changed device sizes, and ss at 85 C still sits 0.11 MHz under the
       limit.
   * - C5
     - The settle row could not fail.
     - serious
     - Records to 6 us, final value after 5.1 us, failure when the last crossing falls in
       that window (2.8).
     - tests/test_settle.py (known steps, a moving ramp, bad records). startup and
       startup_offset in CI.
   * - C6
     - With CLK stopped the loop integrated a frozen sample and the rail drifted while
       READY stayed high.
     - serious
     - Missing-clock detector in clock_gen gives clk_ok, which clears tune_ctrl and holds
       the integrator. A restart waits 16 cycles for fresh samples (1.16).
     - clock_stop at tt, rows clock_stop_valid, clock_stop_ready, clock_stop_rail_high,
       clock_stop_rail_low and clock_stop_relock: READY falls 0.125 us after the stop, the
       rail stays within +0.90 % and -0.20 % of its lock, and sits +0.14 % off 0.85 us
       after the clock returns (schematic core). With two replica cells the restart step
       reached +1.69 %; a slow park of the hold in sc_resistor brought it to +0.44 % and
       -0.27 % (3.6; signoff sim at tt, extracted core).
   * - C7
     - The measurements took one window without removing a trend.
     - minor
     - Tones fitted with offset, slope and curvature; psr over two periods (2.9).
     - tests/test_measure.py: a tone plus a ramp and a decaying step gives its amplitude
       within 0.2 %, where the plain transform errs by more than 5 %.
   * - C8
     - The products above the tones (2 f1 + f2, 2 f2 + f1) were -35.8 dBc at tt.
     - serious
     - The im3 post prints im3_above_dbc. On an ideal rail they were -38.0 dBc (1.20), but
       the gm-C model with each cell's static current over both ports gives -45.5 dBc (4.4),
       so the mechanism is not settled. The products are not lowered yet.
     - Stretch row im3_above_stretch. im3 at tt: -34.95 dBc above the tones against
       -48.4 dBc beside them (schematic core); -34.6 dBc with the extracted core (signoff
       sim on commit 024679a). Model at tt: -45.5 dBc (make model-studies on 5e6d156).
   * - C9
     - The cutoff's mismatch sigma was about 2.2 %.
     - serious
     - Contributors found: 93 % of the variance goes through the lock (1.21). Split
       further by block (3.5): the replica cell, the diode pair that sets the replica's
       input common mode, and error_amp. Two replica cells and four diode pairs.
     - make montecarlo: 30 samples at tt, sigma 2.83 %, 48.08 to 54.03 MHz (schematic
       core, before the sampler change). Run again on commit e9fda57 with the extracted
       core: sigma 2.02 %, 47.64 to 51.51 MHz, rail sigma 5.8 mV, 84 % of the variance
       through the lock. The gm-C model gives 2.29 % over 2,000 draws. The 1 % budget is
       still missed, listed in signoff/pending.
   * - C10
     - A short EN low pulse left the loop's held state, and the rail overshot to 1.66 V.
     - minor
     - EN low clears the amplifier's output and the held samples.
     - en_restart at tt, rows restart_overshoot and restart_relock: 0.24 % above the lock,
       relock in 1.82 us (schematic core).
   * - C11
     - tune_ctrl had no power-on reset, and READY said nothing of the lock.
     - serious
     - The detector's capacitor returns to VDD, so clk_ok is low until edges arrive on a
       working supply, and it clears the logic. fast and READY count from the release of
       the integrator. READY is still a count and is not qualified by the lock. warm,
       which makes a start wait 16 cycles for fresh samples, is set while clk_ok is low,
       so every power-up waits, also with EN tied high (it started in either state
       before, which the gate-level reset test of logic_bench showed as unknown).
     - power_up at tt and at ff_hot taken to 1.71 V, rows power_up_rail,
       power_up_input_cm and their _ff_low rows: rail -0.106 % and input common mode
       -1.85 mV at READY at tt, -0.039 % and -0.34 mV at ff 1.71 V (schematic core). At
       ss, 1.71 V, 85 C the input common mode is 7.27 mV off at READY (startup, schematic
       core), which is listed. With warm set at power-up, power_up at tt gives READY at
       4.71 us and the rail -0.109 % off at READY (commit 1142d94, extracted core).

4 Findings of the review of the plan for layout, model and logic
================================================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - P1
     - tune_ctrl could not see a stopped clock.
     - serious
     - clock_gen's missing-clock detector gives clk_ok to the asynchronous clears.
     - Row clock_loss_detect (clock_gen): clk_ok falls 124.6 ns after the last edge at tt,
       156.6 ns at ss_cold and 101.2 ns at ff_hot. The C6 testbench. logic_bench drives
       clk_ok as an input of the RTL and of the synthesised cells (0 failures, commit
       1142d94).
   * - P2
     - The .op of the AC testbenches sat 0.9 to 1.6 % below the transient lock.
     - serious
     - The core testbench takes the rail from a transient of the locked loop. sc_equiv
       counts the unit MIM with its edge term (the kit's MIM has no other).
     - core: the lock drifts at most 0.07 % across its window. model: the model solves
       its own lock from block runs and reads 50.16, 51.18 and 50.00 MHz against the
       whole circuit's 49.92, 50.29 and 49.15 MHz, errors 0.48, 1.77 and 1.73 % (row
       model_cutoff, commit e775016, extracted core).
   * - P3
     - CI would not fit in 30 minutes.
     - serious
     - The two configurations run side by side, the mode-change rows run at one corner,
       the Monte Carlo and the crossings are make targets.
     - CI minutes in R10.
   * - P4
     - The integrating capacitors and C_sc were of different MIM sizes.
     - serious
     - C1, C2, C3 and C_sc are 10.6 um units (8, 18, 8 and 38), written as repeated
       instances.
     - filter and core rows at ss_cold and ff_hot. LVS match.
   * - P5
     - A halved C2 cannot move the model's cutoff.
     - serious
     - The fault tests/faults/csc_row.patch leaves one row of 13 units out of C_sc in
       sc_resistor. One unit alone moves the cutoff 1.3 %, inside the 46.5 to 53.5 MHz
       row, so a whole row is dropped.
     - Row model_cutoff_band on model.cutoff_mhz with that [[fault]] entry. The patched
       sc_resistor reads 20 % more resistance, which takes the model's cutoff to about
       42 MHz (estimate from the unit count, the caught figure is in the CI log).
   * - P6
     - Drawn fingers simulate in other model bins than the schematic.
     - minor
     - gm_cell is written exactly as drawn (inverters 1 and 2 in two 6 um fingers).
     - LVS match, core rows at every corner.
   * - P7
     - One n-well per cell cannot hold both pFET bodies.
     - minor
     - Separate wells for vrail (inverters 1 and 2) and vq (3 to 6).
     - lvs in orgmtune_core.

5 Findings of the review of the lock detector
=============================================

A lock detector for READY (lock_detect, with a look output and a still input on tune_ctrl)
was planned after the review of 4 and reviewed on its own plan: 32-cycle windows, edges of
2 to 8 mV, and READY at the first window end from count 64 at which ref moved less than an
edge. The reviewer worked the cases by hand from the plan alone. The detector was built
with the fixes below (commits 72f1702 to b0ae948) and then reverted, because the
clock_stop testbench aborted with it (design failures and fixes, 4.8). The results below
are those of the reverted circuit, which also had the interdigitated loads of 3.8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - L1
     - A window of 32 cycles from count 32 starts with the rail about 3 % off, so READY
       cannot rise at count 64 and comes at 96 or later, past the windows of the
       whole-circuit testbenches.
     - serious
     - Windows of 16 cycles, and edges raised to about 7 mV.
     - With 32 cycles READY never rose in the filter testbench at tt (signoff sim,
       extracted core). With 16 cycles and
       7 mV READY rises at count 64 at tt, ss_cold and ff_hot and at count 80 at ss, 1.71 V,
       85 C (failure note 4.8, with the interdigitated loads that were later reverted).
       filter and im3 now run to 5.5 us and psr to 6.5 us.
   * - L2
     - The sampling capacitors kick ref at every look, and a restart could start from a
       stored value that the first start does not have.
     - serious
     - None beyond the block as built. Each comparator is auto-zeroed on its own 0.24 pF
       capacitor, so only the change since the last look is given back at the next one,
       and EN low parks both sampling nodes at vss in every start.
     - lock_detect, a block testbench of the schematic with the first 2.3 kohm string,
       ref_kick_mv: 0.025 to 0.133 mV as a step on 7.7 pF at the corners and crossings.
       The en_restart rows were not run with the detector.
   * - L3
     - still is high while look is high and just after it, so one cycle of extra latency
       would read that state as settled.
     - minor
     - None. The decision at a window end reads the second synchroniser flop, which took
       still 14 cycles after the look had ended.
     - logic_bench cases still_in_time and still_one_edge_late move READY by one window
       when still comes one edge later, which pins the depth of the synchroniser
       (0 failures, commit e20487d).
   * - L4
     - A 7-bit count that runs on without end wraps at 128 and could raise fast again or
       skip window ends.
     - minor
     - The count goes from 127 back to 64, so window ends keep their places. fast falls
       at count 48 and rises again only with the clears.
     - logic_bench case still_low: 400 cycles with still low, no READY, and fast stays low
       against the model, whose count does not wrap (0 failures, commit e20487d).

6 Findings of the review of the filter as built
===============================================

The filter as built was reviewed by reading and by runs of its testbenches. The findings
below (numbered as in that review, and N1 and N2 found after it) concern the cost of CI, READY
and the verdict. Each is
covered by a run of the circuit of commit f111fa1, whose CI run on a clean clone with an
empty HOME gives the figures unless another run is named. Its circuit is that of commit
b54c703; the testbenches without tones step at most 2 ns since (failure note 2.15), and
the tune_ctrl record ends 0.5 us after READY since f111fa1 (failure note 2.17). Every
figure of that run agrees in every printed digit with the CI run of commit 8b78417, which
ran the same circuit and decks except the tune_ctrl record. The other findings of that
review (D1, D4, D5, D7, D8 and D9) and the plan for the Q rail (Q1 to Q4 and Q6 to Q10)
are not built yet, so no test or run covers them. They are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - D2
     - CI took 81 to 88 minutes on 8 cores and about 350 to 400 CPU minutes, so a
       2-core machine would not finish within CI's 120 minutes.
     - serious
     - The C_sc fault moved to model_blocks, a command testbench of the model's block
       runs, lock and ladder without the whole-circuit transient, which prints
       model_blocks.cutoff_mhz for the row model_cutoff_band. Saved nodes cut to what
       the figures read. The core testbench locks at a 2 ns maximum step. The maximum step was chosen by measured comparisons: the
       filter, im3 and model testbenches keep 0.2 ns (failure note 2.10), and psr,
       startup, startup_offset, power_up, en_restart and clock_stop, which measure no
       tone above 1 MHz, step at most 2 ns (failure note 2.15). The whole-circuit
       testbenches may take 60 minutes a run, and the two small configurations run one
       simulation at a time beside orgmtune (failure note 2.16). Every testbench prints
       the CPU seconds of its run, and .ci/run prints the run table of 6.1 and its own
       wall and CPU minutes. The tune_ctrl record ends 0.5 us after READY, at 1.6 us
       instead of 3.9 us, with chop_margin_ns unchanged. A step
       holder that would have kept 0.2 ns for the tones only was tried and not kept
       (failure note 2.17).
     - CI of commit f111fa1 on a clean clone with an empty HOME: 68 wall minutes on 8
       cores and 498.2 CPU minutes, against 30 and 200. It passed (SIGNOFF PASS on
       orgmtune and orgmtune_core, SIGNOFF OPEN on orgmtune_crossing_rows). The same
       circuit had taken 113 minutes and 827 CPU minutes in the CI of commit 8b78417:
       a filter run took 11.5 CPU minutes a run against 19.7, with the same decks, so
       most of the difference lies in the load of the machine's host, not in the work
       (6.1). The CI of commit 8b78417 passed (SIGNOFF PASS on
       orgmtune and orgmtune_core, SIGNOFF OPEN on orgmtune_crossing_rows), within CI's
       120 minutes but not within the targets. The CI of commit b54c703 had taken 124
       minutes and 861 CPU minutes, and the landing CI of commit 74bdade, with the row
       order and the extra job, was stopped at 120 minutes (failure note 2.14). The 2 ns
       step took psr from 205.5 to 128.7 CPU minutes and the five start-up testbenches
       from 167.7 to 107.1, but the runs at 0.2 ns took 23 to 46 % more CPU a run than
       in the CI of b54c703 (a filter run 1095 to 1229 s, against 860 s with four runs
       at once at tt on commit 74bdade), so the whole fell by only 34 CPU minutes. The
       2 ns step moves the worst psr sample by up to 2.5 dB and the settling at ss_cold
       by 0.1 us (failure note 2.15).
   * - D3
     - The clock_stop testbench aborted with "Timestep too small" at a period boundary
       of its stopped clock, a PULSE source with a pulse count, and the lock detector
       was reverted for it.
     - serious
     - Stopped and gated clocks in the clock_stop and clock_gen testbenches are one PWL
       source each. lock_detect is restored, with 16-cycle windows and a 4-bit window
       count in tune_ctrl. The lock flag rises after a window in which ref stayed within
       the edges, ends fast and raises READY, and falls with the synchronised still or
       with clk_ok. The rail kick at the restart came from charge left on C_sc and is
       removed by the park switch (failure note 1.22).
     - clock_stop at tt: READY rises at 3.513 us and falls 0.124 us after the stop,
       VRAIL +0.43 % and -0.38 % of its lock while the clock is away (+0.93 % before the
       C_sc park, failure note 1.22) and +0.031 % after the relock. startup:
       ready_after_settle 1.30, 1.29 and 1.15 us at tt, ss_cold and ff_hot. power_up
       -0.12 % and +0.12 mV at READY, en_restart overshoot 0.33 % and relock 2.02 us,
       logic_bench 0 failures, logic_flow setup and hold slack 12.82 and 0.16 ns. With
       the 0.2 ns step (CI of commit b54c703) they read 0.125 us, +0.44 % and -0.37 %,
       +0.036 %, 1.30, 1.20 and 1.17 us, -0.13 % and +0.10 mV, 0.34 % and 2.02 us.
   * - D6
     - signoff ended in SIGNOFF PASS while the attenuation at 100 MHz missed its row at
       ff, 1.89 V, 85 C with resistors and capacitors high, because that case stood in
       signoff/pending under a key without a colon.
     - serious
     - signoff/orgmtune_crossing_rows.toml, a configuration of kind models in CI whose
       one corner is that crossing, runs the filter testbench with the specification's
       cutoff and attenuation rows. Its miss is listed as
       orgmtune_crossing_rows:spec:atten_100m. Of the five crossings, only this one
       misses a row (crossings/table.md, commit 49b8c59).
     - SIGNOFF OPEN on orgmtune_crossing_rows: attenuation 14.93 dB and cutoff
       52.22 MHz at that crossing. At the five crossings the filter testbench with the
       later tones read cutoffs of 47.40 to 53.45 MHz (53.45 MHz at ss, 1.71 V, 85 C)
       and attenuation of 14.93 to 19.30 dB, with READY at 2.71 to 4.31 us, and only
       the case above misses a row. sc_resistor_r, lock_detect and tune_ctrl, the
       blocks that changed, met their rows there (signoff sim of
       crossings/orgmtune_crossings.toml on commit 7732d2f, extracted core;
       crossings/table.md is still that of commit 49b8c59). Their startup testbench gave
       ready_after_settle 0.89 to 1.60 us (signoff sim on commit a9fb5b0, failure
       note 2.12).
   * - Q5
     - The CPU budget does not close while READY waits for count 64 and the C_sc fault
       reruns a whole-circuit transient at every corner.
     - serious
     - READY from the lock flag, the C_sc fault on model_blocks, and the run table from
       measured minutes (6.1).
     - READY on lock did not shorten the records. It lands on the 0.8 us grid of the
       windows, at 3.513 us at the locked corners and 4.313 us at the slowest crossings,
       later than the count of 64 (3.41 us), so the tones moved to 4.5 us and the
       records grew by 1.05 us (failure note 2.12). The run table of 6.1 gives the
       minutes. The filter testbench's 16 runs and psr's 12 take 264 of the 498 CPU
       minutes.
   * - Q11
     - The 12 psr runs could ride in the filter testbench's mismatch samples, but the
       filter record's 1 MHz bin carries third-order products of its tones well above
       the supply leakage.
     - serious
     - psr keeps its own testbench. No tone grid for the filter testbench was tried in
       this work, so the locked psr row stays on psr.
     - psr, 12 samples in CI: 64.3 to 97.5 dB against at least 30 dB (64.5 to 94.0 dB
       at 0.2 ns in the CI of commit b54c703). Moving them onto the filter testbench
       would save their 81 CPU minutes (6.1) once a tone grid is shown that leaves the
       filter's 1 MHz bin 20 dB under the supply leakage.
   * - N1
     - Cutoff rows read compressing 10 mV tones; the small-signal cutoff at ss, 1.71 V,
       85 C was 54.0 MHz.
     - minor
     - 1 mV tones; wider gap, centred chopper swap, 5.2 % tail (failure note 1.23).
     - cutoff_ss_hot 52.79 MHz (CI of commit 207d55a, extracted core).
   * - N2
     - Cutoff with mismatch misses at the extreme crossings; CI samples only tt, ss_cold
       and ff_hot.
     - serious
     - make crossing_mismatch; not mended (failure note 1.24).
     - 51.50 to 54.44 and 46.19 to 50.35 MHz (crossing_mismatch/record.md).

6.1 Run table
-------------

The table below lists the simulations of the CI run of commit f111fa1, summed for each
testbench from the CPU seconds that every run printed (measure/cpu_time.py), as
doc/run_table.py read them from that run's folders under build/signoff. A fault's runs
are listed under its patch. The rest of CI's CPU time goes to the tools that are not
simulations (extraction, DRC, LVS, synthesis and the tests) and to signoff itself. The
last column gives the same testbench in the CI run of commit 8b78417.

======================  =================================  ====  ===========  ===========
Configuration           Testbench                          Runs  CPU minutes  8b78417
======================  =================================  ====  ===========  ===========
orgmtune                clock_gen                          3     1.7          1.8
orgmtune                clock_stop                         1     6.6          10.3
orgmtune                en_restart                         1     8.6          13.3
orgmtune                filter                             16    183.6        314.8
orgmtune                gm_cell_ao                         3     0.0          0.0
orgmtune                im3                                3     31.4         55.5
orgmtune                lock_detect                        7     0.3          0.3
orgmtune                logic_bench                        1     0.1          0.1
orgmtune                logic_bench under sync_one_stage   1     0.1          0.1
orgmtune                logic_flow                         1     1.9          2.0
orgmtune                loop                               3     0.8          1.0
orgmtune                loop under miller_cap              3     1.0          1.2
orgmtune                model                              3     49.5         83.7
orgmtune                model_blocks                       3     15.4         21.8
orgmtune                model_blocks under csc_row         3     14.1         20.8
orgmtune                noise                              3     0.3          0.5
orgmtune                power_up                           2     13.5         20.5
orgmtune                psr                                12    80.8         128.7
orgmtune                replica_cm                         3     0.0          0.0
orgmtune                sc_resistor_r                      4     12.6         13.4
orgmtune                startup                            3     18.7         30.1
orgmtune                startup_offset                     3     21.9         32.9
orgmtune                tune_ctrl                          3     5.7          22.9
orgmtune_core           core                               3     16.3         27.4
orgmtune_crossing_rows  filter                             1     10.6         19.4
all                     simulations                        89    495.4        822.6
all                     other tools (CI less simulations)        2.8          4.5
all                     CI as .ci/run reports it                 498.2        827.1
======================  =================================  ====  ===========  ===========

Only the tune_ctrl record changed between the two runs (22.9 to 5.7 CPU minutes, of
which its shorter record explains about half: 249 against 120 s at tt in one batch,
failure note 2.17). With the same decks, the other whole-circuit testbenches took 33 to
45 % less CPU, model_blocks 29 to 32 % and sc_resistor_r 6 % less: a filter run 11.5 CPU
minutes against 19.7, a psr run 6.7 against 10.7. Eight copies of
the first microsecond of the filter testbench at tt, run at once on the idle machine,
took 89 to 116 s of CPU each against 92 s for one alone, and four at once 73 to 79 s
(plain ngspice runs in a copy of a signoff run folder on commit bc3434d), so eight runs
sharing the cores cost at most about a quarter more. The 23 to 46 % rise between the CI
runs of commits b54c703 and 8b78417, and the fall since, therefore lie in the load that
the machine's host carried, which no setting of the project controls; CI's wall time
follows it (68 and 113 minutes for the same work).

The next levers, with the minutes this run measured, are these. The psr runs on the
filter testbench would save 81 CPU minutes (Q11). READY one window earlier would
shorten the filter, im3, psr and model records by 0.8 us of 5.75 to 6.75 us, about
45 CPU minutes; it needs a loop that settles within 1 % before 2.6 us at every corner
and sample, which waits for the two-stage error amplifier (D1 and D9). A finer step
for the tones only, with 2 ns through the start-up, cut the CPU of a filter run by
41 % but moved the cutoff by up to 0.155 % and IM3 by up to 0.26 dB against the 0.2 ns
run, and a finer holder moved them as much; no step sequence other than the 0.2 ns one
met the comparison of failure note 2.10 (failure note 2.17). The C_sc fault's three
model_blocks runs, 14.1 CPU minutes at three at a time, and the signoff of orgmtune's
faults, 297 s, were the last minutes of the run.
