*------------------------------------------------------------------------------
* replica.spice  replica transconductor and its reference taps
*------------------------------------------------------------------------------
.subckt replica outp outn refp refn chop ibias vrail vq vdd vss

*------------------------------------------------------------------ replica cells
* two core cells in parallel: one cell's own gm mismatch was 1.8 percent (1 sigma, ff_hot),
* the largest term of the cutoff spread, and two halve its variance for 0.55 mW at tt
xcell1 cinp   cinn   coutp  coutn  vrail  vq     vss    gm_cell
xcell2 cinp   cinn   coutp  coutn  vrail  vq     vss    gm_cell

*------------------------------------------------------------------ chopper
* inputs and outputs swap together once a clock period, so the sample keeps its sign
* while the cell's own offset current alternates and averages out on the hold
* chop moves on the rising clock edge, before p2 falls; three long inverters carry the
* swap into the gap, after p2 has fallen and before p1 starts. L 1.7, 1.7 and 1.0 put
* both switch gates 0.52 to 0.69 ns from both ends of the gap into the loaded phases at
* the corners and crossings; L 1.3, 1.3 and 1.0 left 0.37 ns before p1 at ff, 1.89 V, -20 C
xd1n   chop_1  chop    vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=1.7   ad=0.29  as=0.29  pd=2.58   ps=2.58
xd1p   chop_1  chop    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=1.7   ad=0.58  as=0.58  pd=4.58   ps=4.58
xd2n   chop_2  chop_1  vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=1.7   ad=0.29  as=0.29  pd=2.58   ps=2.58
xd2p   chop_2  chop_1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=1.7   ad=0.58  as=0.58  pd=4.58   ps=4.58
xd3n   chop_3  chop_2  vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=1.0   ad=0.29  as=0.29  pd=2.58   ps=2.58
xd3p   chop_3  chop_2  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=1.0   ad=0.58  as=0.58  pd=4.58   ps=4.58
* 5/10 drives the four 40 um output and four 12 um input switches; 4/8 had driven
* the output switches in about 0.3 ns
xd4n   chop_d  chop_3  vss    vss  sky130_fd_pr__nfet_01v8  w=5   l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
xd4p   chop_d  chop_3  vdd    vdd  sky130_fd_pr__pfet_01v8  w=10  l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58
xd5n   chop_db chop_d  vss    vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
xd5p   chop_db chop_d  vdd    vdd  sky130_fd_pr__pfet_01v8  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58

* 12/0.15: the two cells' gates swing the full reference at each swap, and 1/0.15 switches
* at ss, 1.71 V, 85 C still lagged them by ns, which read as less gm and set the rail
* 20 mV high (8 mV at tt) against the chopper held still; 6 um left 7 mV and 4 mV, and
* 12 um takes the cutoff at ss and 85 C a further 0.14 % nearer to ff_hot's
xsi1   cinp    chop_db refp   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  ad=3.48  as=3.48  pd=24.58  ps=24.58
xsi2   cinn    chop_db refn   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  ad=3.48  as=3.48  pd=24.58  ps=24.58
xsi3   cinp    chop_d  refn   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  ad=3.48  as=3.48  pd=24.58  ps=24.58
xsi4   cinn    chop_d  refp   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  ad=3.48  as=3.48  pd=24.58  ps=24.58

* about 85 ohm at ss_cold with the outputs at the trip point; the drop of 20 mV
* at the two cells' 230 uA only moves them against their output conductance
xso1   coutp   chop_db outp   vss  sky130_fd_pr__nfet_01v8  w=40  l=0.15  ad=11.6  as=11.6  pd=80.58  ps=80.58
xso2   coutn   chop_db outn   vss  sky130_fd_pr__nfet_01v8  w=40  l=0.15  ad=11.6  as=11.6  pd=80.58  ps=80.58
xso3   coutp   chop_d  outn   vss  sky130_fd_pr__nfet_01v8  w=40  l=0.15  ad=11.6  as=11.6  pd=80.58  ps=80.58
xso4   coutn   chop_d  outp   vss  sky130_fd_pr__nfet_01v8  w=40  l=0.15  ad=11.6  as=11.6  pd=80.58  ps=80.58

*------------------------------------------------------------------ trip point diode
* four copies of one 6 um finger pair of the gm_cell input inverter, so the string centre
* sits at a core trip point. The cells' gm moves 4.4 % for 10 mV of input common mode at
* tt. One pair's trip point has a mismatch sigma of 3.6 mV (1.6 % of gm) and four pairs
* 1.75 mV (30 fixed seeds at tt), for about 90 uA more
xnd1   mid    mid    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd1   mid    mid    vrail  vrail  sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnd2   mid    mid    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd2   mid    mid    vrail  vrail  sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnd3   mid    mid    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd3   mid    mid    vrail  vrail  sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnd4   mid    mid    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd4   mid    mid    vrail  vrail  sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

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
