*------------------------------------------------------------------------------
* sc_resistor.spice  flip switched capacitor with plate sampler
*------------------------------------------------------------------------------
.subckt sc_resistor a b p1 p1b p2 p2b vdd vss sp sn

*------------------------------------------------------------------ flip switches
* 12/0.15 keeps each nFET near 75 ohm at a 0.6 V common mode, so the 17.6 pF of C_sc
* settles through the switches in 2 ns
* equal pFETs cancel part of the gate feedthrough
xfan   a      p1     x      vss    sky130_fd_pr__nfet_01v8      w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfap   a      p1b    x      vdd    sky130_fd_pr__pfet_01v8      w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfbn   b      p1     y      vss    sky130_fd_pr__nfet_01v8      w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfbp   b      p1b    y      vdd    sky130_fd_pr__pfet_01v8      w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfcn   b      p2     x      vss    sky130_fd_pr__nfet_01v8      w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfcp   b      p2b    x      vdd    sky130_fd_pr__pfet_01v8      w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfdn   a      p2     y      vss    sky130_fd_pr__nfet_01v8      w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfdp   a      p2b    y      vdd    sky130_fd_pr__pfet_01v8      w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

*------------------------------------------------------------------ switched capacitor
* 78 units of the core's 10.6 um MIM make C_sc 18.0 pF, so R is 693 ohm at 20 MHz for the
* replica's two cells. The count centres the extracted core between ff_hot and ss at 85 C,
* and each unit moves the cutoff 1.3 percent.
xcsc1   x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc2   x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc3   x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc4   x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc5   x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc6   x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc7   x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc8   x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc9   x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc10  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc11  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc12  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc13  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc14  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc15  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc16  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc17  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc18  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc19  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc20  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc21  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc22  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc23  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc24  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc25  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc26  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc27  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc28  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc29  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc30  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc31  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc32  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc33  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc34  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc35  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc36  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc37  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc38  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc39  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc40  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc41  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc42  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc43  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc44  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc45  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc46  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc47  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc48  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc49  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc50  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc51  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc52  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc53  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc54  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc55  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc56  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc57  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc58  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc59  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc60  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc61  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc62  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc63  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc64  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc65  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc66  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc67  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc68  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc69  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc70  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc71  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc72  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc73  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc74  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc75  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc76  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc77  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6
xcsc78  x      y      sky130_fd_pr__cap_mim_m3_1   w=10.6  l=10.6

*------------------------------------------------------------------ hold across a and b
* 25 pF in nine plates, above C_sc, so a - b never reverses when the plates flip
xch1   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch2   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch3   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch4   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch5   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch6   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch7   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch8   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch9   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11

*------------------------------------------------------------------ park while the phases stop
* With the clock lost or the loop disabled both phases stay low, and the replica drove
* the open hold to its limits; at the restart the two cells came back from there and
* stepped the rail by 1.7 percent. k charges from about 1.5 uA only while both phases
* are low, so the 1.5 to 2 ns gaps lift it a few mV, and a stop ramps it over about
* 1 us. k is the gate of the park switch, which shorts a to b slowly enough that the
* cells' supply current moves inside the rail loop's bandwidth; a hard park at 40 ns
* stepped the rail by 1.3 percent. The first phase of a restart pulls k down within ns:
* a release over 0.1 us held the hold near zero while the loop started, and the core
* input common mode at ff_hot was 5.5 mV off at READY.
xkp    k      vss    vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.42 l=8    ad=0.12 as=0.12 pd=1.42  ps=1.42
xkn1   k      p1     vss    vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xkn2   k      p2     vss    vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
* 1 pF on k sets the ramp
xck    k      vss    sky130_fd_pr__cap_mim_m3_1   w=22.2 l=22.2
* about 300 ohm at full gate carries the two cells' short-circuit current
xpkn   a      k      b      vss    sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
* k also empties C_sc. A clock held low keeps phase 2 on until the clock loss is seen,
* the unloaded replica drives the plates about 0.6 V apart meanwhile, and C_sc kept that
* charge through the stop. The first phases of the restart then dumped it into the
* replica, and the rail rose 0.93 percent.
xpkc   x      k      y      vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

*------------------------------------------------------------------ late track phases
* The samplers open about 0.5 ns after the flip switches, inside the gap, so they
* settle onto the frozen plates instead of lagging the plate ramp. Keep the gap above 1 ns.
xl1n   p1_lb  p1     vss    vss    sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xl1p   p1_lb  p1     vdd    vdd    sky130_fd_pr__pfet_01v8      w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xl2n   p1_l   p1_lb  vss    vss    sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xl2p   p1_l   p1_lb  vdd    vdd    sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xl3n   p2_lb  p2     vss    vss    sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xl3p   p2_lb  p2     vdd    vdd    sky130_fd_pr__pfet_01v8      w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xl4n   p2_l   p2_lb  vss    vss    sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xl4p   p2_l   p2_lb  vdd    vdd    sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

*------------------------------------------------------------------ sampler A
* tracks x and y in late phase 1 and dumps in phase 2
* 4/0.15 track switches: their channel charge reads the sample high in proportion to
* the plate voltage, 6/0.15 by about 1.8 % (R +1.0 % at ff, 1.71 V, 85 C); 3/0.15 lagged
* the plates and read R 1.2 % low at ss, 1.71 V, 85 C; 4/0.15 reads -0.05 to +0.55 %
* over the locked corners and the crossings
xsa1n  x      p1_l   ap     vss    sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsa1p  x      p1_lb  ap     vdd    sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsa2n  y      p1_l   an     vss    sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsa2p  y      p1_lb  an     vdd    sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsa3n  ap     p2     sp     vss    sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsa3p  ap     p2b    sp     vdd    sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsa4n  an     p2     sn     vss    sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsa4p  an     p2b    sn     vdd    sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xcap   ap     vss    sky130_fd_pr__cap_mim_m3_1   w=22.2  l=22.2
xcan   an     vss    sky130_fd_pr__cap_mim_m3_1   w=22.2  l=22.2

*------------------------------------------------------------------ sampler B
* tracks y and x in late phase 2, when x sits on b, and dumps in phase 1
xsb1n  y      p2_l   bp     vss    sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsb1p  y      p2_lb  bp     vdd    sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsb2n  x      p2_l   bn     vss    sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsb2p  x      p2_lb  bn     vdd    sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsb3n  bp     p1     sp     vss    sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsb3p  bp     p1b    sp     vdd    sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsb4n  bn     p1     sn     vss    sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsb4p  bn     p1b    sn     vdd    sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xcbp   bp     vss    sky130_fd_pr__cap_mim_m3_1   w=22.2  l=22.2
xcbn   bn     vss    sky130_fd_pr__cap_mim_m3_1   w=22.2  l=22.2

*------------------------------------------------------------------ output hold
* 0.5 pF a side plus about 2 pF of amplifier gate, so each 1 pF dump moves the
* hold 29 percent toward the sample and the sampler pole sits near 1.8 MHz
* the sampler caps are grounded pairs, so sp and sn take the plate common mode
xchp   sp     vss    sky130_fd_pr__cap_mim_m3_1   w=15.7  l=15.7
xchn   sn     vss    sky130_fd_pr__cap_mim_m3_1   w=15.7  l=15.7

*------------------------------------------------------------------ wire load
cw_a   a      vss    40f
cw_b   b      vss    40f
cw_x   x      vss    30f
cw_y   y      vss    30f
cw_sp  sp     vss    20f
cw_sn  sn     vss    20f
cw_k   k      vss    5f
.ends sc_resistor
