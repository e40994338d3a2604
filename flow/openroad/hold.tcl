# OpenSTA hold sign-off of a routed block at one hold corner (the spec's corners whose use lists "timing-hold").
# Run: sta -no_init -exit flow/openroad/hold.tcl
# Environment: LIBERTY (the corner's Liberty: lib/guardcell__<corner>.lib; more files may follow, space-separated),
# NETLIST (routed Verilog), TOP, SPEF (the SPEF of the corner's rc), SDC (the block SDC: its hold uncertainty and
# its -early derate are what the min paths use), CORNER, RC, FIGURES (JSON output), REPORT (text report).
#
# A clocked path starts at a register's clock pin or ends at a register's data pin; the registers are the instances
# whose Liberty cell has an ff or latch group (OpenSTA's all_registers: never a cell name). The worst hold slack
# over the clocked paths is the figure blockflow.py judges; with no clocked path the report says
# "no clocked path: hold not judged" (a combinational block's input-to-output paths against the virtual clock
# have no hold requirement of their own).
# An error stops the script with a non-zero exit before FIGURES is written; a warning is left in the log:
# blockflow.py hold fails the gate on either (flow/block.mk passes it the log and the exit status).
source [file join [file dirname [info script]] annotation.tcl]
foreach lib $::env(LIBERTY) { read_liberty $lib }
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_spef $::env(SPEF)
read_sdc $::env(SDC)

set regs [all_registers]
set cells [list]
foreach r $regs { lappend cells [get_name [get_lib_cells -of_objects $r]] }
set cells [lsort -unique $cells]

# every clocked endpoint once, with its worst (least) hold slack
set ends [dict create]
if {[llength $regs] > 0} {
  # each search's path ends are read before the next search (OpenSTA frees them then)
  foreach {dir pins} [list -to [all_registers -data_pins] -from [all_registers -clock_pins]] {
    foreach p [find_timing_paths -path_delay min $dir $pins -group_path_count 100000000 -endpoint_path_count 1] {
      set pin [get_full_name [$p pin]]
      set s [sta::time_sta_ui [$p slack]]
      if {![dict exists $ends $pin] || $s < [dict get $ends $pin]} { dict set ends $pin $s }
    }
  }
}
set worst ""
set worst_pin ""
dict for {pin s} $ends {
  if {$worst eq "" || $s < $worst} { set worst $s; set worst_pin $pin }
}

set rpt $::env(REPORT)
set f [open $rpt w]
puts $f "hold corner $::env(CORNER) (rc $::env(RC)): [llength $regs] registers ([join $cells {, }]),\
 [dict size $ends] clocked endpoints"
if {[dict size $ends] == 0} {
  puts $f "hold: no clocked path: hold not judged"
} else {
  puts $f "hold: worst hold slack on a clocked path [format %.4f $worst] ns at $worst_pin"
}
close $f
if {[dict size $ends] > 0} {
  report_checks -path_delay min -format full_clock_expanded -to [dict keys $ends] -digits 4 >> $rpt
}
report_checks -path_delay min -digits 4 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4 >> $rpt
# SPEF annotation: OpenSTA's report (beside the text report) and the count over every net of the netlist
set annot [gc_annotation_json $rpt.annotation]

set nslew [sta::max_slew_violation_count]
set ncap [sta::max_capacitance_violation_count]
set nfan [sta::max_fanout_violation_count]
set libs [list]
foreach lib $::env(LIBERTY) { lappend libs "\"[file tail $lib]\"" }
set f [open $::env(FIGURES) w]
puts $f "{"
puts $f "  \"corner\": \"$::env(CORNER)\", \"rc\": \"$::env(RC)\", \"check\": \"hold\","
puts $f "  \"liberty\": \[[join $libs {, }]\], \"spef\": \"[file tail $::env(SPEF)]\", \"sdc\": \"[file tail $::env(SDC)]\","
puts $f "  \"registers\": [llength $regs], \"register_cells\": \[[join [lmap c $cells {format {"%s"} $c}] {, }]\],"
puts $f "  \"clocked_endpoints\": [dict size $ends],"
if {$worst eq ""} {
  puts $f "  \"worst_hold_slack_ns\": null, \"worst_hold_endpoint\": null,"
} else {
  puts $f "  \"worst_hold_slack_ns\": [format %.6f $worst], \"worst_hold_endpoint\": [gc_json_str $worst_pin],"
}
# every clocked endpoint's hold slack: blockflow.py takes their least (flow/worst.py) and checks the figure above
set slacks [list]
dict for {pin s} $ends { lappend slacks "[gc_json_str $pin]: [format %.6f $s]" }
puts $f "  \"clocked_endpoint_slacks_ns\": {[join $slacks {, }]},"
puts $f "  \"worst_slack_min_all_ns\": [format %.6f [worst_slack -min]],"
puts $f "  \"max_slew_violations\": $nslew, \"max_capacitance_violations\": $ncap, \"max_fanout_violations\": $nfan,"
puts $f "  \"annotation\": $annot"
puts $f "}"
close $f
puts "hold $::env(CORNER): [llength $regs] registers, [dict size $ends] clocked endpoints,\
 worst hold slack [expr {$worst eq {} ? {none} : [format %.4f $worst]}]"
