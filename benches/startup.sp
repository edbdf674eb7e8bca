* startup testbench: tuned rail from zero after enable, settling, power and input bias at READY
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

* enable at 100.25 ns; the record runs 0.9 us past the 5 us settling limit
* no tone above 1 MHz is measured here, so the step follows the truncation error
* between the clock edges, at most 2 ns (failure note 2.15)
tran 2n 6u 0 2n
let half = v(vdd)[0]/2
let final_from = 5.2u
let final_to = 6u

* settling is judged by the post script from this record
set wr_singlescale
set wr_vecnames
wrdata startup.dat vrail ready

* supply power after settling, from the supply source itself
meas tran ivdd avg i(vdd) from=$&final_from to=$&final_to
let power_mw = -ivdd*v(vdd)[0]*1e3

* input bias at READY against its final value
meas tran t_ready when v(ready)=$&half rise=1
let input_cm = (v(xdut.corep) + v(xdut.coren))/2
meas tran input_cm_ready find input_cm at=$&t_ready
meas tran input_cm_final avg input_cm from=$&final_from to=$&final_to
let input_cm_error_mv = (input_cm_ready - input_cm_final)*1e3
let ready_us = t_ready*1e6
print power_mw ready_us input_cm_error_mv
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
