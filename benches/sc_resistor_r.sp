* sc_resistor testbench: equivalent resistance from the plate sample at 1 and 3 ns gaps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sc_resistor.spice
.include ../spice/gm_cell.spice

.param vdd         = 1.8
.param vrail_start = 1.25
.param i_diff      = 60u
.param period      = 50n
.param gap_ns      = 1
.param edge        = 0.5n
.param width       = {period/2-gap_ns*1n-edge}

*------------------------------------------------------------------ supplies
vdd    vdd    0      {vdd}
vrail  vrail_s 0     {vrail_start}
rrail  vrail_s rail  0.1
cw_rail rail  0      20f

*------------------------------------------------------------------ differential current drive
idp    drive_cm a      {i_diff}
rdp    a      drive_cm 1meg
idn    b      drive_cm {i_diff}
rdn    b      drive_cm 1meg

*------------------------------------------------------------------ common mode hold
* replica-like load, inputs at a unit trip point, so inverters 3-6 hold a and b
xnt    trip   trip   0      0      sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpt    trip   trip   rail   rail   sky130_fd_pr__pfet_01v8_lvt  w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xload  trip   trip   a      b      rail   rail   0      gm_cell

*------------------------------------------------------------------ phases
* Both phases start high, so the .op sees a, b, the plates and the samplers tied.
* The clock proper starts at 25 ns.
vp1    p1_c   0      pulse(0 {vdd} 25n {edge} {edge} {width} {period})
vp1s   p1_s   p1_c   pwl(0 {vdd} 20n {vdd} 20.5n 0)
rp1    p1_s   p1     50
vp1b   p1b_c  0      pulse({vdd} 0 25n {edge} {edge} {width} {period})
vp1bs  p1b_s  p1b_c  pwl(0 {-vdd} 20n {-vdd} 20.5n 0)
rp1b   p1b_s  p1b    50
vp2    p2_c   0      pulse(0 {vdd} {25n+period/2} {edge} {edge} {width} {period})
vp2s   p2_s   p2_c   pwl(0 {vdd} 20n {vdd} 20.5n 0)
rp2    p2_s   p2     50
vp2b   p2b_c  0      pulse({vdd} 0 {25n+period/2} {edge} {edge} {width} {period})
vp2bs  p2b_s  p2b_c  pwl(0 {-vdd} 20n {-vdd} 20.5n 0)
rp2b   p2b_s  p2b    50

*------------------------------------------------------------------ dut
vma    a      a_dut  0
vmb    b_dut  b      0
xdut   a_dut  b_dut  p1     p1b    p2     p2b    vdd    0      sp     sn     sc_resistor

*------------------------------------------------------------------ amplifier input gates
xgp    sp     0      sky130_fd_pr__cap_mim_m3_1   w=32   l=32
xgn    sn     0      sky130_fd_pr__cap_mim_m3_1   w=32   l=32

.control
set num_threads=1
save sp sn a b vma#branch vmb#branch
let r_ab = 0
let r_spn = 0
let r_first = 0

* two gaps, same run
foreach gap 1 3
  alterparam gap_ns = $gap
  reset
  tran 0.1n 3u 0 0.1n
  let i_sc = (i(vma)+i(vmb))/2
  let v_spn = v(sp)-v(sn)
  let v_ab = v(a)-v(b)
  meas tran i_late avg i_sc from=2.5u to=3u
  meas tran spn_late avg v_spn from=2.5u to=3u
  meas tran spn_early avg v_spn from=2u to=2.5u
  meas tran ab_late avg v_ab from=2.5u to=3u
  let r_spn = spn_late/i_late
  let r_ab = ab_late/i_late
  let drift_ppm = (spn_late-spn_early)/spn_late*1e6
  let i_ua = i_late*1e6
  echo "r_gap{$gap}_ohm = $&r_spn"
  echo "r_ab_gap{$gap}_ohm = $&r_ab"
  print i_ua drift_ppm
  if r_first = 0
    let r_first = r_spn
  end
end
let r_gap_change_pct = (r_spn - r_first)/r_first*100
print r_gap_change_pct
.endc
.end
