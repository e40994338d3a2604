# Netgen LVS of a routed block: the Magic-extracted layout against the routed netlist
# (OpenROAD write_verilog -include_pwr_gnd) completed by the cells' CDL (lib/guardcell.cdl, M-cards with the
# bare model names of KLayout's sky130hd deck). With LVS_VERILOG empty the CDL alone is the schematic: one cell
# against its .SUBCKT in the library CDL (flow/signoff.py lvscdl).
# Run in the run folder:  netgen -batch source <this file>
# Environment: LVS_LAYOUT (extracted SPICE), LVS_VERILOG, LVS_CDL, LVS_TOP, LVS_SETUP (run-time copy of the
# kit's sky130A_setup.tcl), LVS_OUT (report).
foreach v {LVS_LAYOUT LVS_VERILOG LVS_CDL LVS_TOP LVS_SETUP LVS_OUT} {
    if {![info exists ::env($v)]} { puts stderr "lvs_block.tcl: environment variable $v not set"; exit 2 }
}
set top $::env(LVS_TOP)
# the kit's MOSFETs first (flow/netgen/kit_fets.spice: why), then Magic's extraction into the same netlist
set lay [readnet spice [file join [file dirname [file normalize [info script]]] kit_fets.spice]]
readnet spice $::env(LVS_LAYOUT) $lay
if {$::env(LVS_VERILOG) ne ""} {
    set sch [readnet verilog $::env(LVS_VERILOG)]
    readnet spice $::env(LVS_CDL) $sch
} else {
    set sch [readnet spice $::env(LVS_CDL)]
}
lvs "$lay $top" "$sch $top" $::env(LVS_SETUP) $::env(LVS_OUT) -json
