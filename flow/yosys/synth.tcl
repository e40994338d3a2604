# Yosys synthesis of a combinational guardcell block, mapped by `abc -liberty` to the library's logic cells.
# Environment: BLOCK_TOP, BLOCK_RTL (space separated), SYNTH_CFG (written by `blockflow.py synth`: syn(liberty),
# the Liberty of the spec's synthesis corner; syn(dont_use), every cell whose cell.toml kind is not logic;
# syn(logic_cells), the cells the netlist may hold; syn(techmap), the $_XOR_/$_XNOR_ rules onto a two-output XOR cell
# or empty), CELL_V (lib/guardcell.v, read as blackbox cells),
# OUT_V, OUT_STAT (stat report).
# Combinational only: no dfflibmap, so a flip-flop stays a $_DFF_ cell and the check below stops the flow.
yosys -import
source $::env(SYNTH_CFG)
set top $::env(BLOCK_TOP)
foreach f $::env(BLOCK_RTL) { read_verilog -sv $f }
read_verilog -lib $::env(CELL_V)
hierarchy -check -top $top
synth -top $top -flatten
# abc -liberty maps one-output cells only: the XOR and XNOR gates go to the library's two-output XOR cell (the CPL
# XOR/XNOR) first, and abc maps the rest around those instances.
if {$syn(techmap) ne ""} {
  techmap -map $syn(techmap)
  log "synth.tcl: techmap $syn(techmap)"
}
set dont_use {}
foreach c $syn(dont_use) { lappend dont_use -dont_use $c }
# Yosys's default abc -liberty script with its mapper &nf replaced by amap: &nf dies (SIGSEGV, "ABC failed
# with status B") on a library without a buffer cell. On eq4 amap also gives fewer cells (14) than map (23) or
# &nf with a buffer added (21). Commas stand for blanks (abc -script +...).
set abc_script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;amap"
log "synth.tcl: abc -liberty $syn(liberty) $dont_use (corner $syn(corner))"
abc -liberty $syn(liberty) {*}$dont_use -script $abc_script
opt_clean -purge
# Refuse anything that is not a logic cell of the library (an unmapped $_ gate, tap, fill or a kit cell).
# Each word is its own selection argument: one braced word would be one (never matching) pattern.
select -assert-none t:\$*
set others [list t:*]
foreach c $syn(logic_cells) { lappend others t:$c %d }
select -assert-none {*}$others
hierarchy -check -top $top
check -assert
tee -o $::env(OUT_STAT) stat -liberty $syn(liberty)
splitnets
setundef -zero
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT_V)
