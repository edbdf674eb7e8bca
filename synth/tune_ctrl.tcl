# tune_ctrl.tcl  synthesis of tune_ctrl to sky130_fd_sc_hd
yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_slang rtl/tune_ctrl.sv --top tune_ctrl
synth -top tune_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
stat -liberty $liberty
write_json build/tune_ctrl.json
