# OpenSTA on one chain of cells at one corner (flow/chains.py writes the netlist and the SDC).
# Run: sta -no_init -exit flow/openroad/chains_sta.tcl
# Environment: LIBERTY (guardcell__<corner>.lib), NETLIST (the chain's Verilog), TOP, SDC (clock, zero input and
# output delays, the driving cell, the loads), INPUT (the chain's input port), OUTPUTS (its output ports),
# STATES (side-port levels per state: "b1=0 b2=1;b1=1 b2=1", "-" for a state without side ports), FIGURES (JSON output).
# For every state, input edge and output: the path's arrival at the output (ns: the input delay is 0, so it is the
# path delay, the driving cell's load-dependent delay included), its edge there, the arrival and slew at the first
# load pin of the input net (that driving-cell delay alone) and the slew at the output.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)

set in [get_ports $::env(INPUT)]
set rows {}
foreach state [split $::env(STATES) ";"] {
  set sides {}
  foreach kv [split [string trim $state]] {
    if {$kv eq "" || $kv eq "-"} { continue }
    lassign [split $kv "="] port level
    set_case_analysis $level [get_ports $port]
    lappend sides "\"$port\": $level"
  }
  foreach rf {rise fall} {
    foreach out $::env(OUTPUTS) {
      set pe [find_timing_paths -${rf}_from $in -to [get_ports $out] -path_delay max]
      set row "\"state\": {[join $sides {, }]}, \"input_edge\": \"$rf\", \"output\": \"$out\""
      if {[llength $pe] == 0} {
        lappend rows "{$row, \"path\": false}"
        continue
      }
      set path [$pe path]
      # pins from the end back to the input port: the one before the port is the first load pin
      set pins [$path pins]
      set load_pin [lindex $pins end-1]
      set oedge [expr {[$path edge] eq "^" ? "rise" : "fall"}]
      set arr_ns [expr {[$pe data_arrival_time] * 1e9}]
      append row ", \"path\": true, \"output_edge\": \"$oedge\", \"arrival_ns\": [format %.6f $arr_ns]"
      append row ", \"load_pin\": \"[get_full_name $load_pin]\""
      append row ", \"load_pin_arrival_ns\": [get_property $load_pin arrival_max_$rf]"
      append row ", \"load_pin_slew_ns\": [get_property $load_pin slew_max_$rf]"
      append row ", \"output_slew_ns\": [get_property [get_ports $out] slew_max_$oedge]"
      append row ", \"pins\": \["
      set names {}
      foreach p [lreverse $pins] { lappend names "\"[get_full_name $p]\"" }
      append row "[join $names {, }]\]"
      lappend rows "{$row}"
    }
  }
  foreach kv [split [string trim $state]] {
    if {$kv eq "" || $kv eq "-"} { continue }
    unset_case_analysis [get_ports [lindex [split $kv "="] 0]]
  }
}
set f [open $::env(FIGURES) w]
puts $f "\{\"liberty\": \"$::env(LIBERTY)\", \"rows\": \[\n  [join $rows ",\n  "]\n\]\}"
close $f
puts "chains_sta $::env(TOP): [llength $rows] paths"
