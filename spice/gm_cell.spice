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
* diodes (inv4, inv5) against the cross-coupled pair (inv3, inv6), 6.4/5.6 rather than equal:
* the extra cross-coupled gm cancels most of the output conductance (Ao 21.6 dB when equal,
* 40 dB at tt with this ratio) until a separate Q rail exists
* one finger a device, mirrored about a shared source (inv3 beside inv6, inv4 beside inv5),
* in the model bins of the widths the ratio was set with. Two fingers a device widened the
* extracted core's cutoff spread from ss_cold to ff_hot to 13.5 percent (12.0 as drawn now).
xn3    outp  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6.4  l=0.35 ad=2.88   as=1.44   pd=7.3  ps=6.85
xp3    outp  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=6.4  l=0.35 ad=2.88   as=1.44   pd=7.3  ps=6.85
xn6    outn  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=6.4  l=0.35 ad=2.88   as=1.44   pd=7.3  ps=6.85
xp6    outn  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=6.4  l=0.35 ad=2.88   as=1.44   pd=7.3  ps=6.85
xn4    outp  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5.6  l=0.35 ad=2.52   as=1.26   pd=6.5  ps=6.05
xp4    outp  outp  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=5.6  l=0.35 ad=2.52   as=1.26   pd=6.5  ps=6.05
xn5    outn  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5.6  l=0.35 ad=2.52   as=1.26   pd=6.5  ps=6.05
xp5    outn  outn  vq    vq    sky130_fd_pr__pfet_01v8_lvt  w=5.6  l=0.35 ad=2.52   as=1.26   pd=6.5  ps=6.05
.ends gm_cell
