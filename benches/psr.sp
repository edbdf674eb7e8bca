* psr testbench: supply tone at 1 MHz to the differential output after READY
.param vdd=1.8 en_dc=0 ripple=20m
.include harness.spice
xdut   inp inn outp outn clk en ibias ready vrail vdd 0 orgmtune

*------------------------------------------------------------------ supply tone
vripple vdd_t 0    sin(0 {ripple} 1meg 0 0 0)

*------------------------------------------------------------------ quiet input
vinp   inp_s 0     0
vinn   inn_s 0     0

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(ready)
option klu
* no tone above 1 MHz is measured here, so the step follows the truncation error
* between the clock edges, at most 2 ns; against 0.2 ns this moved the worst mismatch
* sample by up to 2.5 dB (failure note 2.15)
tran 2n 6.75u 0 2n
let vsupply = v(vdd)
let vout = v(outp) - v(outn)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata psr.dat vsupply vout ready
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
