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
