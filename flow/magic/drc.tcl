# Magic full DRC of one layout. Run from a run folder holding a copy of sky130A.magicrc:
#   GC_INPUT=<file.mag|file.gds> GC_TOP=<top cell> GC_REPORT=<out.txt> \
#     magic -dnull -noconsole -rcfile sky130A.magicrc drc.tcl
# Writes to GC_REPORT: "total <n>" (the error boxes of every rule), one line "<boxes>\t<rule text>" per violated rule,
# "count <m>" (Magic's `drc list count total`, which counts error areas, not boxes: zero exactly when n is), then
# "end" (a report without its end line was cut short). A .gds input is read with the kit's cifinput style (damaged
# copies are checked this way). Fails closed (exit 1, message on stderr, no report): no input, no top cell in the GDS
# (Magic's `load` would make a new empty cell and find no error in it), a cell of a .mag hierarchy without its whole
# .mag file, an empty top cell, no count from Magic.
set gc_name drc.tcl
source [file join [file dirname [file normalize [info script]]] common.tcl]
gc_env GC_INPUT GC_TOP GC_REPORT
set input $::env(GC_INPUT)
set top $::env(GC_TOP)
set report $::env(GC_REPORT)

if {![file isfile $input]} { gc_fail "input $input not found" }
if {[string match *.gds $input]} {
    gds read $input
    if {[lsearch -exact [cellname list allcells] $top] < 0} { gc_fail "no cell $top in $input" }
    load $top
} else {
    # .mag: load by path so that the subcell paths resolve relative to it
    load [file rootname $input]
    select top cell
    expand
    gc_check_mags $input
}
select top cell
gc_check_nonempty $input
drc style drc(full)
drc on
drc check
drc catchup
set total [drc list count total]
if {![string is integer -strict $total]} { gc_fail "drc list count total gave '$total', not a count" }
# `drc listall why` lists the errors inside the box only, and an error box may lie beyond the cell's bounding box
# (a too narrow shape at its edge): the box is widened by its own size and 100 um on every side
set bb [box values]
set m [expr {max([lindex $bb 2] - [lindex $bb 0], [lindex $bb 3] - [lindex $bb 1]) + 20000}]
box values [expr {[lindex $bb 0] - $m}] [expr {[lindex $bb 1] - $m}] [expr {[lindex $bb 2] + $m}] [expr {[lindex $bb 3] + $m}]
set why [drc listall why]
set nbox 0
foreach {rule boxes} $why { incr nbox [llength $boxes] }
set f [open $report w]
puts $f "total $nbox"
foreach {rule boxes} $why {
    puts $f "[llength $boxes]\t$rule"
}
puts $f "count $total"
puts $f "end"
close $f
puts "drc.tcl: $top total $nbox (count $total)"
quit -noprompt
