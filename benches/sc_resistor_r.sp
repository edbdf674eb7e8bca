* sc_resistor testbench: sampled resistance at the locked rail, 1 and 3 ns gaps
.include ../spice/gm_cell.spice
.include ../spice/replica.spice
.include ../spice/sc_resistor.spice
.include ../spice/error_amp.spice
.include ../spice/rail_regulator.spice
.include ../spice/pass_device.spice

.param vdd     = 1.8
.param period  = 50n
.param gap_ns  = 1
.param edge    = 0.5n
.param width   = {period/2-gap_ns*1n-edge}

*------------------------------------------------------------------ switched capacitor value
* The kit's MIM is an area term only, so c_mim is C_sc's MIM exactly. It must follow the
* plate count and size of the xcsc instances in sc_resistor.
.param f_clock = {1/period}
.csparam f_clock = {1/period}
.param n_plate = 66
.param w_plate = 10.6
.param c_mim   = {n_plate*sw_cap_mim_ca*(w_plate+sw_cap_mim_dw*1e6)**2}
rmim   mim    0      {1/(4*f_clock*c_mim)}

* C_sc's gate share depends on the plates' voltage, so a copy of one plate's four gates
* (xgx1 to xgx4 of sc_resistor) is read by .ac at the plates' locked common mode; the
* two plates' shares are in series across x and y
vcg    cg     0      dc 0.6 ac 1
xcg1   0      cg     0      0      sky130_fd_pr__nfet_01v8_lvt  w=50   l=4    ad=14.5 as=14.5 pd=100.58 ps=100.58
xcg2   0      cg     0      0      sky130_fd_pr__nfet_01v8_lvt  w=50   l=4    ad=14.5 as=14.5 pd=100.58 ps=100.58
xcg3   0      cg     0      0      sky130_fd_pr__nfet_01v8_lvt  w=50   l=4    ad=14.5 as=14.5 pd=100.58 ps=100.58
xcg4   0      cg     0      0      sky130_fd_pr__nfet_01v8_lvt  w=50   l=4    ad=14.5 as=14.5 pd=100.58 ps=100.58

*------------------------------------------------------------------ supplies, bias and enable
vdd    vdd    0      {vdd}
ib     vdd    ibias  10u
rib    vdd    ibias  1meg
ven    en_s   0      pwl(0 0 100n 0 100.5n {vdd})
ren    en_s   en     1k

*------------------------------------------------------------------ phases
vp1    p1_s   0      pulse(0 {vdd} 12.5n {edge} {edge} {width} {period})
rp1    p1_s   p1     50
vp1b   p1b_s  0      pulse({vdd} 0 12.5n {edge} {edge} {width} {period})
rp1b   p1b_s  p1b    50
vp2    p2_s   0      pulse(0 {vdd} {12.5n+period/2} {edge} {edge} {width} {period})
rp2    p2_s   p2     50
vp2b   p2b_s  0      pulse({vdd} 0 {12.5n+period/2} {edge} {edge} {width} {period})
rp2b   p2b_s  p2b    50

*------------------------------------------------------------------ tuning loop around the dut
* The replica drives the sampler and the loop sets the rail, so the plates sit at the
* corner's own locked rail and common mode. The chopper is held still, because R is
* taken from the measured current and not from the lock.
rchop  chop   0      1k
xrep   repp   repn   refp   refn   chop   ibias  vrail  vrail  vdd    0      replica
vma    repp   a      0
vmb    b      repn   0
xdut   a      b      p1     p1b    p2     p2b    vdd    0      sp     sn     sc_resistor
xamp   sn     sp     refn   refp   ref    en     en     ibias  vdd    0      error_amp
xreg   ref    vrail  gate   en     ibias  vdd    0      rail_regulator
xpass  gate   vrail  en     vdd    0      pass_device

*------------------------------------------------------------------ core load on the rail
xl1    t1a    t1b    t1b    t1a    vrail  vrail  0      gm_cell
xl2    t2a    t2b    t2b    t2a    vrail  vrail  0      gm_cell
xl3    t3a    t3b    t3b    t3a    vrail  vrail  0      gm_cell
xl4    t4a    t4b    t4b    t4a    vrail  vrail  0      gm_cell
xl5    t5a    t5b    t5b    t5a    vrail  vrail  0      gm_cell
xl6    t6a    t6b    t6b    t6a    vrail  vrail  0      gm_cell
xl7    t7a    t7b    t7b    t7a    vrail  vrail  0      gm_cell
xl8    t8a    t8b    t8b    t8a    vrail  vrail  0      gm_cell

*------------------------------------------------------------------ wire loads
cw_vrail vrail 0     400f
cw_gate  gate  0     30f
cw_ref   ref   0     30f
cw_sp    sp    0     15f
cw_sn    sn    0     15f

.control
set num_threads=1
save sp sn vrail vma#branch vmb#branch xdut.x xdut.y
option klu
let r_first = 0
let r_last = 0
let plate_cm_lock = 0
let v_low = 0
let v_high = 0
let c_low = 0
let c_mid = 0
let c_high = 0

* two gaps, same sample
foreach gap 1 3
  alterparam gap_ns = $gap
  reset
  tran 0.1n 4u 0 0.1n
  let i_sc = (i(vma)+i(vmb))/2
  let v_spn = v(sp)-v(sn)
  meas tran i_late avg i_sc from=3u to=4u
  meas tran spn_late avg v_spn from=3.5u to=4u
  meas tran spn_early avg v_spn from=3u to=3.5u
  meas tran vrail_lock avg v(vrail) from=3u to=4u
  let r_last = spn_late/i_late
  let drift_ppm = (spn_late-spn_early)/spn_late*1e6
  let i_ua = i_late*1e6
  echo "r_gap{$gap}_ohm = $&r_last"
  echo "vrail_gap{$gap}_v = $&vrail_lock"
  print i_ua drift_ppm
  if r_first = 0
    let r_first = r_last
  end
end

* C_sc at the plates of the 3 ns run. The MIM comes from its area. The gate share is
* nonlinear, so each plate's charge step from b to a is taken by Simpson's rule over
* three .ac points of the copy, at the common mode and half the sample either side.
let plate_cm = (v(xdut.x)+v(xdut.y))/2
meas tran plate_cm_v avg plate_cm from=3u to=4u
let plate_cm_lock = plate_cm_v
let v_low = plate_cm_v - spn_late/2
let v_high = plate_cm_v + spn_late/2
alter vcg dc = $&v_low
ac lin 1 1meg 1meg
let c_low = abs(imag(i(vcg)))/(2*pi*1e6)
alter vcg dc = $&plate_cm_lock
ac lin 1 1meg 1meg
let c_mid = abs(imag(i(vcg)))/(2*pi*1e6)
alter vcg dc = $&v_high
ac lin 1 1meg 1meg
let c_high = abs(imag(i(vcg)))/(2*pi*1e6)
let c_gate_plate = (c_low + 4*c_mid + c_high)/6
let c_mim_f = 1/(4*f_clock*@rmim[resistance])
let c_sc_f = c_mim_f + c_gate_plate/2
let r_ideal_ohm = 1/(4*f_clock*c_sc_f)
let c_sc_pf = c_sc_f*1e12
let c_gate_pf = c_gate_plate*1e12/2
let c_low_pf = c_low*1e12
let c_mid_pf = c_mid*1e12
let c_high_pf = c_high*1e12
print plate_cm_lock c_sc_pf c_gate_pf c_low_pf c_mid_pf c_high_pf

let err_first = (r_first/r_ideal_ohm - 1)*100
let err_last = (r_last/r_ideal_ohm - 1)*100
echo "r_error_gap1_pct = $&err_first"
echo "r_error_gap3_pct = $&err_last"
let r_gap_change_pct = (r_last - r_first)/r_first*100
let r_error_pct = err_first
if abs(err_last) > abs(err_first)
  let r_error_pct = err_last
end
print r_ideal_ohm r_gap_change_pct r_error_pct
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
