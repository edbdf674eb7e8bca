*------------------------------------------------------------------------------
* replica.spice  replica transconductor and its reference taps
*------------------------------------------------------------------------------
.subckt replica outp outn refp refn chop ibias vrail vq vdd vss

*------------------------------------------------------------------ replica cell
xcell  cinp   cinn   coutp  coutn  vrail  vq     vss    gm_cell

*------------------------------------------------------------------ chopper
* inputs and outputs swap together once a clock period, so the sample keeps its sign
* while the cell's own offset current alternates and averages out on the hold
* chop moves about 1 ns before p2 ends; three long inverters carry the swap into the
* gap, after the plate samplers have let go and before p1 starts
xd1n   chop_1  chop    vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=1.3   ad=0.29  as=0.29  pd=2.58   ps=2.58
xd1p   chop_1  chop    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=1.3   ad=0.58  as=0.58  pd=4.58   ps=4.58
xd2n   chop_2  chop_1  vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=1.3   ad=0.29  as=0.29  pd=2.58   ps=2.58
xd2p   chop_2  chop_1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=1.3   ad=0.58  as=0.58  pd=4.58   ps=4.58
xd3n   chop_3  chop_2  vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=1.3   ad=0.29  as=0.29  pd=2.58   ps=2.58
xd3p   chop_3  chop_2  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=1.3   ad=0.58  as=0.58  pd=4.58   ps=4.58
xd4n   chop_d  chop_3  vss    vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xd4p   chop_d  chop_3  vdd    vdd  sky130_fd_pr__pfet_01v8  w=4   l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
xd5n   chop_db chop_d  vss    vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xd5p   chop_db chop_d  vdd    vdd  sky130_fd_pr__pfet_01v8  w=4   l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58

* the inputs carry no current, so minimum switches settle in well under 1 ns
xsi1   cinp    chop_db refp   vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xsi2   cinn    chop_db refn   vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xsi3   cinp    chop_d  refn   vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xsi4   cinn    chop_d  refp   vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58

* about 170 ohm at ss_cold with the outputs at the trip point; the drop of 20 mV
* at 115 uA only moves the cell against its output conductance
xso1   coutp   chop_db outp   vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58
xso2   coutn   chop_db outn   vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58
xso3   coutp   chop_d  outn   vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58
xso4   coutn   chop_d  outp   vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58

*------------------------------------------------------------------ trip point diode
* the gm_cell input inverter at half width, so the string centre sits at a core trip
* point for half the current
xnd    mid    mid    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd    mid    mid    vrail  vrail  sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

*------------------------------------------------------------------ tap string
* 7.5 kohm a half at 10 uA gives Vt +/- 75 mV; high_po, because the xhigh_po
* string gave a false operating point (mid at -1.1 V) in one ff_hot mismatch sample
xrtop  refp   mid    vss    sky130_fd_pr__res_high_po    w=1    l=22
xrbot  mid    refn   vss    sky130_fd_pr__res_high_po    w=1    l=22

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
cw_chop  chop  vss    5f
cw_chopd chop_d vss   5f
cw_chopb chop_db vss  5f
.ends replica
