* gm_cell testbench: differential DC gain Ao at a unit gm of 1.6 mS
.include ../spice/gm_cell.spice

.param vrail_start=1.25

*------------------------------------------------------------------ rail
vrail  vrail  0      {vrail_start}
rrail  vrail  rail   0.1
cw_rail rail  0      20f

*------------------------------------------------------------------ unit gm probe
* unit inverter at its own trip point, gate moved by +/-1 mV, drain held at the trip point
xnt    trip   trip   0      0      sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpt    trip   trip   rail   rail   sky130_fd_pr__pfet_01v8_lvt  w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
egup   gup    0      trip   0      1
vgup   gupd   gup    1m
egdn   gdn    0      trip   0      1
vgdn   gdnd   gdn    -1m
edup   dup    0      trip   0      1
vdup   dup    dupd   0
eddn   ddn    0      trip   0      1
vddn   ddn    ddnd   0
xnup   dupd   gupd   0      0      sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpup   dupd   gupd   rail   rail   sky130_fd_pr__pfet_01v8_lvt  w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xndn   ddnd   gdnd   0      0      sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpdn   ddnd   gdnd   rail   rail   sky130_fd_pr__pfet_01v8_lvt  w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

*------------------------------------------------------------------ input at the trip point
einp   sinp   0      trip   0      1
vinp   sinp   ainp   dc 0 ac 0.5
rinp   ainp   inp    50
einn   sinn   0      trip   0      1
vinn   sinn   ainn   dc 0 ac 0.5 180
rinn   ainn   inn    50

*------------------------------------------------------------------ cell and its load
xdut   inp    inn    outp   outn   rail   rail   0      gm_cell
xload  outp   outn   loadp  loadn  rail   rail   0      gm_cell
cw_outp outp  0      10f
cw_outn outn  0      10f
cw_loadp loadp 0     10f
cw_loadn loadn 0     10f

.control
set num_threads=1

* rail for a unit gm of 1.6 mS
dc vrail 0.9 1.7 0.005
let gm_ms = (i(vdup)-i(vddn))/2m*1e3
meas dc vrail_gm when gm_ms=1.6
if vrail_gm > 0.5
  alter vrail dc = $&vrail_gm
else
  echo vrail_search_failed = 1
  quit 1
end

echo vrail_v = $&vrail_gm
op
let trip_v = v(trip)
let out_cm = (v(outp)+v(outn))/2
let load_cm = (v(loadp)+v(loadn))/2
let load_vod = v(loadp)-v(loadn)
print trip_v
print out_cm
print load_cm
print load_vod
let out_cm_error_mv = (out_cm-trip_v)*1e3
print out_cm_error_mv

ac dec 20 1k 10g
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain_db = db(gain)
let gain_re = real(gain)
meas ac ao_db find gain_db at=1k
meas ac ao_re find gain_re at=1k
let corner_db = ao_db-3
meas ac pole_hz when gain_db=corner_db
meas ac unity_hz when gain_db=0
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
