// Gate netlist of tests/cases/equiv_eq16.v: Yosys 0.69, synth -flatten, $_XOR_/$_XNOR_ mapped to
// guardcell__cplxor2_1, then flow/yosys/synth.tcl's abc -liberty script (lib/guardcell__tt_025C_3v30.lib).
// A fixed input of tests/test_equiv.py, not regenerated.

module eq16(a, b, eq);
  input [15:0] a;
  wire [15:0] a;
  input [15:0] b;
  wire [15:0] b;
  output eq;
  wire eq;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _06_;
  wire _07_;
  wire _08_;
  wire _09_;
  wire _10_;
  wire _11_;
  wire _12_;
  wire _13_;
  wire _14_;
  wire _15_;
  wire _16_;
  wire _17_;
  wire _18_;
  wire _19_;
  wire _20_;
  wire _21_;
  wire _22_;
  wire _23_;
  wire _24_;
  wire _25_;
  wire _26_;
  wire _27_;
  wire _28_;
  wire _29_;
  wire _30_;
  wire _31_;
  wire _32_;
  wire _33_;
  guardcell__cplxor2_1 _34_ (
    .A(a[13]),
    .B(b[13]),
    .Y(_00_)
  );
  guardcell__cplxor2_1 _35_ (
    .A(a[6]),
    .B(b[6]),
    .Y(_01_)
  );
  guardcell__cplxor2_1 _36_ (
    .A(a[2]),
    .B(b[2]),
    .Y(_02_)
  );
  guardcell__cplxor2_1 _37_ (
    .A(a[10]),
    .B(b[10]),
    .Y(_03_)
  );
  guardcell__cplxor2_1 _38_ (
    .A(a[14]),
    .B(b[14]),
    .Y(_04_)
  );
  guardcell__cplxor2_1 _39_ (
    .A(a[0]),
    .B(b[0]),
    .Y(_05_)
  );
  guardcell__cplxor2_1 _40_ (
    .A(a[3]),
    .B(b[3]),
    .Y(_06_)
  );
  guardcell__cplxor2_1 _41_ (
    .A(a[15]),
    .B(b[15]),
    .Y(_07_)
  );
  guardcell__cplxor2_1 _42_ (
    .A(a[12]),
    .B(b[12]),
    .Y(_08_)
  );
  guardcell__cplxor2_1 _43_ (
    .A(a[1]),
    .B(b[1]),
    .Y(_09_)
  );
  guardcell__cplxor2_1 _44_ (
    .A(a[7]),
    .B(b[7]),
    .Y(_10_)
  );
  guardcell__cplxor2_1 _45_ (
    .A(a[5]),
    .B(b[5]),
    .Y(_11_)
  );
  guardcell__cplxor2_1 _46_ (
    .A(a[11]),
    .B(b[11]),
    .Y(_12_)
  );
  guardcell__cplxor2_1 _47_ (
    .A(a[9]),
    .B(b[9]),
    .Y(_13_)
  );
  guardcell__cplxor2_1 _48_ (
    .A(a[8]),
    .B(b[8]),
    .Y(_14_)
  );
  guardcell__inv_1 _49_ (
    .A(a[4]),
    .Y(_15_)
  );
  guardcell__nand2_1 _50_ (
    .A(_10_),
    .B(_00_),
    .Y(_16_)
  );
  guardcell__nand2_1 _51_ (
    .A(_02_),
    .B(_11_),
    .Y(_17_)
  );
  guardcell__nor2_1 _52_ (
    .A(_16_),
    .B(_17_),
    .Y(_18_)
  );
  guardcell__nor2_1 _53_ (
    .A(_15_),
    .B(b[4]),
    .Y(_19_)
  );
  guardcell__aoi21_1 _54_ (
    .A1(_15_),
    .A2(b[4]),
    .B1(_19_),
    .Y(_20_)
  );
  guardcell__nand2_1 _55_ (
    .A(_18_),
    .B(_20_),
    .Y(_21_)
  );
  guardcell__nand2_1 _56_ (
    .A(_07_),
    .B(_04_),
    .Y(_22_)
  );
  guardcell__inv_1 _57_ (
    .A(_22_),
    .Y(_23_)
  );
  guardcell__nand2_1 _58_ (
    .A(_05_),
    .B(_23_),
    .Y(_24_)
  );
  guardcell__nand2_1 _59_ (
    .A(_12_),
    .B(_06_),
    .Y(_25_)
  );
  guardcell__nand2_1 _60_ (
    .A(_13_),
    .B(_14_),
    .Y(_26_)
  );
  guardcell__nor2_1 _61_ (
    .A(_25_),
    .B(_26_),
    .Y(_27_)
  );
  guardcell__nand2_1 _62_ (
    .A(_01_),
    .B(_08_),
    .Y(_28_)
  );
  guardcell__nand2_1 _63_ (
    .A(_03_),
    .B(_09_),
    .Y(_29_)
  );
  guardcell__nor2_1 _64_ (
    .A(_28_),
    .B(_29_),
    .Y(_30_)
  );
  guardcell__nand2_1 _65_ (
    .A(_27_),
    .B(_30_),
    .Y(_31_)
  );
  guardcell__nor2_1 _66_ (
    .A(_24_),
    .B(_31_),
    .Y(_32_)
  );
  guardcell__inv_1 _67_ (
    .A(_32_),
    .Y(_33_)
  );
  guardcell__nor2_1 _68_ (
    .A(_21_),
    .B(_33_),
    .Y(eq)
  );
endmodule
