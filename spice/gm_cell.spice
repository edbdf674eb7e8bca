*------------------------------------------------------------------------------
* gm_cell.spice  Nauta transconductor of six inverters
*------------------------------------------------------------------------------
.subckt gm_cell inp inn outp outn vrail vq vss

*------------------------------------------------------------------ input inverters
* 12/12 at L 0.35 gives 1.6 mS at 81 uA with VRAIL 1.25 V at tt, 1.41 V at ss_cold, 1.11 V at ff_hot
* equal widths put the lvt trip point near VRAIL/2
xn1    outn  inp   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12   l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1    outn  inp   vrail vrail sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn2    outp  inn   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12   l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2    outp  inn   vrail vrail sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

*------------------------------------------------------------------ output conductance
* diodes (inv4, inv5) against the cross-coupled pair (inv3, inv6), 6.4/5.6 rather than equal:
* the extra cross-coupled gm cancels most of the output conductance (Ao 21.6 dB when equal,
* 40 dB at tt with this ratio) until a separate Q rail exists
xn3    outp  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6.4  l=0.35 ad=1.856 as=1.856 pd=13.38 ps=13.38
xp3    outp  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=6.4  l=0.35 ad=1.856 as=1.856 pd=13.38 ps=13.38
xn4    outp  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5.6  l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78
xp4    outp  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=5.6  l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78
xn5    outn  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5.6  l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78
xp5    outn  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=5.6  l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78
xn6    outn  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6.4  l=0.35 ad=1.856 as=1.856 pd=13.38 ps=13.38
xp6    outn  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=6.4  l=0.35 ad=1.856 as=1.856 pd=13.38 ps=13.38
.ends gm_cell
