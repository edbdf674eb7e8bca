*------------------------------------------------------------------------------
* gm_cell.spice  Nauta transconductor of six inverters
*------------------------------------------------------------------------------
.subckt gm_cell inp inn outp outn vrail vq vss

*------------------------------------------------------------------ input inverters
* 12/12 at L 0.35 gives the 1.41 mS of the tuned loop with VRAIL near 1.22 V at tt, 1.42 V at ss_cold, 1.02 V at ff_hot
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
* diodes (inv4, inv5) against the cross-coupled pair (inv3, inv6), 3.47/3.05 rather than equal:
* the extra cross-coupled gm cancels most of the output conductance (Ao 46.6 dB at tt, 27.9 dB
* at ff_hot, negative at ss_cold) until a separate Q rail exists
* two fingers a device, interdigitated as drawn: inv3 and inv4 at the ends of their strips,
* inv6 and inv5 inside on a shared drain. Both widths stay in the 3 to 5 um model bin;
* 3.2/2.8 fingers fell into two bins and widened the cutoff spread.
xn3_1  outp  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.47 l=0.35 ad=1.56   as=0.78   pd=4.37 ps=3.92
xp3_1  outp  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.47 l=0.35 ad=1.56   as=0.78   pd=4.37 ps=3.92
xn6_1  outn  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.47 l=0.35 ad=0.78   as=0.78   pd=3.92 ps=3.92
xp6_1  outn  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.47 l=0.35 ad=0.78   as=0.78   pd=3.92 ps=3.92
xn6_2  outn  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.47 l=0.35 ad=0.78   as=0.78   pd=3.92 ps=3.92
xp6_2  outn  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.47 l=0.35 ad=0.78   as=0.78   pd=3.92 ps=3.92
xn3_2  outp  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.47 l=0.35 ad=1.56   as=0.78   pd=4.37 ps=3.92
xp3_2  outp  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.47 l=0.35 ad=1.56   as=0.78   pd=4.37 ps=3.92
xn4_1  outp  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.05 l=0.35 ad=1.37   as=0.69   pd=3.95 ps=3.5
xp4_1  outp  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.05 l=0.35 ad=1.37   as=0.69   pd=3.95 ps=3.5
xn5_1  outn  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.05 l=0.35 ad=0.69   as=0.69   pd=3.5  ps=3.5
xp5_1  outn  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.05 l=0.35 ad=0.69   as=0.69   pd=3.5  ps=3.5
xn5_2  outn  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.05 l=0.35 ad=0.69   as=0.69   pd=3.5  ps=3.5
xp5_2  outn  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.05 l=0.35 ad=0.69   as=0.69   pd=3.5  ps=3.5
xn4_2  outp  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3.05 l=0.35 ad=1.37   as=0.69   pd=3.95 ps=3.5
xp4_2  outp  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=3.05 l=0.35 ad=1.37   as=0.69   pd=3.95 ps=3.5
.ends gm_cell
