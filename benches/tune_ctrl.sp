* tune_ctrl testbench: run, fast, READY and look of the synthesised cells after enable
.include ../build/tune_ctrl.spice
.include ../spice/clock_gen.spice
.include ../spice/gm_cell.spice
.include ../spice/replica.spice
.include ../spice/sc_resistor.spice
.param vdd=1.8

*------------------------------------------------------------------ supplies
vdd    vdd   0     {vdd}
vrail  vrail 0     1.27
ib     vdd   ibias 10u
rib    vdd   ibias 1meg
xbias  ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------ clock and enable
vclk   clk_s 0     pulse(0 {vdd} 12.5n 0.5n 0.5n 24.5n 50n)
rclk   clk_s clk   50
* EN falls 0.39 us after READY (1.11 us at tt with still held high), so the record
* covers the lock flag, its clear by EN and no more (failure note 2.17)
ven    en_s  0     pwl(0 0 100n 0 100.5n {vdd} 1.5u {vdd} 1.5005u 0 1.6u 0 1.6005u {vdd})
ren    en_s  en    1k

*------------------------------------------------------------------ lock detector output
vstill still_s 0   {vdd}
rstill still_s still 1k

*------------------------------------------------------------------ logic and its loads
xctrl  clk en clk_ok still run fast ready chop tune look vdd 0 tune_ctrl
xclock clk run p1 p1b p2 p2b clk_ok ibias vdd 0 clock_gen
cfast  fast  0     60f
cready ready 0     20f
ctune  tune  0     20f
clook  look  0     20f
cchop  chop  0     20f

* the replica's chopper is the load of chop; its mirrors are left unbiased
xrep   outp  outn  refp  refn  chop  0     vrail vrail vdd 0 replica
* sc_resistor loads the phases as in orgmtune; with the phases unloaded the nearer
* margin of the chopper edges read 0.15 to 0.44 ns wider at the three corners
xsc    outp  outn  p1    p1b   p2    p2b   vdd   0     sp    sn    sc_resistor
csp    sp    0     2p
csn    sn    0     2p

.control
set num_threads=1
save v(run) v(fast) v(ready) v(p1) v(p2) v(chop) v(xrep.chop_d) v(xrep.chop_db) v(xsc.p2_l) v(vdd)
* the record stops as EN returns
tran 0.2n 1.6u
let half = v(vdd)[0]/2
meas tran t_run when v(run)=$&half rise=1
meas tran t_fast when v(fast)=$&half fall=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_p1 when v(p1)=$&half rise=1
meas tran ready_off find v(ready) at=1.55u
meas tran fast_on find v(fast) at=1.55u
let run_cycles = (t_run - 100n)/50n
let fast_cycles = (t_fast - t_run)/50n
let ready_cycles = (t_ready - t_run)/50n
let first_phase_ns = (t_p1 - t_run)*1e9
let ready_cleared = ready_off lt half
let fast_restored = fast_on gt half

* the replica's delayed chopper edges against the gap between p2 and p1: both
* switch gates, chop_d and chop_db, at a rising and a falling swap, each edge after
* p2 falls and before p1 rises
meas tran ta_d when v(xrep.chop_d)=$&half rise=2
meas tran ta_db when v(xrep.chop_db)=$&half fall=2
meas tran tb_d when v(xrep.chop_d)=$&half fall=2
meas tran tb_db when v(xrep.chop_db)=$&half rise=2
let ta_first = (ta_d + ta_db - abs(ta_d - ta_db))/2
let ta_last = (ta_d + ta_db + abs(ta_d - ta_db))/2
let tb_first = (tb_d + tb_db - abs(tb_d - tb_db))/2
let tb_last = (tb_d + tb_db + abs(tb_d - tb_db))/2
let ta_before = ta_first - 10n
let tb_before = tb_first - 10n
meas tran ta_p2_fall when v(p2)=$&half fall=1 from=$&ta_before
meas tran ta_p1_rise when v(p1)=$&half rise=1 from=$&ta_before
meas tran tb_p2_fall when v(p2)=$&half fall=1 from=$&tb_before
meas tran tb_p1_rise when v(p1)=$&half rise=1 from=$&tb_before
let after_a = ta_first - ta_p2_fall
let after_b = tb_first - tb_p2_fall
let before_a = ta_p1_rise - ta_last
let before_b = tb_p1_rise - tb_last
let chop_after_p2_ns = 1e9*(after_a + after_b - abs(after_a - after_b))/2
let chop_before_p1_ns = 1e9*(before_a + before_b - abs(before_a - before_b))/2
let chop_margin_ns = (chop_after_p2_ns + chop_before_p1_ns - abs(chop_after_p2_ns - chop_before_p1_ns))/2
print run_cycles fast_cycles ready_cycles first_phase_ns ready_cleared fast_restored
print chop_after_p2_ns chop_before_p1_ns chop_margin_ns
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
