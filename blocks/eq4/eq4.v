// eq4: 4-bit equality comparator, eq = (a == b). Combinational; the block of the guardcell spine.
module eq4 (
    input  [3:0] a,
    input  [3:0] b,
    output       eq
);
  assign eq = (a == b);
endmodule
