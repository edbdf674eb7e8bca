*------------------------------------------------------------------------------
* gm_cell.spice  Nauta transconductor of six inverters
*------------------------------------------------------------------------------
.subckt gm_cell inp inn outp outn vrail vq vss

*------------------------------------------------------------------ input inverters
* 12/12 at L 0.35 gives 1.6 mS at 81 uA with VRAIL 1.25 V at tt, 1.41 V at ss_cold, 1.11 V at ff_hot
* equal widths put the lvt trip point near VRAIL/2
* two fingers of 6 um as drawn (inv1 at both ends of the strip, inv2 inside), so the replica
* and the core fall in the same model bins. Fingers of 1.5 um lost 19 percent of gm at ss_cold
* and took the locked rail to 1.56 V.
xn1_1  outn  inp   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=2.7    as=1.35   pd=6.9  ps=6.45
xn1_2  outn  inp   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=2.7    as=1.35   pd=6.9  ps=6.45
xp1_1  outn  inp   vrail vrail sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=2.7    as=1.35   pd=6.9  ps=6.45
xp1_2  outn  inp   vrail vrail sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=2.7    as=1.35   pd=6.9  ps=6.45
xn2_1  outp  inn   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.35   as=1.35   pd=6.45 ps=6.45
xn2_2  outp  inn   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.35   as=1.35   pd=6.45 ps=6.45
xp2_1  outp  inn   vrail vrail sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.35   as=1.35   pd=6.45 ps=6.45
xp2_2  outp  inn   vrail vrail sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.35   as=1.35   pd=6.45 ps=6.45

*------------------------------------------------------------------ output conductance
* diodes (inv4, inv5) against the cross-coupled pair (inv3, inv6), 6.4/5.6 rather than equal:
* the extra cross-coupled gm cancels most of the output conductance (Ao 21.6 dB when equal,
* 40 dB at tt with this ratio) until a separate Q rail exists
* two fingers a device, 3.2 um for inv3 and inv6 and 2.8 um for inv4 and inv5, as drawn.
* Fingers of 0.8 um took a third of the negative conductance away and Ao with it.
xn3_1  outp  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.2  l=0.35 ad=1.44   as=0.72   pd=4.1  ps=3.65
xn3_2  outp  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.2  l=0.35 ad=1.44   as=0.72   pd=4.1  ps=3.65
xp3_1  outp  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.2  l=0.35 ad=1.44   as=0.72   pd=4.1  ps=3.65
xp3_2  outp  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.2  l=0.35 ad=1.44   as=0.72   pd=4.1  ps=3.65
xn6_1  outn  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.2  l=0.35 ad=0.72   as=0.72   pd=3.65 ps=3.65
xn6_2  outn  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.2  l=0.35 ad=0.72   as=0.72   pd=3.65 ps=3.65
xp6_1  outn  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.2  l=0.35 ad=0.72   as=0.72   pd=3.65 ps=3.65
xp6_2  outn  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.2  l=0.35 ad=0.72   as=0.72   pd=3.65 ps=3.65
xn4_1  outp  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=2.8  l=0.35 ad=1.26   as=0.63   pd=3.7  ps=3.25
xn4_2  outp  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=2.8  l=0.35 ad=1.26   as=0.63   pd=3.7  ps=3.25
xp4_1  outp  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=2.8  l=0.35 ad=1.26   as=0.63   pd=3.7  ps=3.25
xp4_2  outp  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=2.8  l=0.35 ad=1.26   as=0.63   pd=3.7  ps=3.25
xn5_1  outn  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=2.8  l=0.35 ad=0.63   as=0.63   pd=3.25 ps=3.25
xn5_2  outn  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=2.8  l=0.35 ad=0.63   as=0.63   pd=3.25 ps=3.25
xp5_1  outn  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=2.8  l=0.35 ad=0.63   as=0.63   pd=3.25 ps=3.25
xp5_2  outn  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=2.8  l=0.35 ad=0.63   as=0.63   pd=3.25 ps=3.25
.ends gm_cell
