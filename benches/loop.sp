* loop testbench: phase margins of the tuning and rail loops, sc_equiv in place
.param vdd=1.8 en_dc={vdd}
.include harness.spice
.include orgmtune_ac.spice
vquiet vdd_t 0     dc 0 ac 0

*------------------------------------------------------------------ loop breaks
* series injection into a gate in both loops (the regulator input pair), so the
* receiving side is far above the driving side's impedance at crossover
xdut   inp inn outp outn clk en ibias ready vrail vdd 0 ref_amp ref fb orgmtune_ac
vtune  ref   ref_amp dc 0 ac 1
vfast  fb    vrail   dc 0 ac 0

*------------------------------------------------------------------ rail impedance probe
itest  0     vrail   dc 0 ac 0

*------------------------------------------------------------------ quiet input
vinp   inp_s 0     0
vinn   inn_s 0     0

*------------------------------------------------------------------ logic state
.nodeset v(xdut.fast)=0 v(xdut.ready)=1.8 v(xdut.run)=1.8

.control
set num_threads=1
save v(vrail) v(vdd) v(ref) v(ref_amp) v(fb) v(xdut.gate) v(xdut.fast) v(xdut.sp) v(xdut.sn) v(xdut.refp) v(xdut.refn)
op
let vrail_op_v = v(vrail)
let gate_op_v = v(xdut.gate)
let fast_op_v = v(xdut.fast)

* residual at the amplifier inputs, sample less reference
let amp_error_mv = ((v(xdut.sp)-v(xdut.sn))-(v(xdut.refp)-v(xdut.refn)))*1e3
print vrail_op_v gate_op_v fast_op_v amp_error_mv

* tuning loop
ac dec 40 1k 1g
let tune_gain = -v(ref_amp)/v(ref)
let tune_db = db(tune_gain)
let tune_phase = 180/pi*cph(tune_gain)
set wr_singlescale
set wr_vecnames
wrdata loop_tune.dat tune_db tune_phase
meas ac tune_dc_db find tune_db at=1k
meas ac tune_ugf when tune_db=0 fall=1
meas ac tune_phase_ugf find tune_phase at=$&tune_ugf
let ugf_mhz = tune_ugf/1e6
let pm_ac_deg = 180 + tune_phase_ugf

* the switched capacitor adds a sample delay of half a clock period (25 ns)
let pm_deg = pm_ac_deg - 360*tune_ugf*25n
print tune_dc_db ugf_mhz pm_ac_deg pm_deg

* rail loop
alter @vtune[acmag] = 0
alter @vfast[acmag] = 1
ac dec 40 1k 1g
let fast_gain = -v(vrail)/v(fb)
let fast_db = db(fast_gain)
let fast_phase = 180/pi*cph(fast_gain)
meas ac fast_dc_db find fast_db at=1k
meas ac fast_ugf when fast_db=0 fall=1
meas ac fast_phase_ugf find fast_phase at=$&fast_ugf
let fast_ugf_mhz = fast_ugf/1e6
* the outer loop's phase can wrap the sweep by whole turns
let pm_fast_deg = 180 + fast_phase_ugf - 360*floor((180 + fast_phase_ugf)/360)
print fast_dc_db fast_ugf_mhz pm_fast_deg

* rail impedance with both loops closed
alter @vfast[acmag] = 0
alter @itest[acmag] = 1
ac dec 40 100k 100meg
let z_rail = mag(v(vrail))
meas ac z_rail_1m_ohm find z_rail at=1meg
meas ac z_rail_20m_ohm find z_rail at=20meg
print z_rail_1m_ohm z_rail_20m_ohm

* supply to rail with both loops closed
alter @itest[acmag] = 0
alter @vquiet[acmag] = 1
ac dec 40 100k 100meg
let vdd_to_rail_db = db(v(vrail)/v(vdd))
let vdd_to_ref_db = db(v(ref)/v(vdd))
meas ac vdd_to_rail_1m_db find vdd_to_rail_db at=1meg
meas ac vdd_to_rail_100k_db find vdd_to_rail_db at=100k
meas ac vdd_to_ref_1m_db find vdd_to_ref_db at=1meg
print vdd_to_rail_1m_db vdd_to_rail_100k_db vdd_to_ref_1m_db
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
