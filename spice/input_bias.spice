*------------------------------------------------------------------------------
* input_bias.spice  input coupling and trip-point bias of the core
*------------------------------------------------------------------------------
.subckt input_bias inp inn outp outn fast vrail vss

*------------------------------------------------------------------ coupling capacitors
* 10 pF a side against about 0.15 pF of core input costs 0.12 dB
* 1.67 pF pieces keep every MIM under 30 um a side, bottom plate on the driven side
xccp1  outp   inp    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72
xccp2  outp   inp    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72
xccp3  outp   inp    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72
xccp4  outp   inp    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72
xccp5  outp   inp    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72
xccp6  outp   inp    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72
xccn1  outn   inn    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72
xccn2  outn   inn    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72
xccn3  outn   inn    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72
xccn4  outn   inn    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72
xccn5  outn   inn    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72
xccn6  outn   inn    sky130_fd_pr__cap_mim_m3_1  w=28.72 l=28.72

*------------------------------------------------------------------ trip-point reference
* The core inputs are biased at the trip point of a unit inverter, not at half of
* VRAIL. Half the rail sits 70 mV under the trip point at ff_hot and 30 mV over it
* at ss_cold, which unbalances the input cells and moved the passband by -4.3 and
* +1.5 dB. The diode is the gm_cell input inverter at half width, as in the replica.
xnd    trip   trip   vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd    trip   trip   vrail  vrail  sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

*------------------------------------------------------------------ bias resistors
* 400 kohm against 10 pF, a 40 kHz high-pass corner at tt
xrbp   trip   outp   vss    sky130_fd_pr__res_xhigh_po_0p35  l=54.25
xrbn   trip   outn   vss    sky130_fd_pr__res_xhigh_po_0p35  l=54.25

*------------------------------------------------------------------ fast-charge switches
* while fast is high both sides are tied to the diode, which charges 10 pF a side
* in well under 1 us; small switches keep the charge left at turn-off below 0.1 mV
xnswp  outp   fast   trip   vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xnswn  outn   fast   trip   vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

*------------------------------------------------------------------ wire load
cw_outp outp  vss    15f
cw_outn outn  vss    15f
cw_trip trip  vss    10f
cw_fast fast  vss    20f
.ends input_bias
