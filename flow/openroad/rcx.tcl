# OpenRCX: extract the routed block with one rc corner's rule file and write its SPEF.
# Environment: ODB (routed database), RCX_RULES (the kit's rules.openrcx.sky130A.<rc>.calibre, named by the
# spec's [rc] table), RC (rc corner name), SPEF (output).
if {$::env(RCX_RULES) eq "" || ![file exists $::env(RCX_RULES)]} {
  puts stderr "rcx.tcl: nokit: OpenRCX rule file '$::env(RCX_RULES)' for rc corner $::env(RC) not found"
  exit 2
}
read_db $::env(ODB)
define_process_corner -ext_model_index 0 $::env(RC)
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
puts "rcx: $::env(RC) -> $::env(SPEF)"
# What was used, for the corner-RC test (tests/test_block_sdc.py).
set f [open $::env(SPEF).json w]
puts $f "{\"rc\": \"$::env(RC)\", \"rules\": \"$::env(RCX_RULES)\", \"spef\": \"[file tail $::env(SPEF)]\"}"
close $f
