#------------------------------------------------------------------------------
# time_corner.tcl  worst slacks of the routed block at one corner
#------------------------------------------------------------------------------
foreach name {LIBERTY ODB SPEF SDC} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    puts stderr "time_corner: $name is not set or names no file"
    exit 1
  }
}

#---------------------------------------------------------------- design
foreach lib $::env(LIBERTY) {
  read_liberty $lib
}
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

#---------------------------------------------------------------- parasitics
read_spef $::env(SPEF)

# Drivers left out of the SPEF are accepted only where they drive nothing, such
# as the spare output of a tie cell and the dummy loads of the clock tree.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set missing 0
foreach line [split $annotation "\n"] {
  if { ![regexp {^\s+(\S+)\s*$} $line -> pin_name] } {
    continue
  }
  set net [[get_pins $pin_name] net]
  if { $net eq "NULL" } {
    continue
  }
  if { [llength [get_pins -quiet -of_objects $net]] > 1 || [llength [get_ports -quiet -of_objects $net]] > 0 } {
    puts stderr "time_corner: no parasitics for the net driven by $pin_name"
    incr missing
  }
}
if { $missing > 0 } {
  exit 1
}

#---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#---------------------------------------------------------------- slacks
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if { [string trim $problems] ne "" } {
  puts stderr $problems
  exit 1
}

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

# slack in seconds, printed in ns
puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f"  [expr {[sta::worst_slack_cmd min] * 1e9}]]
