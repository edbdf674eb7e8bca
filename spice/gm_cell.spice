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
* half-size diodes (inv4, inv5) against half-size cross-coupled pair (inv3, inv6)
* common mode sees gm4 + gm3, differential mode gm4 - gm3
xn3    outp  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp3    outp  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn4    outp  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp4    outp  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn5    outn  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp5    outn  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn6    outn  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp6    outn  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends gm_cell
