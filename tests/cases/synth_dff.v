// Test case (tests/test_synth.py): a block with a flip-flop; the combinational synthesis must refuse it.
module synth_dff (input clk, input d, output reg q);
  always @(posedge clk) q <= d;
endmodule
