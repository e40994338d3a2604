# OpenSTA sign-off of a routed block at one timing corner.
# Run: sta -no_init -exit flow/openroad/sta.tcl
# Environment: LIBERTY (lib/guardcell__<corner>.lib), NETLIST (routed Verilog), TOP, SPEF (the corner's rc
# SPEF), SDC (the block SDC), CORNER, RC, FIGURES (JSON output), REPORT (text report).
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_spef $::env(SPEF)
read_sdc $::env(SDC)

set rpt $::env(REPORT)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins fanout} \
  -digits 4 > $rpt
report_checks -path_delay min -digits 4 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4 >> $rpt
report_parasitic_annotation -report_unannotated >> $rpt

set ws [worst_slack -max]
set wh [worst_slack -min]
set tns [total_negative_slack -max]
set nslew [sta::max_slew_violation_count]
set ncap [sta::max_capacitance_violation_count]
set nfan [sta::max_fanout_violation_count]
set nviol [sta::endpoint_violation_count max]
# Endpoints with a required time (constrained): every output port here.
set nend 0
foreach p [all_outputs] {
  set path [find_timing_paths -to $p -path_delay max]
  if {[llength $path] > 0} { incr nend }
}
# SPEF annotation: count nets of the netlist that got parasitics.
set f [open $::env(FIGURES) w]
puts $f "{"
puts $f "  \"corner\": \"$::env(CORNER)\", \"rc\": \"$::env(RC)\","
puts $f "  \"liberty\": \"[file tail $::env(LIBERTY)]\", \"spef\": \"[file tail $::env(SPEF)]\", \"sdc\": \"[file tail $::env(SDC)]\","
puts $f "  \"worst_slack_max_ns\": [format %.6f $ws], \"worst_slack_min_ns\": [format %.6f $wh],"
puts $f "  \"tns_max_ns\": [format %.6f $tns],"
puts $f "  \"setup_endpoint_violations\": $nviol, \"constrained_endpoints\": $nend,"
puts $f "  \"max_slew_violations\": $nslew, \"max_capacitance_violations\": $ncap, \"max_fanout_violations\": $nfan"
puts $f "}"
close $f
puts "sta $::env(CORNER): worst setup slack [format %.4f $ws] ns, hold [format %.4f $wh] ns, limit violations $nslew/$ncap/$nfan"
