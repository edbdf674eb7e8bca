* pass_device testbench: drop at 3.5 mA with the gate at 0.2 V, and rail with en low
.include ../spice/gm_cell.spice
.include ../spice/pass_device.spice
.param vdd=1.8

*------------------------------------------------------------------ supplies
vdd    vdd    0      {vdd}
vpass  vdd    vdd_p  0
ven    en_s   0      {vdd}
ren    en_s   en     1k

*------------------------------------------------------------------ gate drive
* 1 Mohm stands in for the amplifier output, so the internal pull-up wins with en low
vgate  gate_s 0      0.2
rgate  gate_s gate   1meg

*------------------------------------------------------------------ rail load
* nine terminated gm cells plus a bench sink, swept so the pass current crosses 3.5 mA
xr1    t1a    t1b    t1b    t1a    vrail  vrail  0      gm_cell
xr2    t2a    t2b    t2b    t2a    vrail  vrail  0      gm_cell
xr3    t3a    t3b    t3b    t3a    vrail  vrail  0      gm_cell
xr4    t4a    t4b    t4b    t4a    vrail  vrail  0      gm_cell
xr5    t5a    t5b    t5b    t5a    vrail  vrail  0      gm_cell
xr6    t6a    t6b    t6b    t6a    vrail  vrail  0      gm_cell
xr7    t7a    t7b    t7b    t7a    vrail  vrail  0      gm_cell
xr8    t8a    t8b    t8b    t8a    vrail  vrail  0      gm_cell
xr9    t9a    t9b    t9b    t9a    vrail  vrail  0      gm_cell
iload  vrail  0      0
cw_vrail vrail 0     200f

*------------------------------------------------------------------ pass device
xdut   gate   vrail  en     vdd_p  0      pass_device

.control
set num_threads=1
save vdd vrail gate vpass#branch

dc iload -20m 3.5m 20u
let ipass = i(vpass)
let drop = v(vdd)-v(vrail)
meas dc drop_v find drop when ipass=3.5m
print drop_v

alter ven dc = 0
alter iload dc = 0
op
let vrail_off_v = v(vrail)
let gate_off_v = v(gate)
print vrail_off_v gate_off_v
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
