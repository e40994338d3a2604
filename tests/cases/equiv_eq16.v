// 16-bit equality comparator (32 input bits, above equiv_sim.py's exhaustive limit) for tests/test_equiv.py;
// its gate netlist is tests/cases/equiv_eq16_gate.v.
module eq16 (input [15:0] a, input [15:0] b, output eq);
  assign eq = (a == b);
endmodule
