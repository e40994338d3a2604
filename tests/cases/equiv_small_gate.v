// Gate netlist of tests/cases/equiv_small.v written as a case, one instance of each logic cell of lib/guardcell.v:
// n_ab = !(a&b), n_g = !((a&b)|c), x = n_g^d, x_n = !(n_g^d), y = !x, p = !(n_ab|c) = a&b&!c, z = !(p|x_n).
module equiv_small (a, b, c, d, y, z);
  input a;
  input b;
  input c;
  input d;
  output y;
  output z;
  wire n_ab;
  wire n_g;
  wire x;
  wire x_n;
  wire p;
  guardcell__nand2_1 u_nand (.A(a), .B(b), .Y(n_ab));
  guardcell__aoi21_1 u_aoi (.A1(a), .A2(b), .B1(c), .Y(n_g));
  guardcell__cplxor2_1 u_xor (.A(n_g), .B(d), .X(x), .Y(x_n));
  guardcell__inv_1 u_inv (.A(x), .Y(y));
  guardcell__nor2_1 u_nor (.A(n_ab), .B(c), .Y(p));
  guardcell__nor2_1 u_out (.A(p), .B(x_n), .Y(z));
endmodule
