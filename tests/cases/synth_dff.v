// Test case (tests/test_synth.py): a block with a flip-flop; with a Liberty without a flip-flop cell the synthesis
// must refuse it.
module synth_dff (input clk, input d, output reg q);
  always @(posedge clk) q <= d;
endmodule
