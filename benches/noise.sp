* noise testbench: differential output noise over 1 to 50 MHz, an estimate from .noise
.param vdd=1.8 en_dc={vdd}
.include harness.spice
.include orgmtune_ac.spice
xdut   inp inn outp outn clk en ibias ready vrail vdd 0 ref ref vrail orgmtune_ac
vquiet vdd_t 0     0

*------------------------------------------------------------------ input
vinp   inp_s 0     dc 0 ac 1
vinn   inn_s 0     0

*------------------------------------------------------------------ logic state
* the loop runs on sc_equiv here, so the operating point is the locked one
* once the control logic rests with fast low and READY high
.nodeset v(xdut.fast)=0 v(xdut.ready)=1.8 v(xdut.run)=1.8

.control
set num_threads=1
op
let vrail_op_v = v(vrail)
let input_cm_op_v = (v(xdut.corep) + v(xdut.coren))/2
let fast_op_v = v(xdut.fast)
print vrail_op_v input_cm_op_v fast_op_v
noise v(outp,outn) vinp dec 40 1meg 50meg
setplot noise2
let noise_uvrms = onoise_total*1e6
print noise_uvrms
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
