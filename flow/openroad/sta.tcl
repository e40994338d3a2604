# OpenSTA sign-off of a routed block at one timing corner.
# Run: sta -no_init -exit flow/openroad/sta.tcl
# Environment: LIBERTY (lib/guardcell__<corner>.lib), NETLIST (routed Verilog), TOP, SPEF (the corner's rc
# SPEF), SDC (the block SDC), CORNER, RC, FIGURES (JSON output), REPORT (text report).
# An error stops the script with a non-zero exit before FIGURES is written; a warning is left in the log:
# blockflow.py sta fails the gate on either (flow/block.mk passes it the log and the exit status).
source [file join [file dirname [info script]] annotation.tcl]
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
# SPEF annotation: OpenSTA's report (beside the text report) and the count over every net of the netlist
set annot [gc_annotation_json $rpt.annotation]

set ws [worst_slack -max]
set wh [worst_slack -min]
set tns [total_negative_slack -max]
set nslew [sta::max_slew_violation_count]
set ncap [sta::max_capacitance_violation_count]
set nfan [sta::max_fanout_violation_count]
set nviol [sta::endpoint_violation_count max]
# Every constrained endpoint once with its worst setup slack: blockflow.py takes their least (flow/worst.py) and
# checks it against OpenSTA's worst_slack
set ends [dict create]
foreach p [find_timing_paths -path_delay max -group_path_count 100000000 -endpoint_path_count 1] {
  set pin [get_full_name [$p pin]]
  set s [sta::time_sta_ui [$p slack]]
  if {![dict exists $ends $pin] || $s < [dict get $ends $pin]} { dict set ends $pin $s }
}
set slacks [list]
dict for {pin s} $ends { lappend slacks "[gc_json_str $pin]: [format %.6f $s]" }
set f [open $::env(FIGURES) w]
puts $f "{"
puts $f "  \"corner\": \"$::env(CORNER)\", \"rc\": \"$::env(RC)\","
puts $f "  \"liberty\": \"[file tail $::env(LIBERTY)]\", \"spef\": \"[file tail $::env(SPEF)]\", \"sdc\": \"[file tail $::env(SDC)]\","
puts $f "  \"worst_slack_max_ns\": [format %.6f $ws], \"worst_slack_min_ns\": [format %.6f $wh],"
puts $f "  \"tns_max_ns\": [format %.6f $tns],"
puts $f "  \"setup_endpoint_violations\": $nviol, \"constrained_endpoints\": [dict size $ends],"
puts $f "  \"setup_endpoint_slacks_ns\": {[join $slacks {, }]},"
puts $f "  \"max_slew_violations\": $nslew, \"max_capacitance_violations\": $ncap, \"max_fanout_violations\": $nfan,"
puts $f "  \"annotation\": $annot"
puts $f "}"
close $f
puts "sta $::env(CORNER): worst setup slack [format %.4f $ws] ns, hold [format %.4f $wh] ns, limit violations $nslew/$ncap/$nfan"
