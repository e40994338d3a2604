# Netgen LVS of a routed block: the Magic-extracted layout against the routed netlist
# (OpenROAD write_verilog -include_pwr_gnd) completed by the cells' CDL (lib/guardcell.cdl).
# Run in the run folder:  netgen -batch source <this file>
# Environment: LVS_LAYOUT (extracted SPICE), LVS_VERILOG, LVS_CDL, LVS_TOP, LVS_SETUP (run-time copy of the
# kit's sky130A_setup.tcl), LVS_OUT (report).
foreach v {LVS_LAYOUT LVS_VERILOG LVS_CDL LVS_TOP LVS_SETUP LVS_OUT} {
    if {![info exists ::env($v)]} { puts stderr "lvs_block.tcl: environment variable $v not set"; exit 2 }
}
set top $::env(LVS_TOP)
set lay [readnet spice $::env(LVS_LAYOUT)]
set sch [readnet verilog $::env(LVS_VERILOG)]
readnet spice $::env(LVS_CDL) $sch
lvs "$lay $top" "$sch $top" $::env(LVS_SETUP) $::env(LVS_OUT) -json
