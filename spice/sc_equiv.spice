*------------------------------------------------------------------------------
* sc_equiv.spice  poly resistor stand-in for the switched capacitor
*------------------------------------------------------------------------------
.subckt sc_equiv a b p1 p1b p2 p2b vdd vss sp sn

*------------------------------------------------------------------ corner tracking length
* the length follows the kit's MIM and high_po corner parameters, so R stays 1/(4 f C_sc)
* temper cannot reach a kit subcircuit parameter, so the body TC (+0.05 %/K) is not tracked
.param f_clock    = 20e6
.param units      = 78
.param w_plate    = 10.6
.param c_sc       = {units*sw_cap_mim_ca*(w_plate+sw_cap_mim_dw*1e6)*(w_plate+sw_cap_mim_dw*1e6)}
.param r_target   = {1/(4*f_clock*c_sc)}
.param w_res      = 2
.param w_body     = {w_res-0.001+sw_polycd*2e6+2*sw_polycd}
.param r_head     = {345.8312*sw_poly_head_res/(w_body+0.1558)}
.param l_res      = {(r_target-r_head)*w_body/sw_sky130_fd_pr__res_high_po_rs-0.247}

*------------------------------------------------------------------ equivalent resistor
* 2 um wide keeps the head under 13 percent of R
xreq   a      b      vss    sky130_fd_pr__res_high_po    w={w_res} l={l_res}

*------------------------------------------------------------------ hold across a and b
xch1   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch2   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch3   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch4   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch5   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch6   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch7   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch8   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11
xch9   a      b      sky130_fd_pr__cap_mim_m3_1   w=37.11 l=37.11

*------------------------------------------------------------------ sampler stand-in
* 25 kohm a side is 1/(2 f C_sample) of the ping-pong sampler with 1 pF
* samplers, so the AC loop sees the sampler's pole near 1.8 MHz
xrsp   a      sp     vss    sky130_fd_pr__res_high_po    w=0.5  l=36.35
xrsn   b      sn     vss    sky130_fd_pr__res_high_po    w=0.5  l=36.35

*------------------------------------------------------------------ output hold
xchp   sp     vss    sky130_fd_pr__cap_mim_m3_1   w=15.7  l=15.7
xchn   sn     vss    sky130_fd_pr__cap_mim_m3_1   w=15.7  l=15.7

*------------------------------------------------------------------ wire load
cw_a   a      vss    40f
cw_b   b      vss    40f
cw_sp  sp     vss    20f
cw_sn  sn     vss    20f
.ends sc_equiv
