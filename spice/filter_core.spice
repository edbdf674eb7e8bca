*------------------------------------------------------------------------------
* filter_core.spice  third-order Butterworth leapfrog of gm cells
*------------------------------------------------------------------------------
.subckt filter_core inp inn outp outn vrail vq vss

*------------------------------------------------------------------ input
* every position is a unit cell of 1.6 mS, so one gm scales every node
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
* ladder values 1, 2, 1 times gm/wc (5.09, 10.19, 5.09 pF a side); each floating MIM
* holds half of that less the node parasitics, so a side sees the whole value
* node 1: 5.09 pF less 0.42 pF of four cell outputs, two cell inputs and wire
xcm1a  n1p    n1n    sky130_fd_pr__cap_mim_m3_1  w=24   l=24.04
xcm1b  n1p    n1n    sky130_fd_pr__cap_mim_m3_1  w=24   l=24.04
* node 2: 10.19 pF less 0.28 pF of two cell outputs, two cell inputs and wire
xcm2a  n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=24   l=25.51
xcm2b  n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=24   l=25.51
xcm2c  n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=24   l=25.51
xcm2d  n2p    n2n    sky130_fd_pr__cap_mim_m3_1  w=24   l=25.51
* node 3: 5.09 pF less 0.52 pF of two cell outputs, two cell inputs, wire and the 250 fF output load
xcm3a  outp   outn   sky130_fd_pr__cap_mim_m3_1  w=24   l=23.52
xcm3b  outp   outn   sky130_fd_pr__cap_mim_m3_1  w=24   l=23.52

*------------------------------------------------------------------ wire load
* 100 to 200 um of metal a net, node 2 the longest
cw_inp  inp    vss    15f
cw_inn  inn    vss    15f
cw_n1p  n1p    vss    20f
cw_n1n  n1n    vss    20f
cw_n2p  n2p    vss    30f
cw_n2n  n2n    vss    30f
cw_outp outp   vss    20f
cw_outn outn   vss    20f
cw_rail vrail  vss    50f
.ends filter_core
