// Techmap of Yosys' internal gates (after `abc -g NAND`) to guardcell cells.
// Only $_NOT_ and $_NAND_ are mapped: any other gate left in the netlist stops the flow (see synth.tcl).
module \$_NOT_ (input A, output Y);
  guardcell__inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
  guardcell__nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule
