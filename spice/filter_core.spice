*------------------------------------------------------------------------------
* filter_core.spice  third-order Butterworth leapfrog of gm cells
*------------------------------------------------------------------------------
.subckt filter_core inp inn outp outn vrail vq vss

*------------------------------------------------------------------ input
* every position is a unit cell of about 1.4 mS, so one gm scales every node
* two cells, twice the termination gm, as the source of a doubly terminated ladder
xin1   inp    inn    n1p    n1n    vrail  vq     vss    gm_cell
xin2   inp    inn    n1p    n1n    vrail  vq     vss    gm_cell

*------------------------------------------------------------------ node 1 (C1)
* xterm1 takes its own outputs crossed as inputs, a 1/gm load
* xc21 inputs crossed for the negative coupling
xterm1 n1n    n1p    n1p    n1n    vrail  vq     vss    gm_cell
xc21   n2n    n2p    n1p    n1n    vrail  vq     vss    gm_cell

*------------------------------------------------------------------ node 2 (L2)
* xc32 inputs crossed for the negative coupling
xc12   n1p    n1n    n2p    n2n    vrail  vq     vss    gm_cell
xc32   outn   outp   n2p    n2n    vrail  vq     vss    gm_cell

*------------------------------------------------------------------ node 3 (C3)
* xterm3 is the 1/gm load
xc23   n2p    n2n    outp   outn   vrail  vq     vss    gm_cell
xterm3 outn   outp   outp   outn   vrail  vq     vss    gm_cell

*------------------------------------------------------------------ integrating capacitors
* ladder values 1, 2, 1 times gm/wc (4.49, 8.98, 4.49 pF a side at 1.41 mS), each a floating array of
* one 10.6 um unit MIM (the unit of C_sc), less the node parasitics that extraction finds
* half the units of a node have the p net on the top plate and half the n net, as drawn
* node 1: eight units
xc1p1   n1p    n1n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc1p2   n1p    n1n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc1p3   n1p    n1n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc1p4   n1p    n1n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc1n1   n1n    n1p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc1n2   n1n    n1p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc1n3   n1n    n1p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc1n4   n1n    n1p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
* node 2: eighteen units
xc2p1   n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2p2   n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2p3   n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2p4   n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2p5   n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2p6   n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2p7   n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2p8   n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2p9   n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2n1   n2n    n2p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2n2   n2n    n2p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2n3   n2n    n2p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2n4   n2n    n2p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2n5   n2n    n2p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2n6   n2n    n2p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2n7   n2n    n2p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2n8   n2n    n2p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc2n9   n2n    n2p    sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
* node 3: eight units, and the 250 fF output load of the next stage adds to this node
xc3p1   outp   outn   sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc3p2   outp   outn   sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc3p3   outp   outn   sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc3p4   outp   outn   sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc3n1   outn   outp   sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc3n2   outn   outp   sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc3n3   outn   outp   sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xc3n4   outn   outp   sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
.ends filter_core
