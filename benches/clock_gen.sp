* clock_gen testbench: non-overlap gaps of the two phases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clock_gen.spice
.param vdd=1.8

*------------------------------------------------------------------ supplies
vdd    vdd   0     {vdd}

*------------------------------------------------------------------ clock and run
vclk   clk_s 0     pulse(0 {vdd} 24.75n 0.5n 0.5n 24.5n 50n)
rclk   clk_s clk   50
vrun   run_s 0     pwl(0 0 110n 0 110.5n {vdd})
rrun   run_s run   1k

*------------------------------------------------------------------ dut and switch-gate loads
xdut   clk run p1 p1b p2 p2b vdd 0 clock_gen
cl1    p1    0     0.3p
cl1b   p1b   0     0.3p
cl2    p2    0     0.3p
cl2b   p2b   0     0.3p

.control
set num_threads=1
save p1 p2 p1b p2b vdd
tran 20p 400n
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*0.9
meas tran p1_fall when v(p1)=$&half fall=1 td=300n
meas tran p2_rise when v(p2)=$&half rise=1 td=$&p1_fall
meas tran p2_fall when v(p2)=$&half fall=1 td=$&p2_rise
meas tran p1_rise_t when v(p1)=$&half rise=1 td=$&p2_fall
let gap12 = p2_rise - p1_fall
let gap21 = p1_rise_t - p2_fall
meas tran p1_rise trig v(p1) val=$&low rise=1 td=$&p2_fall targ v(p1) val=$&high rise=1 td=$&p2_fall
meas tran p1_high trig v(p1) val=$&half rise=1 targ v(p1) val=$&half fall=1
let gap_min_ns = min(gap12, gap21)*1e9
let edge_ns = p1_rise*1e9
let first_high_ns = p1_high*1e9
print gap_min_ns edge_ns first_high_ns
.endc
.end
