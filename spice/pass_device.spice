*------------------------------------------------------------------------------
* pass_device.spice  rail pass transistor, decoupling and shutdown
*------------------------------------------------------------------------------
.subckt pass_device gate vrail en vdd vss

*------------------------------------------------------------------ pass transistor
* W 300 keeps the gate near 0.55 V with only 0.24 V across the device at ss_cold, so
* the fast loop keeps its gain there; W 100 ran the gate down to 0.2 V in triode
xpass  vrail  gate   vdd    vdd    sky130_fd_pr__pfet_01v8      w=300   l=0.15  ad=87     as=87     pd=600.58  ps=600.58

*------------------------------------------------------------------ rail decoupling
* 2 x 300/10 nMOS capacitor gives about 50 pF in inversion above 0.6 V
* estimated ESR from the distributed channel is about 7 ohm, well below the 40 ohm rail
xdec1  vss    vrail  vss    vss    sky130_fd_pr__nfet_01v8      w=300   l=10    ad=87     as=87     pd=600.58  ps=600.58
xdec2  vss    vrail  vss    vss    sky130_fd_pr__nfet_01v8      w=300   l=10    ad=87     as=87     pd=600.58  ps=600.58

*------------------------------------------------------------------ enable inverter
* minimum logic devices, the load is two switch gates
xinvn  en_b   en     vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
xinvp  en_b   en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58

*------------------------------------------------------------------ shutdown switches
* gate pull-up only has to beat the released amplifier output
* the rail discharge only holds the rail down; the gm cells drain most of the charge
xgoff  gate   en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58
xroff  vrail  en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58    ps=8.58

*------------------------------------------------------------------ wire load
cw_gate  gate   vss  20f
cw_en_b  en_b   vss  5f
.ends pass_device
