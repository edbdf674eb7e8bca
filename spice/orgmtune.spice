*------------------------------------------------------------------------------
* orgmtune.spice  tuned gm-C filter, top level
*------------------------------------------------------------------------------
.subckt orgmtune inp inn outp outn clk en ibias ready vrail vdd vss

*------------------------------------------------------------------ clock
xclock clk   run   p1    p1b   p2    p2b  clk_ok ibias vdd vss     clock_gen

*------------------------------------------------------------------ signal path
xbias  inp   inn   corep coren fast  vrail vss                     input_bias
xcore  corep coren outp  outn  vrail vrail vss                     filter_core

*------------------------------------------------------------------ tuning loop
xrep   repp  repn  refp  refn  chop  ibias vrail vrail vdd vss     replica
xsc    repp  repn  p1    p1b   p2    p2b  vdd  vss  sp   sn       sc_resistor
* inputs crossed, so the amplifier raises ref to raise the rail
xamp   sn    sp    refn  refp  ref   en   tune ibias vdd vss        error_amp
xreg   ref   vrail gate  en    ibias vdd  vss                      rail_regulator
xpass  gate  vrail en    vdd   vss                                 pass_device

*------------------------------------------------------------------ control and lock detector
* last in the netlist, so a new synthesised netlist or a change here does not move the
* fixed-seed mismatch draws of the blocks above
xlock  ref   look  still en    ibias vdd   vss                     lock_detect
xctrl  clk   en    clk_ok still run  fast  ready chop tune look vdd vss  tune_ctrl

*------------------------------------------------------------------ wire loads
* rail runs the length of the core; the rest cross the block once
cw_vrail vrail vss 400f
cw_gate  gate  vss 30f
cw_ref   ref   vss 30f
cw_sp    sp    vss 15f
cw_sn    sn    vss 15f
cw_refp  refp  vss 15f
cw_refn  refn  vss 15f
cw_fast  fast  vss 40f
cw_run   run   vss 10f
cw_chop  chop  vss 20f
cw_ok    clk_ok vss 20f
cw_tune  tune  vss 10f
cw_still still vss 10f
cw_look  look  vss 10f
.ends orgmtune
