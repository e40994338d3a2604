# OpenSTA side of the block's STA-against-SPICE check (flow/blockspice.py writes the environment and reads FIGURES).
# Run: sta -no_init -exit flow/openroad/blockspice_sta.tcl
# Environment: LIBERTY (the corner's Liberty), NETLIST (routed Verilog), TOP, SPEF (the corner's rc), SDC (the block
# SDC, read as it is), DRIVING_CELL and DRIVING_PIN (the SDC's), DRIVER_TRANSITION (ns: the input transition at the
# driving cell, the same ramp ngspice drives), OUTPUTS (the output ports), FIGURES (JSON output), REPORTS (folder for
# the text reports).
# For every output and end edge: the worst max path (report_checks -rise_to/-fall_to), its pins and their edges, its
# data arrival with the SDC's derates and, after unset_timing_derate, the arrival of the same path (same pins, same
# edges) without them; also the arrival of that worst path under the SDC as read (driver input transition 0).
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_spef $::env(SPEF)
read_sdc $::env(SDC)

proc ns {s} { return [format %.6f [expr {$s * 1e9}]] }
proc q {s} { return "\"$s\"" }

# The pins of a path with their edges and arrival times (ns), read from report_checks' full format (a Path has no
# per-pin edge accessor): a line "<numbers> <time> ^|v <pin> (<cell> | in | out)" per pin; the clock and external
# delay lines name no pin.
proc path_pins {file} {
  set f [open $file r]
  set text [read $f]
  close $f
  set out {}
  foreach line [split $text "\n"] {
    if {[regexp {^\s*(?:[-0-9.e+]+\s+)*([-0-9.e+]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$} $line -> t edge pin cell]} {
      lappend out [list $pin [expr {$edge eq "^" ? "rise" : "fall"}] $t]
    }
  }
  return $out
}

proc pins_edges {pins} {
  set out {}
  foreach p $pins { lappend out [lrange $p 0 1] }
  return $out
}

proc object_of {pin} {
  set p [get_pins -quiet $pin]
  if {[llength $p] == 0} { set p [get_ports $pin] }
  return $p
}

# the block's output ports (all_outputs would hold the power inouts too)
set outs $::env(OUTPUTS)

# under the SDC as read: no input transition at the driving cell (OpenSTA takes 0)
set sdc_arrival [dict create]
foreach out $outs {
  foreach rf {rise fall} {
    set pe [find_timing_paths -${rf}_to [get_ports $out] -path_delay max]
    if {[llength $pe] > 0} { dict set sdc_arrival "$out $rf" [ns [$pe data_arrival_time]] }
  }
}

# the same ramp as ngspice's at the driving cell's input
set tr $::env(DRIVER_TRANSITION)
set_driving_cell -lib_cell $::env(DRIVING_CELL) -pin $::env(DRIVING_PIN) \
  -input_transition_rise $tr -input_transition_fall $tr [all_inputs]

set paths {}
set k 0
foreach out $outs {
  foreach rf {rise fall} {
    incr k
    set pe [find_timing_paths -${rf}_to [get_ports $out] -path_delay max]
    if {[llength $pe] == 0} {
      lappend paths [list $out $rf {} {} {}]
      continue
    }
    # read the PathEnd before report_checks, which searches again and frees it
    set names {}
    foreach pe_pin [lreverse [[$pe path] pins]] { lappend names [get_full_name $pe_pin] }
    set arr [ns [$pe data_arrival_time]]
    set rpt [file join $::env(REPORTS) "path${k}_derated.rpt"]
    report_checks -path_delay max -${rf}_to [get_ports $out] -format full -fields {slew cap input_pins} \
      -digits 6 > $rpt
    set pins [path_pins $rpt]
    if {$names ne [lmap p $pins {lindex $p 0}]} { error "the report's pins differ from the path's: $names" }
    lappend paths [list $out $rf $pins $arr]
  }
}

# the same paths without the derates
unset_timing_derate
set rows {}
set k 0
foreach p $paths {
  lassign $p out rf pins arr
  incr k
  set row "\"output\": [q $out], \"edge\": [q $rf]"
  if {$pins eq {}} {
    lappend rows "{$row, \"path\": false}"
    continue
  }
  lassign [lindex $pins 0] start sedge
  set args [list -${sedge}_from [object_of $start]]
  foreach pe [lrange $pins 1 end-1] {
    lassign $pe name edge -
    lappend args -${edge}_through [object_of $name]
  }
  lappend args -${rf}_to [get_ports $out]
  set pe0 [find_timing_paths {*}$args -path_delay max]
  if {[llength $pe0] == 0} { error "no path without the derates through the derated path's pins ($out $rf)" }
  set arr0 [ns [$pe0 data_arrival_time]]
  report_checks {*}$args -path_delay max -format full -fields {slew cap input_pins} -digits 6 \
    > [file join $::env(REPORTS) "path${k}_plain.rpt"]
  set plain_pins [path_pins [file join $::env(REPORTS) "path${k}_plain.rpt"]]
  if {[pins_edges $plain_pins] ne [pins_edges $pins]} {
    error "the path without the derates differs from the derated one ($out $rf)"
  }
  set plist {}
  foreach d $pins d0 $plain_pins {
    lassign $d name edge a
    lassign $d0 - - a0
    set s0 [get_property [object_of $name] slew_max_$edge]
    lappend plist "{\"pin\": [q $name], \"edge\": [q $edge], \"arrival_derated_ns\": $a, \"arrival_ns\": $a0,\
      \"slew_ns\": $s0}"
  }
  append row ", \"path\": true, \"arrival_derated_ns\": $arr, \"arrival_ns\": $arr0"
  append row ", \"arrival_sdc_as_read_derated_ns\": [dict get $sdc_arrival "$out $rf"]"
  append row ", \"report\": [q path${k}_derated.rpt], \"pins\": \[[join $plist {, }]\]"
  lappend rows "{$row}"
}
set f [open $::env(FIGURES) w]
puts $f "\{\"liberty\": [q $::env(LIBERTY)], \"spef\": [q $::env(SPEF)], \"sdc\": [q $::env(SDC)],"
puts $f " \"driver_input_transition_ns\": $tr, \"paths\": \[\n  [join $rows ",\n  "]\n\]\}"
close $f
puts "blockspice_sta $::env(TOP): [llength $rows] paths"
