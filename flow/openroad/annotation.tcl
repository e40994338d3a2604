# The SPEF annotation count of a block (sourced by sta.tcl and hold.tcl after read_spef): OpenSTA's own report
# (report_parasitic_annotation -report_unannotated) is written to a file and read back line by line, and every net
# of the linked design is counted against it. A net with a wire is one that joins two or more pins (instance pins or
# ports) with a driver among them; it is annotated when none of its drivers is reported unannotated or partially
# unannotated. A driver pin reported that sits on no such net (an unconnected output, a supply port that no cell pin
# of the routed netlist joins) has no wire to extract: it is listed apart, never counted as annotated.
# blockflow.py check_annotation judges the figures: every net with a wire annotated, nothing unread.

proc gc_json_str {s} {
  return "\"[string map {\\ \\\\ \" \\\"} $s]\""
}

proc gc_json_list {l} {
  return "\[[join [lmap x $l {gc_json_str $x}] {, }]\]"
}

# Returns the JSON text of the "annotation" figures; report_file gets OpenSTA's report.
proc gc_annotation_json {report_file} {
  report_parasitic_annotation -report_unannotated > $report_file
  set f [open $report_file r]
  set lines [split [read $f] "\n"]
  close $f
  # the two sections: "Found N unannotated drivers." + N pins (one space), "Found M partially unannotated
  # drivers." + M driver pins (one space), each followed by its unannotated load pins (two spaces)
  set unann [list]
  set part [list]
  set unread [list]
  set found(unannotated) ""
  set found(partial) ""
  set sect ""
  foreach l $lines {
    if {[string trim $l] eq ""} { continue }
    if {[regexp {^Found (\d+) unannotated drivers\.$} $l -> n]} {
      set sect unannotated; set found(unannotated) $n; continue
    }
    if {[regexp {^Found (\d+) partially unannotated drivers\.$} $l -> n]} {
      set sect partial; set found(partial) $n; continue
    }
    if {$sect eq "unannotated" && [regexp {^ (\S+)$} $l -> p]} { lappend unann $p; continue }
    if {$sect eq "partial" && [regexp {^ (\S+)$} $l -> p]} { lappend part $p; continue }
    if {$sect eq "partial" && [regexp {^  (\S+)$} $l -> p]} { continue }
    lappend unread $l
  }
  foreach k {unannotated partial} {
    if {$found($k) eq ""} { lappend unread "no 'Found N $k drivers' line" }
  }
  if {$found(unannotated) ne "" && $found(unannotated) != [llength $unann]} {
    lappend unread "Found $found(unannotated) unannotated drivers but [llength $unann] listed"
  }
  if {$found(partial) ne "" && $found(partial) != [llength $part]} {
    lappend unread "Found $found(partial) partially unannotated drivers but [llength $part] listed"
  }
  set state [dict create]
  foreach p $unann { dict set state $p unannotated }
  foreach p $part { dict set state $p partial }
  set nets 0
  set ok 0
  set bad_nets [list]
  set part_nets [list]
  set on_net [dict create]
  foreach net [get_nets *] {
    set pins [list]
    set drivers [list]
    set it [$net connected_pin_iterator]
    while {[$it has_next]} {
      set p [$it next]
      lappend pins $p
      if {[$p is_driver]} { lappend drivers [get_full_name $p] }
    }
    $it finish
    if {[llength $pins] < 2 || [llength $drivers] == 0} { continue }
    incr nets
    set s annotated
    foreach d $drivers {
      dict set on_net $d 1
      if {[dict exists $state $d]} {
        set x [dict get $state $d]
        if {$x eq "unannotated" || $s eq "annotated"} { set s $x }
      }
    }
    switch $s {
      annotated { incr ok }
      unannotated { lappend bad_nets [get_full_name $net] }
      partial { lappend part_nets [get_full_name $net] }
    }
  }
  # reported pins on no net with a wire: they must exist in the design, else the report was not understood
  set nowire [list]
  foreach p [dict keys $state] {
    if {[dict exists $on_net $p]} { continue }
    if {[llength [get_pins -quiet $p]] == 0 && [llength [get_ports -quiet $p]] == 0} {
      lappend unread "reported pin '$p' is not in the design"
    } else {
      lappend nowire $p
    }
  }
  return "{\"nets\": $nets, \"annotated\": $ok, \"unannotated_nets\": [gc_json_list $bad_nets],\
 \"partially_annotated_nets\": [gc_json_list $part_nets], \"drivers_without_wire\": [gc_json_list [lsort $nowire]],\
 \"report_unread\": [gc_json_list $unread]}"
}
