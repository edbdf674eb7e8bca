* en_restart testbench: EN low for 0.5 us after lock, overshoot and relock
.param vdd=1.8 en_dc=0
.include harness.spice
vquiet vdd_t 0     0

*------------------------------------------------------------------ enable with a gap
* EN rises at 100 ns, falls at 3 us and rises again at 3.5 us
venr   enr_s 0     pwl(0 0 100n 0 100.5n {vdd} 3u {vdd} 3.0005u 0 3.5u 0 3.5005u {vdd})
renr   enr_s enr   1k
xdut   inp inn outp outn clk enr ibias ready vrail vdd 0 orgmtune

*------------------------------------------------------------------ quiet input
vinp   inp_s 0     0
vinn   inn_s 0     0

.control
set num_threads=1
save v(vrail)
option klu
* no tone above 1 MHz is measured here, so the step follows the truncation error
* between the clock edges, at most 2 ns (failure note 2.15)
tran 2n 7u 0 2n
let restart = 3.50025u

* lock before the gap
meas tran vrail_lock avg v(vrail) from=2.5u to=3u

* overshoot over the restart
meas tran vrail_peak max v(vrail) from=$&restart to=7u
let restart_overshoot_pct = (vrail_peak/vrail_lock - 1)*100

* relock: last exit from 1 % of the earlier lock; the rail must stay inside over
* the last 0.5 us, or the figure is set past any limit
let miss = abs(v(vrail) - vrail_lock) - 0.01*vrail_lock
meas tran miss_end max miss from=6.5u to=7u
meas tran t_last when miss=0 cross=last
let relock_us = (t_last - restart)*1e6
if miss_end > 0
  let relock_us = 99
end
print vrail_lock restart_overshoot_pct relock_us
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
