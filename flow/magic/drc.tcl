# Magic full DRC of one layout. Run from a run folder holding a copy of sky130A.magicrc:
#   GC_INPUT=<file.mag|file.gds> GC_TOP=<top cell> GC_REPORT=<out.txt> \
#     magic -dnull -noconsole -rcfile sky130A.magicrc drc.tcl
# Writes to GC_REPORT: "total <n>" then one line "<count>\t<rule text>" per violated rule.
# A .gds input is read with the kit's cifinput style (damaged copies are checked this way).
set input $::env(GC_INPUT)
set top $::env(GC_TOP)
set report $::env(GC_REPORT)

if {![file exists $input]} {
    puts stderr "drc.tcl: input $input not found"
    quit -noprompt
}
if {[string match *.gds $input]} {
    gds read $input
    load $top
} else {
    # .mag: load by path so that the subcell paths resolve relative to it
    load [file rootname $input]
}
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set total [drc list count total]
if {$total eq ""} { set total 0 }
set f [open $report w]
puts $f "total $total"
set why [drc listall why]
foreach {rule boxes} $why {
    puts $f "[llength $boxes]\t$rule"
}
close $f
puts "drc.tcl: $top total $total"
quit -noprompt
