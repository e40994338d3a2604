# OpenROAD place and route of a guardcell block on guardcell_site rows.
# Run: openroad -exit -threads 2 -no_init flow/openroad/pnr.tcl   (OMP_WAIT_POLICY=PASSIVE)
# Environment:
#   BLOCK_CFG   cfg.tcl written by flow/openroad/blockflow.py tcl (rule table + block config)
#   TECH_LEF    run-time copy of the kit's sky130_fd_sc_hd__nom.tlef
#   SITE_LEF    lib/guardcell_site.lef     CELL_LEF  lib/guardcell.lef
#   NETLIST     the Yosys netlist          OUT_DIR   where the results go (build/blocks/<block>)
#   SDC         the block SDC              LIBERTY   "corner file corner file ..." (every timing corner of the spec)
source $::env(BLOCK_CFG)
set out $::env(OUT_DIR)
set top $cfg(top)

proc step {name} { puts "== pnr: $name ([clock format [clock seconds] -format %T])" }

# The SITE LEF before the cell LEF (the cells name the site).
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(CELL_LEF)
# The Liberty of every timing corner: placement and global routing are timing-driven only when OpenSTA has the
# cells' timing (without it OpenROAD warns ORD-2011 per master and GRT-0300, and nothing is timing-driven).
set lib_corners [dict keys $::env(LIBERTY)]
define_corners {*}$lib_corners
dict for {corner lib} $::env(LIBERTY) { read_liberty -corner $corner $lib }
read_verilog $::env(NETLIST)
link_design $top
read_sdc $::env(SDC)
# Wire RC for the estimates before extraction: the kit's values of the routing layers (the tech LEF's RPERSQ,
# CPERSQDIST and EDGECAPACITANCE for a minimum-width wire), the routing range of the block config.
set route_layers [list]
set on 0
foreach layer [[ord::get_db_tech] getLayers] {
  if {[$layer getType] ne "ROUTING"} { continue }
  if {[$layer getName] eq $cfg(route_bottom)} { set on 1 }
  if {$on} { lappend route_layers [$layer getName] }
  if {[$layer getName] eq $cfg(route_top)} { break }
}
set_wire_rc -signal -layers $route_layers
set_wire_rc -clock -layers $route_layers
puts "pnr: timing-driven, corners $lib_corners; wire RC of $route_layers"
# Global placement's timing-driven mode runs a virtual repair_design, which needs a buffer cell: without one it stops
# with RSZ-0022, and beside -skip_io it is dropped without a word (the same placement, measured on eq16). So it is
# asked for, with the placed I/O pins, only when the Liberty has a buffer; until then placement is wirelength-driven
# (I/O pins skipped, as before) and global routing alone takes the timer's critical nets.
set buffers [list]
foreach c [get_lib_cells *] { if {[$c is_buffer]} { lappend buffers [get_name $c] } }
if {[llength $buffers] > 0} {
  set gpl_mode [list -timing_driven]
  puts "pnr: placement timing-driven (buffer cells: $buffers)"
} else {
  set gpl_mode [list -skip_io]
  puts "pnr: placement not timing-driven: no buffer cell in the Liberty (gpl -timing_driven needs one, RSZ-0022)"
}

# ---------------------------------------------------------------- floorplan on our site, our tracks
step floorplan
set m $cfg(core_margin)
initialize_floorplan -site $cfg(site) -utilization $cfg(utilisation) -aspect_ratio $cfg(aspect_ratio) \
  -core_space [list $m $m $m $m]
# Tracks from the rule table (tech/rules.toml [row.tracks.*]), not from any platform.
foreach layer $cfg(track_layers) {
  lassign $cfg(track,$layer) dir pitch offset
  make_tracks $layer -x_pitch $pitch -x_offset $offset -y_pitch $pitch -y_offset $offset
}

# ---------------------------------------------------------------- taps at row ends and at the policy distance
step tapcell
# OpenROAD's tapcell -distance d: inner rows get taps at a pitch of 2d, shifted by d from row to row (a
# checkerboard); the first and last rows get a pitch of d. The policy ([tap] max_pitch_um) is the largest
# centre distance between neighbouring taps of a row, so d = max_pitch / 2. The tap cell is also the endcap:
# every row starts and ends with a tap. blockflow.py route checks the result on the DEF.
tapcell -tapcell_master $cfg(tap_cell) -endcap_master $cfg(tap_cell) \
  -distance [expr {$cfg(tap_max_distance) / 2.0}] -tap_prefix TAP_ -endcap_prefix ENDCAP_

# ---------------------------------------------------------------- power: met1 rails (followpins) + 2 straps
step pdn
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins [list $cfg(strap_layer)]
add_pdn_stripe -grid grid -layer $cfg(rail_layer) -width $cfg(rail_width) -followpins
# One strap per net, centred on the row-end tap cells (no signal pin under a strap): VGND over the left
# column, VPWR over the right one. Offsets (to the strap centre) are from the core's left edge; the pitch exceeds the core width so
# that each command draws one strap.
set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core_w [expr {([$core xMax] - [$core xMin]) / double($dbu)}]
set tap_w [expr {[[[ord::get_db] findMaster $cfg(tap_cell)] getWidth] / double($dbu)}]
set sw $cfg(strap_width)
add_pdn_stripe -grid grid -layer $cfg(strap_layer) -width $sw -pitch [expr {2 * $core_w}] \
  -offset [expr {$tap_w / 2.0}] -nets VGND -extend_to_boundary
add_pdn_stripe -grid grid -layer $cfg(strap_layer) -width $sw -pitch [expr {2 * $core_w}] \
  -offset [expr {$core_w - $tap_w / 2.0}] -nets VPWR -extend_to_boundary
add_pdn_connect -grid grid -layers [list $cfg(rail_layer) $cfg(strap_layer)]
pdngen

# ---------------------------------------------------------------- I/O pins, placement, fill
step place
place_pins -hor_layers $cfg(pin_hor_layer) -ver_layers $cfg(pin_ver_layer)
global_placement -density $cfg(density) {*}$gpl_mode
detailed_placement
check_placement -verbose
filler_placement $cfg(fill_cell) -prefix FILL_
check_placement -verbose

# ---------------------------------------------------------------- routing
step global_route
set_routing_layers -signal $cfg(route_bottom)-$cfg(route_top)
global_route -verbose
step detailed_route
detailed_route -output_drc $out/drt.rpt -or_seed $cfg(route_seed) -verbose 1
set drv [detailed_route_num_drvs]
set f [open $out/drt.json w]
puts $f "{\"drt_violations\": $drv}"
close $f
puts "pnr: detailed route violations $drv"

# ---------------------------------------------------------------- outputs
step write
# Power pins of every instance (tap and fill included) on the rails' nets before the netlist is written.
global_connect
write_def $out/$top.def
write_db $out/$top.odb
write_verilog $out/$top.routed.v
write_verilog -include_pwr_gnd $out/$top.routed_pg.v
# Logic only (no tap or fill instances, no power): the netlist that the 256-vector simulation checks.
write_verilog -remove_cells [list $cfg(tap_cell) $cfg(fill_cell)] $out/$top.routed_sim.v
report_design_area
puts "pnr: done"
