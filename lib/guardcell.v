// guardcell: functional models of the cells, written by gc-char; do not edit.
// specify delays: (rise, fall) = cell_rise, cell_fall of the tt_025C_3v30 Liberty
// (lib/guardcell__tt_025C_3v30.lib) at index_1[1] = 0.08 ns, index_2[3] = 0.01 pF x drive.
// Chosen in gc-char views::specify_point: load nearest [block.sdc] output_load_pf; transition
// nearest the one a chain of [block.sdc] driving_cell settles to at that load (0.120048 ns).
`timescale 1ns / 1ps

`celldefine
module guardcell__aoi21_1 (
    Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A1;
    input A2;
    input B1;
`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    // verilator lint_off UNUSEDSIGNAL
    input VPB;
    input VNB;
    // verilator lint_on UNUSEDSIGNAL
`endif
`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? ~(((A1 & A2) | B1)) : 1'bx;
`else
    assign Y = ~(((A1 & A2) | B1));
`endif
    // verilator lint_off SPECIFYIGN
    specify
        (A1 => Y) = (0.235268, 0.213744); // negative_unate
        (A2 => Y) = (0.251281, 0.218659); // negative_unate
        (B1 => Y) = (0.224438, 0.123949); // negative_unate
    endspecify
    // verilator lint_on SPECIFYIGN
endmodule
`endcelldefine

`celldefine
module guardcell__cplxor2_1 (
    X, Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    // verilator lint_off UNUSEDSIGNAL
    input VPB;
    input VNB;
    // verilator lint_on UNUSEDSIGNAL
`endif
`ifdef USE_POWER_PINS
    assign X = (VPWR === 1'b1 && VGND === 1'b0) ? (A ^ B) : 1'bx;
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? ~((A ^ B)) : 1'bx;
`else
    assign X = (A ^ B);
    assign Y = ~((A ^ B));
`endif
    // verilator lint_off SPECIFYIGN
    specify
        if (!B) (A => X) = (0.144968, 0.151217); // positive_unate
        if (B) (A => X) = (0.323081, 0.222445); // negative_unate
        if (!A) (B => X) = (0.326155, 0.190888); // positive_unate
        if (A) (B => X) = (0.220999, 0.287643); // negative_unate
        if (!B) (A => Y) = (0.259886, 0.289707); // negative_unate
        if (B) (A => Y) = (0.147716, 0.131182); // positive_unate
        if (!A) (B => Y) = (0.331074, 0.206754); // negative_unate
        if (A) (B => Y) = (0.180841, 0.269135); // positive_unate
    endspecify
    // verilator lint_on SPECIFYIGN
endmodule
`endcelldefine

`ifndef YOSYS
// guardcell__udp_dff_p_r: the state of a rising-edge D flip-flop with an active-high clear to 0 (R), a notifier (any change:
// a timing check saw a violation, the state goes to x) and power-good PG (0: the state is lost, x).
// verilator lint_off BLKSEQ
primitive guardcell__udp_dff_p_r (Q, D, CLK, R, NOTIFIER, PG);
    output Q;
    reg Q;
    input D, CLK, R, NOTIFIER, PG;
    table
    //  D    CLK   R     NOTIFIER  PG    : Q : Q+
        ?    ?     ?     ?         0     : ? : x;  // no power
        ?    ?     1     ?         1     : ? : 0;  // clear
        0    r     ?     ?         1     : ? : 0;  // capture 0 (a clear or not: 0)
        1    r     0     ?         1     : ? : 1;  // capture 1
        0    (x1)  ?     ?         1     : 0 : 0;  // an uncertain rising edge that changes nothing
        1    (x1)  0     ?         1     : 1 : 1;
        0    (0x)  ?     ?         1     : 0 : 0;
        1    (0x)  0     ?         1     : 1 : 1;
        ?    (?0)  0     ?         1     : ? : -;  // falling clock: hold
        ?    (1x)  0     ?         1     : ? : -;
        *    b     0     ?         1     : ? : -;  // data changes, clock steady: hold
        ?    b     (?0)  ?         1     : ? : -;  // clear released: hold
        ?    b     (?x)  ?         1     : 0 : 0;  // an uncertain clear while the state is 0
        *    b     x     ?         1     : 0 : 0;
        ?    ?     ?     *         1     : ? : x;  // timing violation
        ?    ?     ?     ?         (?1)  : ? : -;  // power back: the state stays as it was (x)
    endtable
endprimitive
// verilator lint_on BLKSEQ
`endif

`celldefine
// guardcell__dfrtp_1: ff (IQ, IQN) clocked_on CLK, next_state D, clear !RESET_B (cells/dfrtp_1/cell.toml [ff]);
// specify values from its Liberty group: paths at CLK transition 0.08 ns and load 0.01 pF, constraints at related and constrained transition 0.03 ns (each the table entry nearest the specify transition 0.120048 ns and the load 0.01 pF).
module guardcell__dfrtp_1 (
    Q, CLK, D, RESET_B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input CLK;
    input D;
    input RESET_B;
`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    // verilator lint_off UNUSEDSIGNAL
    input VPB;
    input VNB;
    // verilator lint_on UNUSEDSIGNAL
    wire pwrgood = (VPWR === 1'b1 && VGND === 1'b0);
`elsif YOSYS
    // the process Yosys reads below needs no power-good without power pins
`else
    wire pwrgood = 1'b1;
`endif
    wire clk_rise = CLK;
    wire next_state = D;
    wire clear = ~(RESET_B);
`ifdef YOSYS
    // Yosys reads no UDP: the same state as a process
    reg IQ;
    always @(posedge clk_rise or posedge clear)
        if (clear) IQ <= 1'b0;
        else IQ <= next_state;
`else
    wire IQ;
    // toggled by the timing checks on a violation (a simulator that runs them): the state goes to x
    // verilator lint_off UNDRIVEN
    reg notifier;
    // verilator lint_on UNDRIVEN
    guardcell__udp_dff_p_r state (IQ, next_state, clk_rise, clear, notifier, pwrgood);
    // the checks of the clock and the data hold only while the clear is inactive
    // verilator lint_off UNUSEDSIGNAL
    wire not_cleared = ~clear;
    // verilator lint_on UNUSEDSIGNAL
`endif
`ifdef USE_POWER_PINS
    assign Q = pwrgood ? IQ : 1'bx;
`else
    assign Q = IQ;
`endif
    // verilator lint_off SPECIFYIGN
    specify
        (posedge CLK => (Q +: D)) = (0.545904, 0.526641); // rising_edge cell_rise, cell_fall
        (negedge RESET_B => (Q +: RESET_B)) = (0.311135, 0.311135); // clear cell_fall (the only edge)
`ifndef YOSYS
        $setuphold(posedge CLK &&& not_cleared, posedge D, 0, 0.117, notifier); // setup, hold rise_constraint -0.0356815, 0.117
        $setuphold(posedge CLK &&& not_cleared, negedge D, 0.0495643, 0.0212268, notifier); // setup, hold fall_constraint 0.0495643, 0.0212268
        $recrem(posedge RESET_B, posedge CLK, 0, 0.211282, notifier); // recovery, removal -0.11294, 0.211282
        $width(posedge CLK &&& not_cleared, 0.366516, 0, notifier); // min_pulse_width_high
        $width(negedge CLK &&& not_cleared, 0.41078, 0, notifier); // min_pulse_width_low
        $width(negedge RESET_B, 0.399303, 0, notifier); // RESET_B min_pulse_width_low
`endif
    endspecify
    // verilator lint_on SPECIFYIGN
endmodule
`endcelldefine

`celldefine
module guardcell__fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    // verilator lint_off UNUSEDSIGNAL
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
    // verilator lint_on UNUSEDSIGNAL
`endif
endmodule
`endcelldefine

`celldefine
module guardcell__inv_1 (
    Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    // verilator lint_off UNUSEDSIGNAL
    input VPB;
    input VNB;
    // verilator lint_on UNUSEDSIGNAL
`endif
`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? ~(A) : 1'bx;
`else
    assign Y = ~(A);
`endif
    // verilator lint_off SPECIFYIGN
    specify
        (A => Y) = (0.129281, 0.113568); // negative_unate
    endspecify
    // verilator lint_on SPECIFYIGN
endmodule
`endcelldefine

`celldefine
module guardcell__nand2_1 (
    Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    // verilator lint_off UNUSEDSIGNAL
    input VPB;
    input VNB;
    // verilator lint_on UNUSEDSIGNAL
`endif
`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? ~((A & B)) : 1'bx;
`else
    assign Y = ~((A & B));
`endif
    // verilator lint_off SPECIFYIGN
    specify
        (A => Y) = (0.144437, 0.174394); // negative_unate
        (B => Y) = (0.136006, 0.170437); // negative_unate
    endspecify
    // verilator lint_on SPECIFYIGN
endmodule
`endcelldefine

`celldefine
module guardcell__nor2_1 (
    Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    // verilator lint_off UNUSEDSIGNAL
    input VPB;
    input VNB;
    // verilator lint_on UNUSEDSIGNAL
`endif
`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? ~((A | B)) : 1'bx;
`else
    assign Y = ~((A | B));
`endif
    // verilator lint_off SPECIFYIGN
    specify
        (A => Y) = (0.241776, 0.132882); // negative_unate
        (B => Y) = (0.225392, 0.119746); // negative_unate
    endspecify
    // verilator lint_on SPECIFYIGN
endmodule
`endcelldefine

`celldefine
module guardcell__tap_2 (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    // verilator lint_off UNUSEDSIGNAL
    input VPWR;
    input VGND;
    // verilator lint_on UNUSEDSIGNAL
`endif
endmodule
`endcelldefine
