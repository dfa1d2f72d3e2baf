// Two inverters, a nand2_1, an xnor2_1 and a mux2i_2, written as write_verilog -noattr -noexpr writes a netlist.
module mapped_tiny(a, b, s, y, z);
  input a;
  wire a;
  input [1:0] b;
  wire [1:0] b;
  input s;
  wire s;
  output y;
  wire y;
  output z;
  wire z;
  wire _0_;
  wire _1_;
  wire _2_;
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(a),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _4_ (
    .A(_0_),
    .B(b[0]),
    .Y(_1_)
  );
  sky130_fd_sc_hd__xnor2_1 _5_ (
    .A(_1_),
    .B(b[1]),
    .Y(_2_)
  );
  sky130_fd_sc_hd__mux2i_2 _6_ (
    .A0(_2_),
    .A1(a),
    .S(s),
    .Y(y)
  );
  sky130_fd_sc_hd__inv_1 _7_ (
    .A(y),
    .Y(z)
  );
endmodule
