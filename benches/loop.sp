* loop testbench: phase margin of the rail loop, injection at the pass gate, sc_equiv in place
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 en_dc={vdd}
.include harness.spice
.include orgmtune_ac.spice
vquiet vdd_t 0     0

*------------------------------------------------------------------ loop break
* series injection: the pass gate is about 75 times the amplifier's output impedance
* near crossover, so -v(gate_amp)/v(gate) is the loop gain
xdut   inp inn outp outn clk en ibias ready vrail vdd 0 gate_amp gate orgmtune_ac
vinj   gate  gate_amp dc 0 ac 1

*------------------------------------------------------------------ quiet input
vinp   inp_s 0     0
vinn   inn_s 0     0

*------------------------------------------------------------------ logic state
.nodeset v(xdut.fast)=0 v(xdut.ready)=1.8 v(xdut.run)=1.8

.control
set num_threads=1
op
let vrail_op_v = v(vrail)
let fast_op_v = v(xdut.fast)
print vrail_op_v fast_op_v
ac dec 40 1k 100meg
let loop_gain = -v(gate_amp)/v(gate)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db find gain_db at=1k
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=$&ugf
let ugf_mhz = ugf/1e6
let pm_ac_deg = 180 + phase_ugf

* the switched capacitor adds a sample delay of half a clock period (25 ns)
let pm_deg = pm_ac_deg - 360*ugf*25n
print dc_gain_db ugf_mhz pm_ac_deg pm_deg
.endc
.end
