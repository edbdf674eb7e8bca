* replica testbench: input common mode against a core node, and the tap voltage with the rail at zero
.include ../spice/gm_cell.spice
.include ../spice/replica.spice
.include ../spice/sc_equiv.spice

.param vdd         = 1.8
.param vrail_start = 1.25
.param i_bias      = 10u

*------------------------------------------------------------------ supplies
vdd    vdd    0      {vdd}
vrail  vrail_s 0     {vrail_start}
rrail  vrail_s rail  0.1
cw_rail rail  0      20f
vterm  vterm_s 0     {vrail_start}
rterm  vterm_s term_rail 0.1

*------------------------------------------------------------------ bias
* stands for the error amplifier's 10 uA diode
ibias  0      ibias  {i_bias}
xbias  ibias  ibias  0      0      sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58

*------------------------------------------------------------------ dut and its resistor
xdut   outp   outn   refp   refn   0      ibias  rail   rail   vdd    0      replica
xload  outp   outn   0      vdd    0      vdd    vdd    0      sp     sn     sc_equiv
xgp    sp     0      sky130_fd_pr__cap_mim_m3_1   w=5    l=5
xgn    sn     0      sky130_fd_pr__cap_mim_m3_1   w=5    l=5

*------------------------------------------------------------------ core node reference
* termination cell, outputs cross-tied to inputs, on its own copy of the rail
xterm  termn  termp  termp  termn  term_rail term_rail 0 gm_cell
cw_termp termp 0     10f
cw_termn termn 0     10f

.control
set num_threads=1

op
let replica_cm_v = (v(refp)+v(refn))/2
let core_node_cm_v = (v(termp)+v(termn))/2
let replica_cm_error_mv = (replica_cm_v-core_node_cm_v)*1e3
let vid_mv = (v(refp)-v(refn))*1e3
let out_mv = (v(outp)-v(outn))*1e3
let vrail_ua = -i(vrail)*1e6
let vdd_ua = -i(vdd)*1e6
print replica_cm_v core_node_cm_v replica_cm_error_mv vid_mv out_mv vrail_ua vdd_ua

* loop start-up point
alter vrail dc = 0
op
let vid_at_zero_rail_mv = (v(refp)-v(refn))*1e3
let mid_at_zero_rail_v = (v(refp)+v(refn))/2
let vdd_at_zero_rail_ua = -i(vdd)*1e6
print vid_at_zero_rail_mv mid_at_zero_rail_v vdd_at_zero_rail_ua
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
