* startup testbench: tuned rail from zero after enable, settling, power and input bias at READY
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 en_dc=0
.include harness.spice
xdut   inp inn outp outn clk en ibias ready vrail vdd 0 orgmtune
vquiet vdd_t 0     0

*------------------------------------------------------------------ quiet input
vinp   inp_s 0     0
vinn   inn_s 0     0

.control
set num_threads=1
save v(vrail) v(ready) v(xdut.corep) v(xdut.coren) v(vdd) i(vdd)
option klu
tran 0.2n 4.7u 0 0.2n
let half = v(vdd)[0]/2

* rail settling from the enable edge
meas tran vrail_start find v(vrail) at=99n
meas tran vrail_v avg v(vrail) from=3.7u to=4.7u
let band = 0.01*vrail_v
let miss = abs(v(vrail) - vrail_v)
meas tran t_last when miss=$&band cross=last
let settle_us = (t_last - 100.25n)*1e6

* supply power after settling, from the supply source itself
meas tran ivdd avg i(vdd) from=3.7u to=4.7u
let power_mw = -ivdd*v(vdd)[0]*1e3

* input bias at READY against its final value
meas tran t_ready when v(ready)=$&half rise=1
let input_cm = (v(xdut.corep) + v(xdut.coren))/2
meas tran input_cm_ready find input_cm at=$&t_ready
meas tran input_cm_final avg input_cm from=3.7u to=4.7u
let input_cm_error_mv = (input_cm_ready - input_cm_final)*1e3
let ready_us = t_ready*1e6
let vrail_start_mv = vrail_start*1e3
print settle_us power_mw vrail_v vrail_start_mv ready_us input_cm_error_mv
.endc
.end
