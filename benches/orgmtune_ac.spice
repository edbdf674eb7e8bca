*------------------------------------------------------------------------------
* orgmtune_ac.spice  top level with sc_equiv, for .op, .ac and .noise
*------------------------------------------------------------------------------
* The wiring of orgmtune, with sc_equiv in place of the switched capacitor. The
* tuning loop is brought out at ref (ref_amp on the amplifier side) and the fast
* loop at the regulator's sense input (fb), so a deck can close either loop or
* break it for injection.
.subckt orgmtune_ac inp inn outp outn clk en ibias ready vrail vdd vss ref_amp ref fb

*------------------------------------------------------------------ control
* no clock runs in these analyses, so clk_ok and still are tied high at the logic
* and the tuning amplifier integrates without waiting for tune
xctrl  clk   en    vdd   vdd   run   fast  ready chop tune look vdd vss tune_ctrl
xclock clk   run   p1    p1b   p2    p2b  clk_ok ibias vdd vss     clock_gen

*------------------------------------------------------------------ signal path
xbias  inp   inn   corep coren fast  vrail vss                     input_bias
xcore  corep coren outp  outn  vrail vrail vss                     filter_core

*------------------------------------------------------------------ tuning loop
* chopper held straight, as the AC analyses see no clock
xrep   repp  repn  refp  refn  vss   ibias vrail vrail vdd vss     replica
xsc    repp  repn  p1    p1b   p2    p2b  vdd  vss  sp   sn       sc_equiv
* inputs crossed, so the amplifier raises ref to raise the rail
xamp   sn    sp    refn  refp  ref_amp en vdd ibias vdd vss         error_amp
xreg   ref   fb    gate  en    ibias vdd  vss                      rail_regulator
xpass  gate  vrail en    vdd   vss                                 pass_device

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
.ends orgmtune_ac
