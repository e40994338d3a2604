# Magic writes the GDS of one cell from either Rust view (.mag loaded, or .gds read), in its own Magic process.
# Run from a run folder:  magic -dnull -noconsole -rcfile ./sky130A.magicrc <this file>
# Environment: GC_SRC (.mag or .gds), GC_TOP (cell name), GC_OUT (GDS to write).
# Magic generates hvi, hvntm and the implants from its own types on output, the same way for both views.
set gc_name gds_write.tcl
source [file join [file dirname [file normalize [info script]]] common.tcl]
gc_env GC_SRC GC_TOP GC_OUT
set top $::env(GC_TOP)
set out [file normalize $::env(GC_OUT)]
gc_load [file normalize $::env(GC_SRC)] $top
expand
gds write $out
if {![file exists $out]} { gc_fail "gds write produced no $out" }
puts "gds_write.tcl: $top from [file tail $::env(GC_SRC)] written to $out"
quit -noprompt
