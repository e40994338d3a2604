# Magic writes the LEF of one cell from its Rust .mag, in its own Magic process.
# Run from the run folder:  magic -dnull -noconsole -rcfile ./sky130A.magicrc <this file>
# Environment:
#   GC_SRC   the cell's .mag
#   GC_TOP   cell name
#   GC_OUT   LEF file to write
set gc_name lef.tcl
source [file join [file dirname [file normalize [info script]]] common.tcl]
gc_env GC_SRC GC_TOP GC_OUT
set top $::env(GC_TOP)
set out [file normalize $::env(GC_OUT)]
gc_load [file normalize $::env(GC_SRC)] $top
# the abstract's size is the cell's FIXED_BBOX (the row template), not the extent of its shapes
if {[catch {property FIXED_BBOX} bbox] || $bbox eq ""} { gc_fail "$top has no FIXED_BBOX property" }
foreach p {LEFclass LEFsite LEFsymmetry} {
    if {[catch {property $p} val] || $val eq ""} { gc_fail "$top has no $p property" }
}
set root [file rootname $out]
lef write $root -toplayer
if {![file exists $out]} { gc_fail "lef write produced no $out" }
puts "lef.tcl: LEF of $top written to $out"
quit -noprompt
