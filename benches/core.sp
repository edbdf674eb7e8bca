* core testbench: extracted core's cutoff on the rail that the locked loop sets
.param vdd=1.8 en_dc=0

.include harness.spice
xdut   inp inn outp outn clk en ibias ready vrail vdd 0 orgmtune
vquiet vdd_t 0     0

*------------------------------------------------------------------ quiet input
vinp   inp_s 0     0
vinn   inn_s 0     0

*------------------------------------------------------------------ second core
* Its bench rail stays at 0 V through the transient and takes the locked rail
* before the .ac, so the loop never sees this copy.
vbench brail_s 0   0
rbench brail_s brail 0.1
vfast  fast2 0     0
v2p    s2p   0     dc 0 ac 0.5
v2n    s2n   0     dc 0 ac 0.5 180
r2p    s2p   in2p  50
r2n    s2n   in2n  50
xbias2 in2p  in2n  c2p   c2n   fast2 brail 0     input_bias
xcore2 c2p   c2n   o2p   o2n   brail brail 0     filter_core
cl2p   o2p   0     250f
cl2n   o2n   0     250f

.control
set num_threads=1
save v(vrail) v(ready) v(o2p) v(o2n) v(in2p) v(in2n)
option klu

*------------------------------------------------------------------ lock
tran 1n 4u 0 2n
meas tran vrail_lock_v avg v(vrail) from=3.5u to=4u
meas tran vrail_first_v avg v(vrail) from=3.5u to=3.75u
meas tran vrail_last_v avg v(vrail) from=3.75u to=4u
meas tran ready_v find v(ready) at=3.99u
let lock_drift_pct = 100*(vrail_last_v-vrail_first_v)/vrail_lock_v
print vrail_lock_v lock_drift_pct ready_v

*------------------------------------------------------------------ response on the locked rail
alter vbench dc = $&vrail_lock_v
ac dec 100 1meg 300meg
let gain_db = db((v(o2p)-v(o2n))/(v(in2p)-v(in2n)))
set wr_singlescale
set wr_vecnames
wrdata core_ac.dat gain_db
meas ac passband_db find gain_db at=5meg
let corner_db = passband_db-3
meas ac f3db when gain_db=$&corner_db fall=1
meas ac level_100m_db find gain_db at=100meg
let cutoff_mhz = f3db/1e6
let atten_100m_db = passband_db-level_100m_db
print cutoff_mhz passband_db atten_100m_db
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
