* im3 testbench: two tones at 10 and 11 MHz of 150 mVpp differential each after READY
.param vdd=1.8 en_dc=0 tone=37.5m
.include harness.spice
xdut   inp inn outp outn clk en ibias ready vrail vdd 0 orgmtune
vquiet vdd_t 0     0

*------------------------------------------------------------------ two tones
* 75 mV peak differential a tone, started from zero at 4.5 us, after the latest
* READY seen at the corners and crossings (4.31 us)
vt1p   inp_s t1p   sin(0 {tone}  10meg 4.5u 0 0)
vt2p   t1p   0     sin(0 {tone}  11meg 4.5u 0 0)
vt1n   inn_s t1n   sin(0 {-tone} 10meg 4.5u 0 0)
vt2n   t1n   0     sin(0 {-tone} 11meg 4.5u 0 0)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(ready)
option klu
tran 0.2n 5.75u 0 0.2n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata im3.dat vin vout ready
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
