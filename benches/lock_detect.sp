* lock_detect testbench: window edges, still through held windows, current
.include ../spice/lock_detect.spice
.param vdd    = 1.8
.param level  = 1.0
.param step   = 20m
.param window = 1.6u
.param first  = 0.5u
.param width  = 50n
.param edge   = 0.3n

*------------------------------------------------------------------ supplies, bias and enable
vdd    vdd    0      {vdd}
vmeas  vdd    vdd_ld 0
ib     vdd    ibias  10u
rib    vdd    ibias  1meg
xbias  ibias  ibias  0      0      sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven    en_s   0      pwl(0 0 200n 0 200.5n {vdd})
ren    en_s   en     1k

*------------------------------------------------------------------ look
* one pulse at the start of each 1.6 us window, windows 0 to 6
vlook  look_s 0      pulse(0 {vdd} {first} {edge} {edge} {width} {window})
rlook  look_s look   1k

*------------------------------------------------------------------ ref
* 1 kohm into the 7.7 pF integrating capacitor stands for the tuning amplifier. ref is
* held through windows 0 to 2, rises 20 mV through window 3, is held in window 4, falls
* 20 mV through window 5 and is held in window 6. Each ramp starts 10 ns after look
* falls and ends 10 ns before the next look.
.param up_start = {first+3*window+width+2*edge+10n}
.param up_end   = {first+4*window-10n}
.param dn_start = {first+5*window+width+2*edge+10n}
.param dn_end   = {first+6*window-10n}
vref   ref_s  0      pwl(0 {level} {up_start} {level} {up_end} {level+step} {dn_start} {level+step} {dn_end} {level})
rref   ref_s  ref    1k
xcint  ref    0      sky130_fd_pr__cap_mim_m3_1 w=62 l=62
cw_ref ref    0      30f

*------------------------------------------------------------------ dut and its load
xdut   ref    look   still  en     ibias  vdd_ld 0      lock_detect
cload  still  0      20f

.control
set num_threads=1
save vdd ref_s ref look still vmeas#branch
tran 0.5n 11.7u 0 2n
let half = v(vdd)[0]/2

* look edges, after windows 0 and 1 have let x settle from vss
meas tran rise2 when v(look)=$&half rise=3
meas tran rise3 when v(look)=$&half rise=4
meas tran rise4 when v(look)=$&half rise=5
meas tran rise5 when v(look)=$&half rise=6
meas tran rise6 when v(look)=$&half rise=7
meas tran fall3 when v(look)=$&half fall=4
meas tran fall5 when v(look)=$&half fall=6
let span = rise3 - rise2

* window edges: change of ref from the sample at look falling to still falling
meas tran ref_up_start find v(ref) at=$&fall3
meas tran still_up when v(still)=$&half fall=1 td=$&fall3
meas tran ref_up_trip find v(ref) at=$&still_up
meas tran ref_dn_start find v(ref) at=$&fall5
meas tran still_dn when v(still)=$&half fall=1 td=$&fall5
meas tran ref_dn_trip find v(ref) at=$&still_dn
let delta_up_mv = (ref_up_trip - ref_up_start)*1e3
let delta_down_mv = (ref_dn_start - ref_dn_trip)*1e3
print delta_up_mv delta_down_mv

* still through held window 2 with its look edges, and in windows 4 and 6 from 200 ns
* after look rises, once ref has moved 20 mV in the window before
let held_from = rise2 - 20n
let held_to = rise3 - 20n
let back_up = rise4 + 200n
let back_up_end = rise5 - 20n
let back_dn = rise6 + 200n
let back_dn_end = rise6 + span - 20n
meas tran still_held min v(still) from=$&held_from to=$&held_to
meas tran still_back_up min v(still) from=$&back_up to=$&back_up_end
meas tran still_back_dn min v(still) from=$&back_dn to=$&back_dn_end
let still_min = min(still_held, min(still_back_up, still_back_dn))
let still_min_pct = still_min/v(vdd)[0]*100

* last edge of still after look rises in windows 4 and 6
let last_from_up = rise4 - 5n
let last_from_dn = rise6 - 5n
meas tran still_last_up when v(still)=$&half cross=LAST from=$&last_from_up to=$&back_up_end
meas tran still_last_dn when v(still)=$&half cross=LAST from=$&last_from_dn to=$&back_dn_end
let settle_ns = max(still_last_up - rise4, still_last_dn - rise6)*1e9
print still_min_pct settle_ns

* supply current through held window 2, and with en low
meas tran i_held avg i(vmeas) from=$&held_from to=$&held_to
meas tran i_off avg i(vmeas) from=100n to=190n
meas tran still_off max v(still) from=100n to=190n
let current_ua = i_held*1e6
let off_current_na = i_off*1e9
let still_off_pct = still_off/v(vdd)[0]*100
print current_ua off_current_na still_off_pct

* charge taken from ref at each look edge of window 2, as a step on 7.7 pF
let i_ref = (v(ref_s) - v(ref))/1k
let kick_from = rise2 - 2n
let kick_mid = rise2 + 45n
let kick_to = rise2 + 150n
meas tran q_rise integ i_ref from=$&kick_from to=$&kick_mid
meas tran q_fall integ i_ref from=$&kick_mid to=$&kick_to
let ref_kick_mv = max(abs(q_rise), abs(q_fall))/7.7p*1e3
print ref_kick_mv
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
