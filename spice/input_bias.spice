*------------------------------------------------------------------------------
* input_bias.spice  input coupling and half-rail bias of the core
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

*------------------------------------------------------------------ half-rail dividers
* 800 kohm halves give 400 kohm against 10 pF, a 40 kHz high-pass corner at tt
xrtp   vrail  outp   vss    sky130_fd_pr__res_xhigh_po_0p35  l=108.5
xrbp   outp   vss    vss    sky130_fd_pr__res_xhigh_po_0p35  l=108.5
xrtn   vrail  outn   vss    sky130_fd_pr__res_xhigh_po_0p35  l=108.5
xrbn   outn   vss    vss    sky130_fd_pr__res_xhigh_po_0p35  l=108.5

*------------------------------------------------------------------ fast-charge tap
* 10 kohm halves charge both 10 pF sides in about 0.5 us and draw 62 uA only while fast is high
* the lower half is 40 ohm short to make up for the footer on-resistance
xrft   vrail  tap    vss    sky130_fd_pr__res_high_po_1p41  l=42.2
xrfb   tap    foot   vss    sky130_fd_pr__res_high_po_1p41  l=42.03
* footer wide for 40 ohm, so the tap sits within 1 mV of the divider level
xnfoot foot   fast   vss    vss    sky130_fd_pr__nfet_01v8  w=20   l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58
* tap switches small, so the charge left on 10 pF at turn-off stays below 0.1 mV
xnswp  outp   fast   tap    vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xnswn  outn   fast   tap    vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

*------------------------------------------------------------------ wire load
cw_outp outp  vss    15f
cw_outn outn  vss    15f
cw_tap  tap   vss    10f
cw_fast fast  vss    20f
.ends input_bias
