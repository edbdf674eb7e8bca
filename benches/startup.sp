* startup testbench: tuned rail from zero after enable, settling, power and input bias at READY
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8 sc_equivalent=0 en_dc=0
vquiet vdd_t 0     0

*------------------------------------------------------------------ quiet input
vinp   inp_s 0     0
vinn   inn_s 0     0

.control
set num_threads=1
save v(vrail) v(ready) v(xdut.corep) v(xdut.coren) v(vdd) i(vdd)
tran 0.1n 5.8u 0 0.1n
let half = v(vdd)[0]/2

* rail settling from the enable edge
meas tran vrail_start find v(vrail) at=99n
meas tran vrail_v avg v(vrail) from=4.8u to=5.8u
let band = 0.01*vrail_v
let miss = abs(v(vrail) - vrail_v)
meas tran t_last when miss=$&band cross=last
let settle_us = (t_last - 100.25n)*1e6

* supply power after settling, from the supply source itself
meas tran ivdd avg i(vdd) from=4.8u to=5.8u
let power_mw = -ivdd*v(vdd)[0]*1e3

* input bias at READY against its final value
meas tran t_ready when v(ready)=$&half rise=1
let input_cm = (v(xdut.corep) + v(xdut.coren))/2
meas tran input_cm_ready find input_cm at=$&t_ready
meas tran input_cm_final avg input_cm from=4.8u to=5.8u
let input_cm_error_mv = (input_cm_ready - input_cm_final)*1e3
let ready_us = t_ready*1e6
let vrail_start_mv = vrail_start*1e3
print settle_us power_mw vrail_v vrail_start_mv ready_us input_cm_error_mv
.endc
.end
