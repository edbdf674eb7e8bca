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
* The kit's MIM is an area term only, so this is C_sc exactly. It must follow the
* plate count and size of the xcsc instances in sc_resistor.
.param f_clock = {1/period}
.param n_plate = 78
.param w_plate = 10.6
.param c_sc    = {n_plate*sw_cap_mim_ca*(w_plate+sw_cap_mim_dw*1e6)**2}
.param r_ideal = {1/(4*f_clock*c_sc)}
rideal ideal  0      {r_ideal}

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
save sp sn vrail vma#branch vmb#branch
option klu
let r_first = 0
let err_first = 0
let r_last = 0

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
  let r_ideal_ohm = @rideal[resistance]
  let err_last = (r_last/r_ideal_ohm - 1)*100
  let drift_ppm = (spn_late-spn_early)/spn_late*1e6
  let i_ua = i_late*1e6
  echo "r_gap{$gap}_ohm = $&r_last"
  echo "r_error_gap{$gap}_pct = $&err_last"
  echo "vrail_gap{$gap}_v = $&vrail_lock"
  print i_ua drift_ppm
  if r_first = 0
    let r_first = r_last
    let err_first = err_last
  end
end
let r_gap_change_pct = (r_last - r_first)/r_first*100
let r_error_pct = err_first
if abs(err_last) > abs(err_first)
  let r_error_pct = err_last
end
print r_ideal_ohm r_gap_change_pct r_error_pct
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
