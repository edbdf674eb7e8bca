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
     - 1 us windows, 0.2 ns maximum step and KLU in the transients, 4.7 us records.
     - Minutes of one run a testbench are in section 5 of the datasheet (whole-circuit
       transients 4 to 5 minutes). Whole CI: 18 minutes on 8 cores, on a clean clone.
   * - R11
     - With the pass gate referred to ground, VDD ripple reached VRAIL almost unattenuated.
     - serious
     - rail_regulator holds the rail with about 13 MHz of loop bandwidth, and its
       compensation capacitor returns the pass gate to VDD, so the gate follows VDD above it.
     - psr, 4 fixed-seed samples a corner: worst 35.4 dB at tt, 33.7 dB at ss_cold,
       40.9 dB at ff_hot.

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
     - Not built yet, because the core is not drawn. The core testbench will apply the rail
       that the locked loop sets and hold the extracted core's cutoff to 46.5 to 53.5 MHz.
     - Listed in signoff/pending as core_extracted_cutoff.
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
