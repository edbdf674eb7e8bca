* filter testbench: cutoff and 100 MHz attenuation from a multitone after READY
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8 sc_equivalent=0 en_dc=0 tone=10m
vquiet vdd_t 0     0

*------------------------------------------------------------------ multitone
* nine tones of 10 mV a side on a 0.5 MHz grid, quadratic phases for a low crest factor
vt1p   inp_s t1p   sin(0 {tone}  5.5meg 0 0 0)
vt2p   t1p   t2p   sin(0 {tone} 35.5meg 0 0 20)
vt3p   t2p   t3p   sin(0 {tone} 43.5meg 0 0 80)
vt4p   t3p   t4p   sin(0 {tone} 47.5meg 0 0 180)
vt5p   t4p   t5p   sin(0 {tone} 52.5meg 0 0 320)
vt6p   t5p   t6p   sin(0 {tone} 56.5meg 0 0 500)
vt7p   t6p   t7p   sin(0 {tone} 63.5meg 0 0 720)
vt8p   t7p   t8p   sin(0 {tone} 96.5meg 0 0 980)
vt9p   t8p   0     sin(0 {tone} 103.5meg 0 0 1280)
vt1n   inn_s t1n   sin(0 {-tone}  5.5meg 0 0 0)
vt2n   t1n   t2n   sin(0 {-tone} 35.5meg 0 0 20)
vt3n   t2n   t3n   sin(0 {-tone} 43.5meg 0 0 80)
vt4n   t3n   t4n   sin(0 {-tone} 47.5meg 0 0 180)
vt5n   t4n   t5n   sin(0 {-tone} 52.5meg 0 0 320)
vt6n   t5n   t6n   sin(0 {-tone} 56.5meg 0 0 500)
vt7n   t6n   t7n   sin(0 {-tone} 63.5meg 0 0 720)
vt8n   t7n   t8n   sin(0 {-tone} 96.5meg 0 0 980)
vt9n   t8n   0     sin(0 {-tone} 103.5meg 0 0 1280)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(ready) v(vrail)
tran 0.1n 5.8u 0 0.1n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata filter.dat vin vout ready
meas tran vrail_v avg v(vrail) from=4.8u to=5.8u
.endc
.end
