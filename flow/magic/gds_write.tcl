# Magic writes the GDS of one cell from either Rust view (.mag loaded, or .gds read), in its own Magic process.
# Run from a run folder:  magic -dnull -noconsole -rcfile ./sky130A.magicrc <this file>
# Environment: GC_SRC (.mag or .gds), GC_TOP (cell name), GC_OUT (GDS to write).
# Magic generates hvi, hvntm and the implants from its own types on output, the same way for both views.
proc gc_fail {msg} { puts stderr "gds_write.tcl: $msg"; quit -noprompt; exit 1 }
foreach v {GC_SRC GC_TOP GC_OUT} {
    if {![info exists ::env($v)]} { gc_fail "environment variable $v not set" }
}
set src [file normalize $::env(GC_SRC)]
set top $::env(GC_TOP)
set out [file normalize $::env(GC_OUT)]
if {![file exists $src]} { gc_fail "no layout $src" }
if {[file extension $src] eq ".gds"} {
    gds readonly false
    gds read $src
    if {[lsearch -exact [cellname list allcells] $top] < 0} { gc_fail "no cell $top in $src" }
    load $top -dereference
} else {
    # a .mag is one cell: its name is the file's name
    addpath [file dirname $src]
    set magname [file rootname [file tail $src]]
    load $magname -dereference
    if {$magname ne $top} { cellname rename $magname $top }
}
if {[cellname list exists $top] == 0} { gc_fail "top cell $top not found in $src" }
select top cell
expand
gds write $out
if {![file exists $out]} { gc_fail "gds write produced no $out" }
puts "gds_write.tcl: $top from [file tail $src] written to $out"
quit -noprompt
