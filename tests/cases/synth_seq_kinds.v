// Test cases (tests/test_synth_seq.py), written as source: one flip-flop of each kind, for synthesis onto a library
// whose one flip-flop is rising-edge with an active-low asynchronous clear to 0. Yosys's dfflibmap legalises the
// first six (logic or inverters in front of or behind that flip-flop); the last two it cannot, and the flow stops
// naming the kind.
module kind_sync_reset (input clk, input d, input rst_n, output reg q);
    always @(posedge clk) if (!rst_n) q <= 1'b0; else q <= d;
endmodule

module kind_no_reset (input clk, input d, output reg q);
    always @(posedge clk) q <= d;
endmodule

module kind_enable (input clk, input d, input en, input rst_n, output reg q);
    always @(posedge clk or negedge rst_n) if (!rst_n) q <= 1'b0; else if (en) q <= d;
endmodule

module kind_async_set (input clk, input d, input set_n, output reg q);
    always @(posedge clk or negedge set_n) if (!set_n) q <= 1'b1; else q <= d;
endmodule

module kind_falling_edge (input clk, input d, input rst_n, output reg q);
    always @(negedge clk or negedge rst_n) if (!rst_n) q <= 1'b0; else q <= d;
endmodule

module kind_reset_active_high (input clk, input d, input rst, output reg q);
    always @(posedge clk or posedge rst) if (rst) q <= 1'b0; else q <= d;
endmodule

module kind_set_and_reset (input clk, input d, input set_n, input rst_n, output reg q);
    always @(posedge clk or negedge set_n or negedge rst_n)
        if (!rst_n) q <= 1'b0; else if (!set_n) q <= 1'b1; else q <= d;
endmodule

module kind_latch (input g, input d, output reg q);
    always @* if (g) q = d;
endmodule
