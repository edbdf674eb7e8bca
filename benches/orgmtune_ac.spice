*------------------------------------------------------------------------------
* orgmtune_ac.spice  top level with sc_equiv, for .op, .ac and .noise
*------------------------------------------------------------------------------
* The wiring of orgmtune, with sc_equiv in place of the switched capacitor and the
* pass gate brought out as gate_amp (amplifier side) and gate (pass side), so a
* deck can close the loop or break it for injection.
.subckt orgmtune_ac inp inn outp outn clk en ibias ready vrail vdd vss gate_amp gate

*------------------------------------------------------------------ control
xctrl  clk   en    run   fast  ready vdd  vss                      tune_ctrl
xclock clk   run   p1    p1b   p2    p2b  vdd  vss                 clock_gen

*------------------------------------------------------------------ signal path
xbias  inp   inn   corep coren fast  vrail vss                     input_bias
xcore  corep coren outp  outn  vrail vrail vss                     filter_core

*------------------------------------------------------------------ tuning loop
xrep   repp  repn  refp  refn  ibias vrail vrail vdd vss           replica
xsc    repp  repn  p1    p1b   p2    p2b  vdd  vss  sp   sn       sc_equiv
xamp   sp    sn    refp  refn  gate_amp en   ibias vdd vss            error_amp
xpass  gate  vrail en    vdd   vss                                 pass_device

*------------------------------------------------------------------ wire loads
* rail runs the length of the core; the rest cross the block once
cw_vrail vrail vss 400f
cw_gate  gate  vss 30f
cw_sp    sp    vss 15f
cw_sn    sn    vss 15f
cw_refp  refp  vss 15f
cw_refn  refn  vss 15f
cw_fast  fast  vss 40f
cw_run   run   vss 10f
.ends orgmtune_ac
