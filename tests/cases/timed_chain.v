// The six cells in a chain with fan-out and reconvergence, written as Yosys writes a mapped netlist.
module timed_chain(a, b, c, d, s, y, z);
  input a;
  input b;
  input c;
  input d;
  input [1:0] s;
  output y;
  output z;
  wire _0_;
  wire _1_;
  wire _2_;
  wire _3_;
  wire _4_;
  wire _5_;
  sky130_fd_sc_hd__buf_8 _10_ (.A(a), .X(_0_));
  sky130_fd_sc_hd__xnor2_1 _11_ (.A(_0_), .B(b), .Y(_1_));
  sky130_fd_sc_hd__mux2i_2 _12_ (.A0(_1_), .A1(c), .S(s[0]), .Y(_2_));
  sky130_fd_sc_hd__o21ai_4 _13_ (.A1(_2_), .A2(d), .B1(s[1]), .Y(_3_));
  sky130_fd_sc_hd__a2111o_1 _14_ (.A1(_3_), .A2(c), .B1(_1_), .C1(d), .D1(b), .X(_4_));
  sky130_fd_sc_hd__nand3b_1 _15_ (.A_N(s[1]), .B(_4_), .C(_0_), .Y(_5_));
  sky130_fd_sc_hd__buf_8 _16_ (.A(_5_), .X(y));
  sky130_fd_sc_hd__o21ai_4 _17_ (.A1(_1_), .A2(_2_), .B1(d), .Y(z));
endmodule
