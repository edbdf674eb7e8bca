*------------------------------------------------------------------------------
* rail_regulator.spice  fast amplifier from rail to pass gate
*------------------------------------------------------------------------------
.subckt rail_regulator ref fb gate en ibias vdd vss

*------------------------------------------------------------------ bias mirrors
* each sink copies the 10 uA diode on ibias behind its own enable switch
xnpb   pbias_d ibias vss    vss    sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58   as=0.58   pd=4.58    ps=4.58
xnpbsw pbias  en     pbias_d vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58
xncb   pcas_d ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58    ps=2.58
xncbsw pcas   en     pcas_d vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xntail tail_d ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58
xntsw  tail   en     tail_d vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58    ps=8.58

*------------------------------------------------------------------ pMOS bias
* lvt throughout, because regular pFETs need 1.3 V of source-gate voltage at ss_cold
* and leave the fold sources in triode under 1.71 V
* the cascode diode runs 32 times denser than the cascodes, so the cascode gate
* sits near 0.4 V at ss_cold, well below the fold nodes
xpbias pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58
xpcd   pcas   pcas   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=4     ad=0.15   as=0.15   pd=1.58    ps=1.58

*------------------------------------------------------------------ sense divider
* fb_div is 0.8 of the rail, so ref runs from 0.85 to 1.2 V over corners and the
* tuning amplifier keeps 0.5 V of headroom at ss_cold; the capacitor across the
* upper leg matches the pair's gate, so the ratio holds past the loop crossover
xrdt   fb     fb_div vss    sky130_fd_pr__res_high_po_0p35  l=21.5
xrdb   fb_div vss    vss    sky130_fd_pr__res_high_po_0p35  l=86
xcdt   fb     fb_div sky130_fd_pr__cap_mim_m3_1 w=11 l=11

*------------------------------------------------------------------ input pair
* nMOS with its tail at 0.4 V or more at the lowest ref
xinr   fold_l fb_div tail   vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32   as=2.32   pd=16.58   ps=16.58
xinf   fold_r ref    tail   vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32   as=2.32   pd=16.58   ps=16.58

*------------------------------------------------------------------ fold sources
* 7.5 uA each, so 2.5 uA runs on through each cascode
xpfl   fold_l pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=6     l=2     ad=1.74   as=1.74   pd=12.58   ps=12.58
xpfr   fold_r pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=6     l=2     ad=1.74   as=1.74   pd=12.58   ps=12.58

*------------------------------------------------------------------ start-up pull-up
* 1.25 uA more into gate than the mirror can take while the pair is starved, so
* the pass device stays off until ref rises; it costs about 10 mV of offset,
* which the tuning loop takes up
xpup   gate   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=1     l=2     ad=0.29   as=0.29   pd=2.58    ps=2.58

*------------------------------------------------------------------ cascodes
xpcl   mirror pcas   fold_l vdd    sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58   as=0.58   pd=4.58    ps=4.58
xpcr   gate   pcas   fold_r vdd    sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58   as=0.58   pd=4.58    ps=4.58

*------------------------------------------------------------------ output mirror
* small overdrive lets the pass gate be pulled to 0.2 V at ss_cold
xnml   mirror mirror vss    vss    sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58    ps=4.58
xnmr   gate   mirror vss    vss    sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58    ps=4.58

*------------------------------------------------------------------ compensation
* dominant pole at the pass gate; returned to vdd, so the pass transistor
* sees supply ripple on its gate and source alike above the loop bandwidth
xcgate gate   vdd    sky130_fd_pr__cap_mim_m3_1 w=19 l=19

*------------------------------------------------------------------ enable
* en low parks pbias and pcas at vdd and mirror at vss, so gate is left to the
* pass device, and holds ref at vss, so the rail starts from 0 V behind ref
xinvn  en_b   en     vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xinvp  en_b   en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58
xpboff pbias  en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xpcoff pcas   en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xmoff  mirror en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xroff  ref    en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58

*------------------------------------------------------------------ wire load
cw_fb    fb     vss  10f
cw_ref   ref    vss  10f
cw_fold  fold_r vss  5f
cw_div   fb_div vss  5f
cw_ibias ibias  vss  20f
.ends rail_regulator
