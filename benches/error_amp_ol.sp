* error_amp testbench: open-loop gain, unity-gain frequency and systematic offset
.include ../spice/gm_cell.spice
.include ../spice/error_amp.spice
.include ../spice/rail_regulator.spice
.include ../spice/pass_device.spice
.param vdd=1.8

*------------------------------------------------------------------ supplies
vdd    vdd    0      {vdd}
vamp   vdd    vdd_a  0
ven    en_s   0      {vdd}
ren    en_s   en     1k

*------------------------------------------------------------------ bias current
ibsrc  vdd    ibias  10u
rbsrc  vdd    ibias  10meg

*------------------------------------------------------------------ reference and sample inputs
* 150 mV differential around 0.62 V, driven through a hold-like source impedance
vrefp  refp_s 0      0.695
rrefp  refp_s refp   1k
vrefn  refn_s 0      0.545
rrefn  refn_s refn   1k
vsn    sn_s   0      dc 0.545 ac 1
rsn    sn_s   sn     1k

*------------------------------------------------------------------ dc feedback through the rail
* VRAIL is divided onto sp through a 1 s low-pass, so the loop only sets the operating point
rdivt  vrail  tap    100k
rdivb  tap    0      110k
rfb    tap    sp     1g
cfb    sp     0      1

*------------------------------------------------------------------ amplifier, regulator, pass device and rail
* inputs crossed as in the top level, so ref rises as the sample falls
xamp   sn     sp     refn   refp   ref    en     en     ibias  vdd_a  0      error_amp
xreg   ref    vrail  gate   en     ibias  vdd    0      rail_regulator
xpass  gate   vrail  en     vdd    0      pass_device
xr1    t1a    t1b    t1b    t1a    vrail  vrail  0      gm_cell
xr2    t2a    t2b    t2b    t2a    vrail  vrail  0      gm_cell
xr3    t3a    t3b    t3b    t3a    vrail  vrail  0      gm_cell
xr4    t4a    t4b    t4b    t4a    vrail  vrail  0      gm_cell
xr5    t5a    t5b    t5b    t5a    vrail  vrail  0      gm_cell
xr6    t6a    t6b    t6b    t6a    vrail  vrail  0      gm_cell
xr7    t7a    t7b    t7b    t7a    vrail  vrail  0      gm_cell
xr8    t8a    t8b    t8b    t8a    vrail  vrail  0      gm_cell
xr9    t9a    t9b    t9b    t9a    vrail  vrail  0      gm_cell
cw_vrail vrail 0     200f

.control
set num_threads=1
save sp sn refp refn ref vrail vamp#branch

op
let offset_mv = ((v(sp)-v(sn))-(v(refp)-v(refn)))*1e3
let iamp_ua = i(vamp)*1e6
let vrail_v = v(vrail)
let ref_v = v(ref)
print offset_mv iamp_ua vrail_v ref_v

ac dec 20 1 1g
let gain = v(ref)/v(sn)
let gain_mag_db = db(gain)
let gain_ph = 180/pi*cph(gain)
meas ac gain_db find gain_mag_db at=10
meas ac ugf when gain_mag_db=0
meas ac ph_ugf find gain_ph at=$&ugf
let ugf_mhz = ugf/1e6
let amp_pm_deg = 180+ph_ugf
print gain_db ugf_mhz amp_pm_deg
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
