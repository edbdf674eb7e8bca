* filter testbench: cutoff and 100 MHz attenuation from a multitone after READY
.param vdd=1.8 en_dc=0 tone=1m
.include harness.spice
xdut   inp inn outp outn clk en ibias ready vrail vdd 0 orgmtune
vquiet vdd_t 0     0

*------------------------------------------------------------------ multitone
* nine tones of 1 mV a side on a 1 MHz grid, clear of multiples of 20 MHz. At 1 mV the
* tone gains no longer move with the level, so the cutoff is the small-signal one; at
* 10 mV a side the cells compressed near the band edge and read it 0.9 to 1.8 MHz low.
* The tones start from zero at 4.5 us, after the latest READY seen (4.31 us at
* ss, 1.71 V, 85 C, one lock window later than the locked corners). Tones already
* present when fast falls leave a step on the coupling capacitors that decays
* over 4 us and leaks into every bin of the window.
vt1p   inp_s t1p   sin(0 {tone}  5meg 4.5u 0 0)
vt2p   t1p   t2p   sin(0 {tone} 35meg 4.5u 0 0)
vt3p   t2p   t3p   sin(0 {tone} 43meg 4.5u 0 0)
vt4p   t3p   t4p   sin(0 {tone} 47meg 4.5u 0 0)
vt5p   t4p   t5p   sin(0 {tone} 53meg 4.5u 0 0)
vt6p   t5p   t6p   sin(0 {tone} 57meg 4.5u 0 0)
vt7p   t6p   t7p   sin(0 {tone} 63meg 4.5u 0 0)
vt8p   t7p   t8p   sin(0 {tone} 97meg 4.5u 0 0)
vt9p   t8p   0     sin(0 {tone} 103meg 4.5u 0 0)
vt1n   inn_s t1n   sin(0 {-tone}  5meg 4.5u 0 0)
vt2n   t1n   t2n   sin(0 {-tone} 35meg 4.5u 0 0)
vt3n   t2n   t3n   sin(0 {-tone} 43meg 4.5u 0 0)
vt4n   t3n   t4n   sin(0 {-tone} 47meg 4.5u 0 0)
vt5n   t4n   t5n   sin(0 {-tone} 53meg 4.5u 0 0)
vt6n   t5n   t6n   sin(0 {-tone} 57meg 4.5u 0 0)
vt7n   t6n   t7n   sin(0 {-tone} 63meg 4.5u 0 0)
vt8n   t7n   t8n   sin(0 {-tone} 97meg 4.5u 0 0)
vt9n   t8n   0     sin(0 {-tone} 103meg 4.5u 0 0)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(ready) v(vrail)
option klu
tran 0.2n 5.75u 0 0.2n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata filter.dat vin vout ready
meas tran vrail_v avg v(vrail) from=4.75u to=5.75u
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
