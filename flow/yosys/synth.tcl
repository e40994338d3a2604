# Yosys synthesis of a guardcell block: flip-flops onto the library's flip-flop cells (`dfflibmap`), then the logic
# by `abc -liberty` onto its logic cells.
# Environment: BLOCK_TOP, BLOCK_RTL (space separated), SYNTH_CFG (written by `blockflow.py synth`: syn(liberty),
# the Liberty of the spec's synthesis corner; syn(dont_use), every cell whose cell.toml kind is neither logic nor
# sequential; syn(logic_cells) and syn(seq_cells), the cells the netlist may hold; syn(techmap), the $_XOR_/$_XNOR_
# rules onto a two-output XOR cell or empty), CELL_V (lib/guardcell.v, read as blackbox cells),
# OUT_V, OUT_STAT (stat report; the flip-flop listings beside it, OUT_STAT.ff_*.txt).
yosys -import

# A Yosys flip-flop or latch cell type in words ($_DFF_PN0_: rising-edge flip-flop with asynchronous active-low
# reset to 0), for the messages that stop the flow.
proc ff_kind {t} {
  if {![regexp {^\$_([A-Z]+)_([NP01]+)_$} $t -> fam p]} { return $t }
  set act [dict create P high N low]
  set edge [expr {[string index $p 0] eq "P" ? "rising-edge" : "falling-edge"}]
  switch -- $fam {
    DFF - DFFE - SDFF - SDFFE - SDFFCE {
      set w "$edge flip-flop"
      if {[string length $p] >= 3} {
        set how [expr {[string index $fam 0] eq "S" ? "synchronous" : "asynchronous"}]
        append w " with $how active-[dict get $act [string index $p 1]] reset to [string index $p 2]"
      }
      if {[string index $fam end] eq "E"} { append w ", with enable" }
      return "$w ($t)"
    }
    DFFSR - DFFSRE { return "$edge flip-flop with asynchronous set and reset ($t)" }
    ALDFF - ALDFFE { return "$edge flip-flop with asynchronous load ($t)" }
    DLATCH - DLATCHSR { return "latch, transparent while its enable is [dict get $act [string index $p 0]] ($t)" }
    SR { return "set-reset latch ($t)" }
  }
  return $t
}

# The Yosys cell types of a listing (stat, dfflibmap -info) that are flip-flops or latches.
proc ff_types {text} {
  lsort -unique [regexp -all -inline {\$_(?:DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR)_[NP01]+_} $text]
}

proc read_text {path} {
  set f [open $path]
  set t [read $f]
  close $f
  return $t
}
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
# Flip-flops before abc: dfflibmap maps them onto the Liberty's cells with an ff group and legalises what Yosys can
# (an enable or a synchronous reset into logic in front of the flip-flop, a missing reset tied off, a set or the
# other clock edge through inverters); abc then maps that logic with the rest. A design with flip-flops and a
# Liberty without a usable flip-flop cell, or with a kind Yosys cannot build from the library's (asynchronous set and
# reset together, asynchronous load, latches), stops here with the kind named.
tee -q -o $::env(OUT_STAT).ff_design.txt stat
set ffs [ff_types [read_text $::env(OUT_STAT).ff_design.txt]]
if {[llength $ffs]} {
  set kinds [lmap t $ffs {ff_kind $t}]
  log "synth.tcl: flip-flops of $top: [join $kinds {; }]"
  tee -q -o $::env(OUT_STAT).ff_library.txt dfflibmap -info -liberty $syn(liberty) {*}$dont_use
  set lib_ff {}
  set lib_types {}
  foreach {- cell t} [regexp -all -inline {cell (\S+) \([^)]*\) is a direct match for cell type (\S+?)\.?\n} \
      [read_text $::env(OUT_STAT).ff_library.txt]] {
    lappend lib_ff "$cell: [ff_kind $t]"
    lappend lib_types $t
  }
  if {![llength $lib_ff]} {
    error "synth.tcl: $top holds flip-flops ([join $kinds {; }]) but the Liberty $syn(liberty) has no flip-flop\
      cell dfflibmap can use (no cell with an ff group, dont_use apart): no [lindex $kinds 0] to map onto"
  }
  log "synth.tcl: the library's flip-flops: [join $lib_ff {; }]"
  foreach t $ffs {
    regexp {^\$_([A-Z]+)_} $t -> fam
    if {$fam in {DFFSR DFFSRE ALDFF ALDFFE DLATCH DLATCHSR SR}
        && ![llength [lsearch -all -glob $lib_types "\$_${fam}_*"]]} {
      error "synth.tcl: $top holds a [ff_kind $t] and the Liberty $syn(liberty) has no such cell, which Yosys\
        cannot build from the library's flip-flops ([join $lib_ff {; }])"
    }
  }
  dfflibmap -liberty $syn(liberty) {*}$dont_use
}
# Yosys's default abc -liberty script with its mapper &nf replaced by amap: &nf dies (SIGSEGV, "ABC failed
# with status B") on a library without a buffer cell. On eq4 amap also gives fewer cells (14) than map (23) or
# &nf with a buffer added (21). Commas stand for blanks (abc -script +...).
set abc_script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;amap"
log "synth.tcl: abc -liberty $syn(liberty) $dont_use (corner $syn(corner))"
abc -liberty $syn(liberty) {*}$dont_use -script $abc_script
opt_clean -purge
# Refuse anything that is not a logic or sequential cell of the library (an unmapped $_ gate or flip-flop, tap,
# fill or a kit cell).
# Each word is its own selection argument: one braced word would be one (never matching) pattern.
select -assert-none t:\$*
set others [list t:*]
foreach c [concat $syn(logic_cells) $syn(seq_cells)] { lappend others t:$c %d }
select -assert-none {*}$others
hierarchy -check -top $top
check -assert
tee -o $::env(OUT_STAT) stat -liberty $syn(liberty)
splitnets
setundef -zero
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT_V)
