* startup testbench with the amplifier offset forced against starting
.param vdd=1.8 en_dc=0
.include harness.spice
xdut   inp inn outp outn clk en ibias ready vrail vdd 0 orgmtune
vquiet vdd_t 0     0

*------------------------------------------------------------------ quiet input
vinp   inp_s 0     0
vinn   inn_s 0     0

.control
set num_threads=1
save v(vrail)

* 50 mV more |Vt| on the input device that carries sp (xinsn, as the top level
* crosses the inputs) is 33 sigma of the pair's offset, so the amplifier reads
* the sample as too large and works to hold ref and the rail at 0 V
op
let delvto_old = @m.xdut.xamp.xinsn.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xdut.xamp.xinsn.msky130_fd_pr__pfet_01v8_lvt[delvto] = delvto_old - 50m

option klu
* no tone above 1 MHz is measured here, so the step follows the truncation error
* between the clock edges, at most 2 ns (failure note 2.15)
tran 2n 6u 0 2n
let forced_offset_mv = 50
print forced_offset_mv

* settling is judged by the post script from this record
set wr_singlescale
set wr_vecnames
wrdata startup_offset.dat vrail
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
