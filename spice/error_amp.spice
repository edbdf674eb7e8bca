*------------------------------------------------------------------------------
* error_amp.spice  two-stage Miller amplifier for the rail loop
*------------------------------------------------------------------------------
.subckt error_amp sp sn refp refn out en ibias vdd vss

*------------------------------------------------------------------ bias reference
* 10 uA bench current; the replica mirrors from the same diode
xnbias ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8  w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xnref  ref_d  ibias  vss    vss    sky130_fd_pr__nfet_01v8  w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xnrsw  pbias  en     ref_d  vss    sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58

*------------------------------------------------------------------ pmos bias
* W/L 8 keeps the tail overdrive near 0.2 V for headroom at ss, 1.71 V
xpbias pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8  w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
xpsink nsink  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8  w=24   l=2    ad=6.96  as=6.96  pd=48.58  ps=48.58
xpcas  ncas   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8  w=8    l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58

*------------------------------------------------------------------ nmos bias
* long sink diode matches the fold sinks; the 1/4 diode sets the cascode gate
xnsink nsink  nsink  vss    vss    sky130_fd_pr__nfet_01v8  w=16   l=16   ad=4.64  as=4.64  pd=32.58  ps=32.58
xncas  ncas   ncas   vss    vss    sky130_fd_pr__nfet_01v8  w=1    l=4    ad=0.29  as=0.29  pd=2.58   ps=2.58

*------------------------------------------------------------------ tail sources
xtails tail_s pbias  vdd    vdd    sky130_fd_pr__pfet_01v8  w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
xtailr tail_r pbias  vdd    vdd    sky130_fd_pr__pfet_01v8  w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58

*------------------------------------------------------------------ input pairs
* 480 um2 each holds the four-device offset near 0.6 mV at 6.5 mV um
* regular Vt instead of lvt because lvt pFET matching is twice as poor
* each pair sits in its own well tied to its tail to keep body effect out of the headroom
xinsp  fold_l sp     tail_s tail_s sky130_fd_pr__pfet_01v8  w=120  l=4    ad=34.8  as=34.8  pd=240.58 ps=240.58
xinsn  fold_r sn     tail_s tail_s sky130_fd_pr__pfet_01v8  w=120  l=4    ad=34.8  as=34.8  pd=240.58 ps=240.58
xinrp  fold_r refp   tail_r tail_r sky130_fd_pr__pfet_01v8  w=120  l=4    ad=34.8  as=34.8  pd=240.58 ps=240.58
xinrn  fold_l refn   tail_r tail_r sky130_fd_pr__pfet_01v8  w=120  l=4    ad=34.8  as=34.8  pd=240.58 ps=240.58

*------------------------------------------------------------------ folding sinks
* 15 uA at 0.33 V overdrive; long and square to keep their offset share small
xsinkl fold_l nsink  vss    vss    sky130_fd_pr__nfet_01v8  w=16   l=16   ad=4.64  as=4.64  pd=32.58  ps=32.58
xsinkr fold_r nsink  vss    vss    sky130_fd_pr__nfet_01v8  w=16   l=16   ad=4.64  as=4.64  pd=32.58  ps=32.58

*------------------------------------------------------------------ cascodes
xcasl  x      ncas   fold_l vss    sky130_fd_pr__nfet_01v8  w=16   l=1    ad=4.64  as=4.64  pd=32.58  ps=32.58
xcasr  mirror ncas   fold_r vss    sky130_fd_pr__nfet_01v8  w=16   l=1    ad=4.64  as=4.64  pd=32.58  ps=32.58

*------------------------------------------------------------------ pmos mirror load
* 5 uA at 0.4 V overdrive; low gm keeps the load mismatch small at the input
xloadl x      mirror vdd    vdd    sky130_fd_pr__pfet_01v8  w=8    l=8    ad=2.32  as=2.32  pd=16.58  ps=16.58
xloadr mirror mirror vdd    vdd    sky130_fd_pr__pfet_01v8  w=8    l=8    ad=2.32  as=2.32  pd=16.58  ps=16.58

*------------------------------------------------------------------ output stage
* 6 x the mirror load against 2 x the sink diode gives 30 uA at zero systematic offset
xdrive out    x      vdd    vdd    sky130_fd_pr__pfet_01v8  w=48   l=8    ad=13.92 as=13.92 pd=96.58  ps=96.58
xsinko out    nsink  vss    vss    sky130_fd_pr__nfet_01v8  w=32   l=16   ad=9.28  as=9.28  pd=64.58  ps=64.58

*------------------------------------------------------------------ compensation
xmiller x      out    sky130_fd_pr__cap_mim_m3_1 w=40 l=40

*------------------------------------------------------------------ enable
* en low parks pbias and x at vdd and nsink and ncas at vss, so out is left to the pass device
xinvn  en_b   en     vss    vss    sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xinvp  en_b   en     vdd    vdd    sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
xpboff pbias  en     vdd    vdd    sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xxoff  x      en     vdd    vdd    sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xnsoff nsink  en_b   vss    vss    sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xncoff ncas   en_b   vss    vss    sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

*------------------------------------------------------------------ wire load
cw_out   out    vss  50f
cw_ibias ibias  vss  50f
cw_x     x      vss  10f
.ends error_amp
