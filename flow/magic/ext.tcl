# Magic extraction of one cell, in its own Magic process (never after DRC in the same process).
# Run from the run folder:  magic -dnull -noconsole -rcfile ./sky130A.magicrc <this file>
# Environment:
#   GC_SRC   layout to read: a .mag (loaded) or a .gds (read with `gds read`)
#   GC_TOP   top cell name
#   GC_MODE  lvs  -> `extract all`, `ext2spice lvs` (no parasitics: the netlist Netgen compares)
#            rc   -> `extract do local`, `extract all`, `ext2spice cthresh 0` (capacitance to substrate and coupling)
#            rcflat -> as rc, on a flattened copy of GC_TOP named <GC_TOP>_flat that keeps only the top cell's labels
#                    (a routed block: the routing, the cells' shapes and the capacitance between them extracted
#                    as one cell, the netlist flat)
#   GC_OUT   netlist to write
set gc_name ext.tcl
source [file join [file dirname [file normalize [info script]]] common.tcl]
gc_env GC_SRC GC_TOP GC_MODE GC_OUT
set top  $::env(GC_TOP)
set mode $::env(GC_MODE)
set out  [file normalize $::env(GC_OUT)]
# .ext files are written in the run folder, never beside the source layout
set run [pwd]
gc_load [file normalize $::env(GC_SRC)] $top
expand

if {$mode eq "rcflat"} {
    # the subcells' labels would name internal nets after GDS instance names: only the top's pins are kept
    flatten -dotoplabels ${top}_flat
    load ${top}_flat
    select top cell
    set mode rc
}
extract path $run
if {$mode eq "rc"} {
    extract do local
    extract do capacitance
    extract do coupling
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice scale off
    ext2spice subcircuit top on
    ext2spice -p $run -o $out
} elseif {$mode eq "lvs"} {
    extract do local
    extract all
    ext2spice lvs
    ext2spice -p $run -o $out
} else {
    gc_fail "GC_MODE must be lvs, rc or rcflat, got '$mode'"
}
if {![file exists $out]} { gc_fail "ext2spice wrote no netlist $out" }
puts "ext.tcl: $::env(GC_MODE) netlist of $top written to $out"
quit -noprompt
