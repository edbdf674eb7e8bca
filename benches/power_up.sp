* power_up testbench: VDD ramped from 0 in 1 us with EN tied to VDD, READY against the lock
.param vdd=1.8 en_dc=0
.include harness.spice

*------------------------------------------------------------------ supply ramp
* vquiet sits under the harness supply and takes it from 0 to vdd over 1 us
vquiet vdd_t 0     pwl(0 {-vdd} 100n {-vdd} 1.1u 0)

*------------------------------------------------------------------ dut, EN tied to VDD
xdut   inp inn outp outn clk vdd ibias ready vrail vdd 0 orgmtune

*------------------------------------------------------------------ quiet input
vinp   inp_s 0     0
vinn   inn_s 0     0

.control
set num_threads=1
save v(vrail) v(ready) v(xdut.corep) v(xdut.coren) v(vdd)
option klu
* no tone above 1 MHz is measured here, so the step follows the truncation error
* between the clock edges, at most 2 ns (failure note 2.15)
tran 2n 6u 0 2n
let final_from = 5u
let final_to = 6u
let ready_level = vecmax(v(vdd))/2

* READY against the rail and the input common mode
meas tran t_ready when v(ready)=$&ready_level rise=1
meas tran vrail_ready find v(vrail) at=$&t_ready
meas tran vrail_final avg v(vrail) from=$&final_from to=$&final_to
let input_cm = (v(xdut.corep) + v(xdut.coren))/2
meas tran input_cm_ready find input_cm at=$&t_ready
meas tran input_cm_final avg input_cm from=$&final_from to=$&final_to
let ready_us = t_ready*1e6
let rail_error_at_ready_pct = (vrail_ready/vrail_final - 1)*100
let input_cm_error_at_ready_mv = (input_cm_ready - input_cm_final)*1e3
print ready_us vrail_final rail_error_at_ready_pct input_cm_error_at_ready_mv
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
