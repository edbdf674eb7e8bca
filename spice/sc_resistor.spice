*------------------------------------------------------------------------------
* sc_resistor.spice  flip switched capacitor with plate sampler
*------------------------------------------------------------------------------
.subckt sc_resistor a b p1 p1b p2 p2b vdd vss sp sn

*------------------------------------------------------------------ flip switches
* 6/0.15 keeps each nFET near 150 ohm at a 0.6 V common mode
* equal pFETs cancel part of the gate feedthrough
xfan   a      x      p1     vss    sky130_fd_pr__nfet_01v8      w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfap   a      x      p1b    vdd    sky130_fd_pr__pfet_01v8      w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfbn   b      y      p1     vss    sky130_fd_pr__nfet_01v8      w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfbp   b      y      p1b    vdd    sky130_fd_pr__pfet_01v8      w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfcn   b      x      p2     vss    sky130_fd_pr__nfet_01v8      w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfcp   b      x      p2b    vdd    sky130_fd_pr__pfet_01v8      w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfdn   a      y      p2     vss    sky130_fd_pr__nfet_01v8      w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfdp   a      y      p2b    vdd    sky130_fd_pr__pfet_01v8      w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

*------------------------------------------------------------------ switched capacitor
* four 2.5 pF plates make C_sc 10 pF, so R is 1250 ohm at 20 MHz
xcsc1  x      y      sky130_fd_pr__cap_mim_m3_1   w=35.21 l=35.21
xcsc2  x      y      sky130_fd_pr__cap_mim_m3_1   w=35.21 l=35.21
xcsc3  x      y      sky130_fd_pr__cap_mim_m3_1   w=35.21 l=35.21
xcsc4  x      y      sky130_fd_pr__cap_mim_m3_1   w=35.21 l=35.21

*------------------------------------------------------------------ hold across a and b
* 12.5 pF, above C_sc, so a - b never reverses when the plates flip
xch1   a      b      sky130_fd_pr__cap_mim_m3_1   w=35.21 l=35.21
xch2   a      b      sky130_fd_pr__cap_mim_m3_1   w=35.21 l=35.21
xch3   a      b      sky130_fd_pr__cap_mim_m3_1   w=35.21 l=35.21
xch4   a      b      sky130_fd_pr__cap_mim_m3_1   w=35.21 l=35.21
xch5   a      b      sky130_fd_pr__cap_mim_m3_1   w=35.21 l=35.21

*------------------------------------------------------------------ sampler A
* tracks x and y in phase 1 and dumps in phase 2
* 1/0.15 settles 1 pF in about 1 ns and injects well under 1 fC
xsa1n  x      ap     p1     vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsa1p  x      ap     p1b    vdd    sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsa2n  y      an     p1     vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsa2p  y      an     p1b    vdd    sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsa3n  ap     sp     p2     vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsa3p  ap     sp     p2b    vdd    sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsa4n  an     sn     p2     vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsa4p  an     sn     p2b    vdd    sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xcap   ap     vss    sky130_fd_pr__cap_mim_m3_1   w=22.21 l=22.21
xcan   an     vss    sky130_fd_pr__cap_mim_m3_1   w=22.21 l=22.21

*------------------------------------------------------------------ sampler B
* tracks y and x in phase 2, when x sits on b, and dumps in phase 1
xsb1n  y      bp     p2     vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsb1p  y      bp     p2b    vdd    sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsb2n  x      bn     p2     vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsb2p  x      bn     p2b    vdd    sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsb3n  bp     sp     p1     vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsb3p  bp     sp     p1b    vdd    sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsb4n  bn     sn     p1     vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsb4p  bn     sn     p1b    vdd    sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xcbp   bp     vss    sky130_fd_pr__cap_mim_m3_1   w=22.21 l=22.21
xcbn   bn     vss    sky130_fd_pr__cap_mim_m3_1   w=22.21 l=22.21

*------------------------------------------------------------------ output hold
* 4 pF a side moves 20 percent toward the sample each dump
* the sampler caps are grounded pairs, so sp and sn take the plate common mode
xchp   sp     vss    sky130_fd_pr__cap_mim_m3_1   w=44.57 l=44.57
xchn   sn     vss    sky130_fd_pr__cap_mim_m3_1   w=44.57 l=44.57

*------------------------------------------------------------------ wire load
cw_a   a      vss    40f
cw_b   b      vss    40f
cw_x   x      vss    30f
cw_y   y      vss    30f
cw_sp  sp     vss    20f
cw_sn  sn     vss    20f
.ends sc_resistor
