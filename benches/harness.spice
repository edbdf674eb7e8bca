*------------------------------------------------------------------------------
* harness.spice  supplies, clock, enable and loads of the whole circuit
*------------------------------------------------------------------------------
.include ../spice/gm_cell.spice
.include ../spice/filter_core.spice
.include ../spice/input_bias.spice
.include ../spice/replica.spice
.include ../spice/sc_resistor.spice
.include ../spice/sc_equiv.spice
.include ../spice/clock_gen.spice
.include ../spice/error_amp.spice
.include ../spice/rail_regulator.spice
.include ../spice/pass_device.spice
.include ../spice/lock_detect.spice
.include ../build/tune_ctrl.spice
.include ../spice/orgmtune.spice

*------------------------------------------------------------------ supplies and bias
* vdd_s carries any supply tone; 0.2 ohm stands for the package and grid
vdd    vdd_s vdd_t {vdd}
rvdd   vdd_s vdd   0.2
* 10 uA beside 1 Mohm to VDD: the pin takes 10 uA plus (VDD - V(ibias))/1 Mohm, 11.0 uA at tt
ib     vdd   ibias 10u
rib    vdd   ibias 1meg

*------------------------------------------------------------------ clock and enable
vclk   clk_s 0     pulse(0 {vdd} 12.5n 0.5n 0.5n 24.5n 50n)
rclk   clk_s clk   50
ven    en_s  0     pwl(0 {en_dc} 100n {en_dc} 100.5n {vdd})
ren    en_s  en    1k

*------------------------------------------------------------------ input source
rsp    inp_s inp   50
rsn    inn_s inn   50

*------------------------------------------------------------------ output loads
clp    outp  0     250f
cln    outn  0     250f
