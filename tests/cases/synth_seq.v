// A wake timer's sequential core, written as source for the synthesis tests: a 4-bit counter with enable and a
// 2-bit state machine, every flip-flop reset to 0 by the active-low asynchronous reset rst_n.
//   IDLE (00): waits for start; ARMED (01): counts while en = 1; at count 15 it goes to WAKE (10), which holds wake
//   high until ack, then DONE (11) for one cycle and back to IDLE. The counter clears when the machine leaves ARMED.
module synth_seq (
    input clk,
    input rst_n,
    input en,
    input start,
    input ack,
    output reg [3:0] count,
    output reg [1:0] state,
    output wake
);
    localparam IDLE = 2'd0, ARMED = 2'd1, WAKE = 2'd2, DONE = 2'd3;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= 4'd0;
        else if (state != ARMED)
            count <= 4'd0;
        else if (en)
            count <= count + 4'd1;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= IDLE;
        else
            case (state)
                IDLE: if (start) state <= ARMED;
                ARMED: if (en && count == 4'd15) state <= WAKE;
                WAKE: if (ack) state <= DONE;
                default: state <= IDLE;
            endcase

    assign wake = (state == WAKE);
endmodule
