*------------------------------------------------------------------------------
* replica.spice  replica transconductor and its reference taps
*------------------------------------------------------------------------------
.subckt replica outp outn refp refn ibias vrail vq vdd vss

*------------------------------------------------------------------ replica cell
xcell  refp   refn   outp   outn   vrail  vq     vss    gm_cell

*------------------------------------------------------------------ trip point diode
* copy of the gm_cell input inverter, so the string centre sits at a core trip point
xnd    mid    mid    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=12   l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpd    mid    mid    vrail  vrail  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

*------------------------------------------------------------------ tap string
* 7.5 kohm a half at 10 uA gives Vt +/- 75 mV
xrtop  refp   mid    vss    sky130_fd_pr__res_xhigh_po   w=1    l=3.52
xrbot  mid    refn   vss    sky130_fd_pr__res_xhigh_po   w=1    l=3.52

*------------------------------------------------------------------ string currents
* L 2 matches the amplifier's 10 uA diode (W 4 L 2) and keeps the two mirrors close
xnsink refn   ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
xnfeed pmir   ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
* pFETs twice as wide for the same overdrive as the nFETs
xpdio  pmir   pmir   vdd    vdd    sky130_fd_pr__pfet_01v8      w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsrc  refp   pmir   vdd    vdd    sky130_fd_pr__pfet_01v8      w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58

*------------------------------------------------------------------ wire load
cw_refp  refp  vss    20f
cw_refn  refn  vss    20f
cw_mid   mid   vss    10f
cw_pmir  pmir  vss    5f
cw_ibias ibias vss    20f
cw_outp  outp  vss    10f
cw_outn  outn  vss    10f
.ends replica
