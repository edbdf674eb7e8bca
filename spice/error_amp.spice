*------------------------------------------------------------------------------
* error_amp.spice  two-stage Miller amplifier for the rail loop
*------------------------------------------------------------------------------
.subckt error_amp sp sn refp refn out en ibias vdd vss

*------------------------------------------------------------------ bias reference
* 10 uA bench current; the replica mirrors from the same diode
* the diode stays on with en low because the replica shares it
xnbias ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58
xnref  ref_d  ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58
xnrsw  pbias  en     ref_d  vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58    ps=8.58

*------------------------------------------------------------------ pmos bias
* regular Vt and L 8 throughout: the two tails must match to 0.4 % because each pair
* carries 150 mV at lock and a tail error scales its whole output current
xpbias pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8      w=64    l=8     ad=18.56  as=18.56  pd=128.58  ps=128.58
xpsink nsink  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8      w=96    l=8     ad=27.84  as=27.84  pd=192.58  ps=192.58
xpcas  ncas   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8      w=32    l=8     ad=9.28   as=9.28   pd=64.58   ps=64.58

*------------------------------------------------------------------ nmos bias
* sink diode matches the fold sinks; the 1/8 diode lifts the cascode gate above 1 V
xnsink nsink  nsink  vss    vss    sky130_fd_pr__nfet_01v8      w=12    l=16    ad=3.48   as=3.48   pd=24.58   ps=24.58
xncas  ncas   ncas   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=8     ad=0.29   as=0.29   pd=2.58    ps=2.58

*------------------------------------------------------------------ tail sources
* 10 uA each at 0.18 V overdrive, 512 um2 for the tail match
xtails tail_s pbias  vdd    vdd    sky130_fd_pr__pfet_01v8      w=64    l=8     ad=18.56  as=18.56  pd=128.58  ps=128.58
xtailr tail_r pbias  vdd    vdd    sky130_fd_pr__pfet_01v8      w=64    l=8     ad=18.56  as=18.56  pd=128.58  ps=128.58

*------------------------------------------------------------------ input pairs
* sample pair and reference pair; sp and refn drive the same fold node
* lvt because a regular pFET at this length needs more than 1.1 V of Vsg
* W/L 3.6 gives 0.25 V overdrive so 150 mV per pair stays in the linear range
* 360 um2 each for matching; pair wells tied to the tails
xinsp  fold_l sp     tail_s tail_s sky130_fd_pr__pfet_01v8_lvt  w=36    l=10    ad=10.44  as=10.44  pd=72.58   ps=72.58
xinsn  fold_r sn     tail_s tail_s sky130_fd_pr__pfet_01v8_lvt  w=36    l=10    ad=10.44  as=10.44  pd=72.58   ps=72.58
xinrp  fold_r refp   tail_r tail_r sky130_fd_pr__pfet_01v8_lvt  w=36    l=10    ad=10.44  as=10.44  pd=72.58   ps=72.58
xinrn  fold_l refn   tail_r tail_r sky130_fd_pr__pfet_01v8_lvt  w=36    l=10    ad=10.44  as=10.44  pd=72.58   ps=72.58

*------------------------------------------------------------------ folding sinks
* 15 uA at high overdrive and 190 um2 to keep their offset share small
xsinkl fold_l nsink  vss    vss    sky130_fd_pr__nfet_01v8      w=12    l=16    ad=3.48   as=3.48   pd=24.58   ps=24.58
xsinkr fold_r nsink  vss    vss    sky130_fd_pr__nfet_01v8      w=12    l=16    ad=3.48   as=3.48   pd=24.58   ps=24.58

*------------------------------------------------------------------ cascodes
* wide so they need little Vgs above the fold nodes
xcasl  x      ncas   fold_l vss    sky130_fd_pr__nfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58   ps=32.58
xcasr  mirror ncas   fold_r vss    sky130_fd_pr__nfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58   ps=32.58

*------------------------------------------------------------------ pmos mirror load
* 5 uA at high overdrive; low gm keeps the load mismatch small at the input
xloadl x      mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=8     l=16    ad=2.32   as=2.32   pd=16.58   ps=16.58
xloadr mirror mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=8     l=16    ad=2.32   as=2.32   pd=16.58   ps=16.58

*------------------------------------------------------------------ output stage
* 4 x the mirror load against 4/3 x the sink diode gives 20 uA at zero systematic offset
xdrive out    x      drive  vdd    sky130_fd_pr__pfet_01v8_lvt  w=32    l=16    ad=9.28   as=9.28   pd=64.58   ps=64.58
* supply switch, so x can park at vss while en is low without current
xdsw   drive  en_b   vdd    vdd    sky130_fd_pr__pfet_01v8      w=16    l=0.15  ad=4.64   as=4.64   pd=32.58   ps=32.58
xsinko out    nsink  vss    vss    sky130_fd_pr__nfet_01v8      w=16    l=16    ad=4.64   as=4.64   pd=32.58   ps=32.58

*------------------------------------------------------------------ compensation
* 7.7 pF puts the tuning loop crossover near 0.33 MHz at every corner
xmiller x      out    sky130_fd_pr__cap_mim_m3_1 w=62 l=62

*------------------------------------------------------------------ enable
* en low parks pbias at vdd and x, nsink and ncas at vss. At enable, out then rises at
* the slew rate of the Miller integrator with x already near its working point, so the
* rail comes up behind ref without winding the amplifier up
xinvn  en_b   en     vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xinvp  en_b   en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58
xpboff pbias  en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xxoff  x      en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xnsoff nsink  en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xncoff ncas   en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58

*------------------------------------------------------------------ wire load
cw_out   out    vss  50f
cw_ibias ibias  vss  50f
cw_x     x      vss  10f
.ends error_amp
