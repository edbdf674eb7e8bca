* clock_stop testbench: CLK held low for 2 us after lock, READY, rail hold and restart
.param vdd=1.8 en_dc=0
.include harness.spice
vquiet vdd_t 0     0

*------------------------------------------------------------------ clock with a stop
* 69 periods, so the last edge falls at 3.4375 us, after READY; edges return at 5.4625 us
vstop1 clks_a 0      pulse(0 {vdd} 12.5n 0.5n 0.5n 24.5n 50n 69)
vstop2 clks_s clks_a pulse(0 {vdd} 5.4625u 0.5n 0.5n 24.5n 50n)
rstop  clks_s clks   50
xdut   inp inn outp outn clks en ibias ready vrail vdd 0 orgmtune

*------------------------------------------------------------------ quiet input
vinp   inp_s 0     0
vinn   inn_s 0     0

.control
set num_threads=1
save v(vrail) v(ready) v(vdd) v(xdut.run)
option klu
tran 0.2n 6.8u 0 0.2n
let half = v(vdd)[0]/2
let stop = 3.4375u
let back = 5.4625u

* lock before the stop
meas tran t_ready when v(ready)=$&half rise=1
meas tran vrail_lock avg v(vrail) from=2.9u to=3.4u
let ready_before_stop = t_ready lt stop

* READY falls and the rail holds while the clock is away
meas tran t_drop when v(ready)=$&half fall=1 td=$&stop
meas tran vrail_high max v(vrail) from=$&stop to=6.8u
meas tran vrail_low min v(vrail) from=$&stop to=6.8u
let ready_drop_us = (t_drop - stop)*1e6
let rail_hold_high_pct = (vrail_high/vrail_lock - 1)*100
let rail_hold_low_pct = (vrail_low/vrail_lock - 1)*100

* restart once the clock is back: the loop runs again and the rail stays locked
meas tran t_run_again when v(xdut.run)=$&half rise=1 td=$&back
meas tran vrail_end avg v(vrail) from=6.3u to=6.8u
let run_again_us = (t_run_again - back)*1e6
let rail_end_pct = (vrail_end/vrail_lock - 1)*100
print vrail_lock ready_before_stop ready_drop_us rail_hold_high_pct rail_hold_low_pct run_again_us rail_end_pct
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
