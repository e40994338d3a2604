// Small block for tests/test_equiv.py: every logic cell of the library in its gate netlist
// (tests/cases/equiv_small_gate.v), four inputs, two outputs.
module equiv_small (input a, input b, input c, input d, output y, output z);
  wire g = (a & b) | c;
  assign y = g ^ d;
  assign z = ~((a & b & ~c) | (g ^ d));
endmodule
