// Test case (tests/test_synth.py): functional models of the three logic cells of synth_three_classes.lib,
// for the exhaustive equivalence check of a block mapped to that Liberty.
module guardcell__inv_1 (input A, output Y);
  assign Y = ~A;
endmodule

module guardcell__nand2_1 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule

module guardcell__nor2_1 (input A, input B, output Y);
  assign Y = ~(A | B);
endmodule
