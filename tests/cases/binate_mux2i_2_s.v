// mux2i_2 S slowed by nand3b_1 and three o21ai_4 inputs, Y loaded by seven o21ai_4 inputs.
module binate_mux2i_2_s (in, drive_side, load_side, a0, a1, y, slow1, slow2, slow3, out1, out2, out3, out4, out5, out6, out7);
  input in, drive_side, load_side, a0, a1;
  output y, slow1, slow2, slow3, out1, out2, out3, out4, out5, out6, out7;
  wire select;

  sky130_fd_sc_hd__nand3b_1 drive (.A_N(drive_side), .B(in), .C(drive_side), .Y(select));
  sky130_fd_sc_hd__o21ai_4 slow_load1 (.A1(select), .A2(load_side), .B1(load_side), .Y(slow1));
  sky130_fd_sc_hd__o21ai_4 slow_load2 (.A1(select), .A2(load_side), .B1(load_side), .Y(slow2));
  sky130_fd_sc_hd__o21ai_4 slow_load3 (.A1(select), .A2(load_side), .B1(load_side), .Y(slow3));

  sky130_fd_sc_hd__mux2i_2 dut (.A0(a0), .A1(a1), .S(select), .Y(y));
  sky130_fd_sc_hd__o21ai_4 load1 (.A1(y), .A2(load_side), .B1(load_side), .Y(out1));
  sky130_fd_sc_hd__o21ai_4 load2 (.A1(y), .A2(load_side), .B1(load_side), .Y(out2));
  sky130_fd_sc_hd__o21ai_4 load3 (.A1(y), .A2(load_side), .B1(load_side), .Y(out3));
  sky130_fd_sc_hd__o21ai_4 load4 (.A1(y), .A2(load_side), .B1(load_side), .Y(out4));
  sky130_fd_sc_hd__o21ai_4 load5 (.A1(y), .A2(load_side), .B1(load_side), .Y(out5));
  sky130_fd_sc_hd__o21ai_4 load6 (.A1(y), .A2(load_side), .B1(load_side), .Y(out6));
  sky130_fd_sc_hd__o21ai_4 load7 (.A1(y), .A2(load_side), .B1(load_side), .Y(out7));
endmodule
