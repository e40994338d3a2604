// eq16: 16-bit equality comparator, eq = (a == b). Combinational; the block of the first deliverable, which holds
// every logic cell of it (the CPL XOR/XNOR through synthesis's XOR techmap, the rest through abc -liberty).
module eq16 (
    input  [15:0] a,
    input  [15:0] b,
    output        eq
);
  assign eq = (a == b);
endmodule
