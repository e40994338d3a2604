* guardcell: the kit's MOSFETs that the cells use, as Netgen transistors. Read into the layout netlist before
* Magic's extraction (flow/netgen/lvs_block.tcl): Magic writes them as X-cards of undefined subcircuits, which
* Netgen would keep as pin-numbered black boxes; after this file they are instances of these 4-terminal MOSFET
* classes (drain gate source bulk). lib/guardcell.cdl has them as M-cards with the bare model names that
* KLayout's sky130hd deck extracts (nfet_g5v0d10v5); the kit's Netgen setup then equates sky130_fd_pr__<m>
* with <m> (its "<library>__<cellname>" rule) and compares W and L with its tolerances.
.subckt guardcell_kit_fets d g s b
M0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
M1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends
