* clock_gen testbench: non-overlap gaps, and clk_ok over a clock stop
.include ../spice/clock_gen.spice
.param vdd=1.8

*------------------------------------------------------------------ supplies and bias
vdd    vdd   0     {vdd}
ib     vdd   ibias 10u
rib    vdd   ibias 1meg
xbias  ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------ clock and run
* ten periods, CLK held low from 0.5 to 1.3 us, then running again
* one PWL source, because a pulse train with a pulse count can stop the transient
* at a period boundary after its last pulse
vclk   clk_s 0     pwl(
+ 0n 0
+ 24.75n 0  25.25n {vdd}  49.75n {vdd}  50.25n 0  74.75n 0  75.25n {vdd}  99.75n {vdd}  100.25n 0
+ 124.75n 0  125.25n {vdd}  149.75n {vdd}  150.25n 0  174.75n 0  175.25n {vdd}  199.75n {vdd}  200.25n 0
+ 224.75n 0  225.25n {vdd}  249.75n {vdd}  250.25n 0  274.75n 0  275.25n {vdd}  299.75n {vdd}  300.25n 0
+ 324.75n 0  325.25n {vdd}  349.75n {vdd}  350.25n 0  374.75n 0  375.25n {vdd}  399.75n {vdd}  400.25n 0
+ 424.75n 0  425.25n {vdd}  449.75n {vdd}  450.25n 0  474.75n 0  475.25n {vdd}  499.75n {vdd}  500.25n 0
+ 1304.75n 0  1305.25n {vdd}  1329.75n {vdd}  1330.25n 0  1354.75n 0  1355.25n {vdd}  1379.75n {vdd}  1380.25n 0
+ 1404.75n 0  1405.25n {vdd}  1429.75n {vdd}  1430.25n 0  1454.75n 0  1455.25n {vdd}  1479.75n {vdd}  1480.25n 0
+ 1504.75n 0  1505.25n {vdd}  1529.75n {vdd}  1530.25n 0  1554.75n 0  1555.25n {vdd}  1579.75n {vdd}  1580.25n 0
+ 1604.75n 0  1605.25n {vdd}  1629.75n {vdd}  1630.25n 0  1654.75n 0  1655.25n {vdd}  1679.75n {vdd}  1680.25n 0
+ 1704.75n 0  1705.25n {vdd}  1729.75n {vdd}  1730.25n 0  1754.75n 0  1755.25n {vdd}  1779.75n {vdd}  1780.25n 0
+ 1804.75n 0  1805.25n {vdd}  1829.75n {vdd}  1830.25n 0  1854.75n 0  1855.25n {vdd}  1879.75n {vdd}  1880.25n 0
+ 1904.75n 0  1905.25n {vdd}  1929.75n {vdd}  1930.25n 0  1954.75n 0  1955.25n {vdd}  1979.75n {vdd}  1980.25n 0
+ 2000n 0
+ )
rclk   clk_s clk   50
vrun   run_s 0     pwl(0 0 110n 0 110.5n {vdd})
rrun   run_s run   1k

*------------------------------------------------------------------ dut and its loads
xdut   clk run p1 p1b p2 p2b clk_ok ibias vdd 0 clock_gen
cl1    p1     0    0.3p
cl1b   p1b    0    0.3p
cl2    p2     0    0.3p
cl2b   p2b    0    0.3p
clok   clk_ok 0    20f

.control
set num_threads=1
save p1 p2 vdd clk_ok xdut.det
tran 20p 2u
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*0.9

* phase gaps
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

* missing-clock detector; the last edge before the stop is at 500 ns
meas tran ok_first when v(clk_ok)=$&half rise=1
meas tran ok_running min v(clk_ok) from=200n to=500n
meas tran det_running max v(xdut.det) from=200n to=500n
meas tran ok_lost when v(clk_ok)=$&half fall=1 td=500n
meas tran ok_back when v(clk_ok)=$&half rise=1 td=1.3u
let clk_ok_start_ns = (ok_first - 25n)*1e9
let clk_ok_running_v = ok_running
let det_running_v = det_running
let clk_ok_loss_ns = (ok_lost - 500n)*1e9
let clk_ok_return_ns = (ok_back - 1.305u)*1e9
print clk_ok_start_ns clk_ok_running_v det_running_v clk_ok_loss_ns clk_ok_return_ns
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
