*------------------------------------------------------------------------------
* error_amp.spice  folded-cascode integrator for the rail loop
*------------------------------------------------------------------------------
.subckt error_amp sp sn refp refn out en run ibias vdd vss

*------------------------------------------------------------------ bias reference
* 10 uA bench current; the replica mirrors from the same diode
* the diode stays on with en low because the replica shares it
xnbias ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58
* pbias stays biased while en is low: its 20 pF of mirror gates took 0.6 us to come
* down from vdd at each start with 10 uA
xnref  pbias  ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58

*------------------------------------------------------------------ pmos bias
* regular Vt and L 8 throughout: the two tails must match to 0.4 % because each pair
* carries 150 mV at lock and a tail error scales its whole output current
xpbias pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8      w=64    l=8     ad=18.56  as=18.56  pd=128.58  ps=128.58
* 16.25 uA leaves 6.25 uA in each mirror load. By .op the offset from the drive and mirror
* Vds (-1.0 % of the reference at ff_hot, +1.3 % at ss) should lower the cutoff at ss against
* ff_hot, but the filter testbench showed no such gain at ss and 85 C; 12.5 uA (2.5 uA in
* the loads) had halved the loads' offset share; the final filter runs used 16.25 uA
xpsink nsink  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8      w=104   l=8     ad=30.16  as=30.16  pd=208.58  ps=208.58
xpcas  ncas   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8      w=32    l=8     ad=9.28   as=9.28   pd=64.58   ps=64.58

*------------------------------------------------------------------ nmos bias
* sink diode matches the fold sinks; the 1/8 diode lifts the cascode gate above 1 V
xnsink nsink  nsink  vss    vss    sky130_fd_pr__nfet_01v8      w=12    l=16    ad=3.48   as=3.48   pd=24.58   ps=24.58
xncas  ncas   ncas   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=8     ad=0.29   as=0.29   pd=2.58    ps=2.58

*------------------------------------------------------------------ tail sources
* 10 uA each at 0.18 V overdrive, 512 um2 for the tail match
* the sample pair's tail is 5.2 % wider, which lowers the cutoff: 2.5 % more width
* lowered it 2.0 % at tt. It centres the small-signal cutoff between ff at 1.89 V and
* -20 C (lowest) and ss at 1.71 V and 85 C (highest), where a C_sc unit moves it in
* steps of 1.3 %
xtails tail_s pbias  vdd    vdd    sky130_fd_pr__pfet_01v8      w=67.33 l=8     ad=19.53  as=19.53  pd=135.24  ps=135.24
xtailr tail_r pbias  vdd    vdd    sky130_fd_pr__pfet_01v8      w=64    l=8     ad=18.56  as=18.56  pd=128.58  ps=128.58

*------------------------------------------------------------------ input pairs
* sample pair and reference pair; sp and refn drive the mirror side, so out rises with sp
* lvt because a regular pFET at this length needs more than 1.1 V of Vsg
* W/L 3.6 gives 0.25 V overdrive so 150 mV per pair stays in the linear range
* 360 um2 each for matching; pair wells tied to the tails
xinsp  fold_r sp     tail_s tail_s sky130_fd_pr__pfet_01v8_lvt  w=36    l=10    ad=10.44  as=10.44  pd=72.58   ps=72.58
xinsn  fold_l sn     tail_s tail_s sky130_fd_pr__pfet_01v8_lvt  w=36    l=10    ad=10.44  as=10.44  pd=72.58   ps=72.58
xinrp  fold_l refp   tail_r tail_r sky130_fd_pr__pfet_01v8_lvt  w=36    l=10    ad=10.44  as=10.44  pd=72.58   ps=72.58
xinrn  fold_r refn   tail_r tail_r sky130_fd_pr__pfet_01v8_lvt  w=36    l=10    ad=10.44  as=10.44  pd=72.58   ps=72.58

*------------------------------------------------------------------ folding sinks
* 16.25 uA at high overdrive and 190 um2 to keep their offset share small
xsinkl fold_l nsink  vss    vss    sky130_fd_pr__nfet_01v8      w=12    l=16    ad=3.48   as=3.48   pd=24.58   ps=24.58
xsinkr fold_r nsink  vss    vss    sky130_fd_pr__nfet_01v8      w=12    l=16    ad=3.48   as=3.48   pd=24.58   ps=24.58

*------------------------------------------------------------------ cascodes
* wide so they need little Vgs above the fold nodes
xcasl  drive  ncas   fold_l vss    sky130_fd_pr__nfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58   ps=32.58
xcasr  mirror ncas   fold_r vss    sky130_fd_pr__nfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58   ps=32.58

*------------------------------------------------------------------ pmos mirror load
* wide, so the mirror node sits near 1 V, close to the middle of the ref range; the
* Vds difference between drive and mirror is what sets the systematic offset
xloadl drive  mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=64    l=8     ad=18.56  as=18.56  pd=128.58  ps=128.58
xloadr mirror mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=64    l=8     ad=18.56  as=18.56  pd=128.58  ps=128.58

*------------------------------------------------------------------ integrating capacitor
* One stage into a grounded capacitor, so ref is referred to ground and VDD does not
* reach the rail through the tuning loop. 7.7 pF keeps the crossover near 0.33 MHz.
xcint  out    vss    sky130_fd_pr__cap_mim_m3_1 w=62 l=62

*------------------------------------------------------------------ enable and clear
* en low parks nsink and ncas at vss, and clears the integrator and the held sample
* to vss, so every start begins from the state of the first one
xinvn  en_b   en     vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xinvp  en_b   en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58
xooff  out    en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58
xnsoff nsink  en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xncoff ncas   en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xspoff sp     en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xsnoff sn     en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58

*------------------------------------------------------------------ hold
* run low (clock lost, or not yet released) opens the gate from drive to the integrator,
* so out keeps its charge instead of integrating a frozen chopper-phase sample. The
* amplifier itself keeps running, because stopping its cascodes left the 8 pF mirror
* gates sourcing current into out for about 1 us and moved the rail by 11 %.
xrinvn run_b  run    vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xrinvp run_b  run    vdd    vdd    sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58
xholdn drive  run    out    vss    sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58
xholdp drive  run_b  out    vdd    sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58

* while held, drive is parked on the mirror diode, near the voltage of out, so the
* 60 fF at drive does not kick out when the gate closes again
xparkn drive  run_b  mirror vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xparkp drive  run    mirror vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58

*------------------------------------------------------------------ wire load
cw_out   out    vss  50f
cw_drive drive  vss  10f
cw_ibias ibias  vss  50f
.ends error_amp
