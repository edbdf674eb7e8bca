*------------------------------------------------------------------------------
* clock_gen.spice  non-overlapping phases and missing-clock detector
*------------------------------------------------------------------------------
.subckt clock_gen clk run p1 p1b p2 p2b clk_ok ibias vdd vss

*------------------------------------------------------------------ run gating
* run only moves while clk is low, so the first phase is whole
xgn1   gate_a clk   vss   vss sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn2   clkb   run   gate_a vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp1   clkb   clk   vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp2   clkb   run   vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn    clkg   clkb  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp    clkg   clkb  vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn    runb   run   vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp    runb   run   vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------ phase 1 latch
* NOR of clkb and the delayed phase 2
xan1   nor1   clkb  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan2   nor1   back2 vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xap1   nor1_a clkb  vdd   vdd sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xap2   nor1   back2 nor1_a vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------ phase 2 latch
* NOR of clk, the delayed phase 1 and runb, so phase 2 also rests low
xbn1   nor2   clkg  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2   nor2   back1 vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3   nor2   runb  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1   nor2_a clkg  vdd   vdd sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbp2   nor2_b back1 nor2_a vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbp3   nor2   runb  nor2_b vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

*------------------------------------------------------------------ gap delays
* four slow inverters (L 1.0) set the non-overlap gap; at L 0.8 it was too short at
* ff, 1.89 V, -20 C for the replica's chopper edges to keep 0.5 ns from both of its ends
xd1n1  d1_1   nor1  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p1  d1_1   nor1  vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=1.0  ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n2  d1_2   d1_1  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p2  d1_2   d1_1  vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=1.0  ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n3  d1_3   d1_2  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p3  d1_3   d1_2  vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=1.0  ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n4  back1  d1_3  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p4  back1  d1_3  vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=1.0  ad=0.58 as=0.58 pd=4.58 ps=4.58

xd2n1  d2_1   nor2  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p1  d2_1   nor2  vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=1.0  ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n2  d2_2   d2_1  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p2  d2_2   d2_1  vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=1.0  ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n3  d2_3   d2_2  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p3  d2_3   d2_2  vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=1.0  ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n4  back2  d2_3  vss   vss sky130_fd_pr__nfet_01v8  w=1    l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p4  back2  d2_3  vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=1.0  ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------ phase drivers
* 0.3 pF of switch gates a phase; p and pb come out one stage apart
xo1n1  p1b    back1 vss   vss sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo1p1  p1b    back1 vdd   vdd sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xo1n2  p1     p1b   vss   vss sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo1p2  p1     p1b   vdd   vdd sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xo2n1  p2b    back2 vss   vss sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo2p1  p2b    back2 vdd   vdd sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xo2n2  p2     p2b   vss   vss sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo2p2  p2     p2b   vdd   vdd sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

*------------------------------------------------------------------ edge pulses
* three slow inverters delay clk; each edge opens one series pair for about 1 ns
xe0n   clk_n  clk   vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe0p   clk_n  clk   vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1n   e1     clk   vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.8  ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1p   e1     clk   vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=0.8  ad=0.58 as=0.58 pd=4.58 ps=4.58
xe2n   e2     e1    vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.8  ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2p   e2     e1    vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=0.8  ad=0.58 as=0.58 pd=4.58 ps=4.58
xe3n   e3     e2    vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.8  ad=0.29 as=0.29 pd=2.58 ps=2.58
xe3p   e3     e2    vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=0.8  ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------ detector reset
* rising edge: clk high while e3 is still high; falling edge: clk_n high while e2 is
xr1n   det    clk   rise  vss sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2n   rise   e3    vss   vss sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3n   det    clk_n fall  vss sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4n   fall   e2    vss   vss sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------ detector charge
* 2.5 uA from the bench current into 0.36 pF crosses the comparator in about 120 ns
* after the last edge. The capacitor returns to vdd, so det rises with VDD at power-up
* and clk_ok stays low until edges arrive on a supply that can discharge it.
xdn    dmir   ibias vss   vss sky130_fd_pr__nfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpd   dmir   dmir  vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xdps   det    dmir  vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdet  vdd    det   sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4

*------------------------------------------------------------------ comparator
* a long first inverter trips near vdd/2; two more square its edge
xk1n   k1     det   vss   vss sky130_fd_pr__nfet_01v8  w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1p   k1     det   vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2n   k2     k1    vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2p   k2     k1    vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3n   clk_ok k2    vss   vss sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3p   clk_ok k2    vdd   vdd sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------ wire load
cw_p1  p1     vss   30f
cw_p1b p1b    vss   30f
cw_p2  p2     vss   30f
cw_p2b p2b    vss   30f
cw_det det    vss   5f
cw_ok  clk_ok vss   10f
.ends clock_gen
