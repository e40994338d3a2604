# Yosys synthesis of a guardcell block to guardcell__inv_1 / guardcell__nand2_1 only.
# abc -liberty refuses a Liberty with fewer than three logic cell classes, so the logic is mapped by
# `abc -g NAND` (NAND and NOT gates) and a techmap of $_NAND_ / $_NOT_ to our cells.
# Environment: BLOCK_TOP, BLOCK_RTL (space separated), MAP_V (flow/yosys/guardcell_map.v),
# CELL_V (lib/guardcell.v, read as blackbox cells), OUT_V, OUT_STAT (stat report).
yosys -import
set top $::env(BLOCK_TOP)
foreach f $::env(BLOCK_RTL) { read_verilog -sv $f }
read_verilog -lib $::env(CELL_V)
hierarchy -check -top $top
synth -top $top -flatten
# Two-input NAND plus NOT: both have a guardcell cell.
abc -g NAND
opt_clean -purge
techmap -map $::env(MAP_V)
opt_clean -purge
# Refuse anything that is not a guardcell cell (an unmapped $_ gate or a kit cell).
select -assert-none t:\$* 
select -assert-none {t:* t:guardcell__inv_1 t:guardcell__nand2_1 %d}
hierarchy -check -top $top
check -assert
tee -o $::env(OUT_STAT) stat
splitnets
setundef -zero
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT_V)
