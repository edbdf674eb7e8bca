* filter_core testbench: passband gain, cutoff and 100 MHz attenuation through input_bias
.include ../spice/gm_cell.spice
.include ../spice/input_bias.spice
.include ../spice/filter_core.spice
.param vrail_tt=1.25

*------------------------------------------------------------------ supplies
vrail  vrail_s 0     {vrail_tt}
rrail  vrail_s vrail 0.1
vfast  fast   0      0

*------------------------------------------------------------------ differential source
vinp   sinp   0      dc 0 ac 0.5
vinn   sinn   0      dc 0 ac 0.5 180
rsp    sinp   inp    50
rsn    sinn   inn    50

*------------------------------------------------------------------ dut and load
xbias  inp    inn    corep  coren  fast   vrail  0      input_bias
xcore  corep  coren  outp   outn   vrail  vrail  0      filter_core
clp    outp   0      250f
cln    outn   0      250f

.control
set num_threads=1
save vrail vrail#branch corep coren outp outn inp inn xcore.n1p xcore.n1n xcore.n2p xcore.n2n

*------------------------------------------------------------------ operating point
op
let core_in_cm = (v(corep)+v(coren))/2
let half_rail = v(vrail)/2
let core_node_cm = (v(xcore.n1p)+v(xcore.n1n)+v(xcore.n2p)+v(xcore.n2n)+v(outp)+v(outn))/6
let out_vod_mv = (v(outp)-v(outn))*1e3
let rail_ma = -i(vrail)*1e3
print half_rail core_in_cm core_node_cm out_vod_mv rail_ma

*------------------------------------------------------------------ response
ac dec 100 1meg 300meg
let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac pass_db find gain_db at=5meg
let corner_db = pass_db-3
meas ac f3db when gain_db=$&corner_db fall=1
meas ac level_100m_db find gain_db at=100meg
let cutoff_mhz = f3db/1e6
let atten_100m_db = pass_db-level_100m_db
print pass_db cutoff_mhz atten_100m_db
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
