# Routed timing at one corner

set corner $::env(TC_SEARCH_CORNER)
set results $::env(TC_SEARCH_RESULTS)
set out $::env(TC_SEARCH_TIMING)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane
array set library {slow ss_100C_1v60 fast ff_n40C_1v95}
array set extraction {slow max fast min}

# Load the routed design
read_liberty $liberty/sky130_fd_sc_hd__$library($corner).lib
read_db $results/6_final.odb

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.$extraction($corner).calibre
write_spef $out/$corner.spef

# Read the constraints, then the parasitics again so that the port loads count
set ::clock_tree_built 1
read_sdc $::env(TC_SEARCH_SDC)
read_spef $out/$corner.spef

# Refuse unconstrained or unclocked logic
check_setup -verbose > $out/$corner.check
if {[file size $out/$corner.check] > 0} {
  error "check_setup found problems at $corner, see $out/$corner.check"
}

# Report paths
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance} > $out/$corner.setup
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance} > $out/$corner.hold

# Write the worst slacks in ns
# A slack above a second is the timer's infinity, which means nothing was timed.
set file [open $out/$corner.slack w]
foreach {name side} {setup max hold min} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1.0} {
    error "no $name path was timed at $corner"
  }
  puts $file [format "%s %.3f" $name [expr {$slack * 1e9}]]
}
close $file
