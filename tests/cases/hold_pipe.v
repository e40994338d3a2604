// Planted case of the hold STA (tests/test_block_hold.py), written as source: two registers of the fixture
// Liberty (tests/cases/hold_fixture.lib) with one cell between them; the test writes its SPEF. The clock is the
// port clk ([block] clock_port of the case's config); d and q are data ports.
module hold_pipe (clk, d, q);
  input clk;
  input d;
  output q;
  wire n1;
  wire n2;
  hx_q17 r1 (.CK(clk), .D(d), .Q(n1));
  hx_gate u1 (.A(n1), .Y(n2));
  hx_q17 r2 (.CK(clk), .D(n2), .Q(q));
endmodule
