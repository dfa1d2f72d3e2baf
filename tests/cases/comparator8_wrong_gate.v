// comparator8 as make map wrote it, with instance _088_ changed from nand2_1 to nor2_1.

module comparator8(a, b, equal, greater, less, larger, parity);
  input [7:0] a;
  wire [7:0] a;
  input [7:0] b;
  wire [7:0] b;
  output equal;
  wire equal;
  output greater;
  wire greater;
  output less;
  wire less;
  output [7:0] larger;
  wire [7:0] larger;
  output parity;
  wire parity;
  wire _000_;
  wire _001_;
  wire _002_;
  wire _003_;
  wire _004_;
  wire _005_;
  wire _006_;
  wire _007_;
  wire _008_;
  wire _009_;
  wire _010_;
  wire _011_;
  wire _012_;
  wire _013_;
  wire _014_;
  wire _015_;
  wire _016_;
  wire _017_;
  wire _018_;
  wire _019_;
  wire _020_;
  wire _021_;
  wire _022_;
  wire _023_;
  wire _024_;
  wire _025_;
  wire _026_;
  wire _027_;
  wire _028_;
  wire _029_;
  wire _030_;
  wire _031_;
  wire _032_;
  wire _033_;
  wire _034_;
  wire _035_;
  wire _036_;
  wire _037_;
  wire _038_;
  wire _039_;
  wire _040_;
  wire _041_;
  wire _042_;
  wire _043_;
  wire _044_;
  wire _045_;
  wire _046_;
  wire _047_;
  wire _048_;
  wire _049_;
  wire _050_;
  wire _051_;
  wire _052_;
  wire _053_;
  wire _054_;
  wire _055_;
  wire _056_;
  wire _057_;
  wire _058_;
  wire _059_;
  wire _060_;
  wire _061_;
  wire _062_;
  wire _063_;
  wire _064_;
  wire _065_;
  wire _066_;
  wire _067_;
  wire _068_;
  sky130_fd_sc_hd__inv_1 _069_ (
    .A(a[7]),
    .Y(_009_)
  );
  sky130_fd_sc_hd__inv_1 _070_ (
    .A(a[5]),
    .Y(_010_)
  );
  sky130_fd_sc_hd__inv_1 _071_ (
    .A(b[5]),
    .Y(_011_)
  );
  sky130_fd_sc_hd__inv_1 _072_ (
    .A(a[6]),
    .Y(_012_)
  );
  sky130_fd_sc_hd__inv_1 _073_ (
    .A(b[6]),
    .Y(_013_)
  );
  sky130_fd_sc_hd__inv_1 _074_ (
    .A(b[4]),
    .Y(_014_)
  );
  sky130_fd_sc_hd__inv_1 _075_ (
    .A(a[4]),
    .Y(_015_)
  );
  sky130_fd_sc_hd__inv_1 _076_ (
    .A(b[3]),
    .Y(_016_)
  );
  sky130_fd_sc_hd__inv_1 _077_ (
    .A(a[3]),
    .Y(_017_)
  );
  sky130_fd_sc_hd__inv_1 _078_ (
    .A(b[2]),
    .Y(_018_)
  );
  sky130_fd_sc_hd__inv_1 _079_ (
    .A(a[2]),
    .Y(_019_)
  );
  sky130_fd_sc_hd__inv_1 _080_ (
    .A(b[1]),
    .Y(_020_)
  );
  sky130_fd_sc_hd__inv_1 _081_ (
    .A(a[1]),
    .Y(_021_)
  );
  sky130_fd_sc_hd__inv_1 _082_ (
    .A(a[0]),
    .Y(_022_)
  );
  sky130_fd_sc_hd__inv_1 _083_ (
    .A(b[0]),
    .Y(_023_)
  );
  sky130_fd_sc_hd__nor2_1 _084_ (
    .A(a[7]),
    .B(b[7]),
    .Y(_024_)
  );
  sky130_fd_sc_hd__inv_1 _085_ (
    .A(_024_),
    .Y(larger[7])
  );
  sky130_fd_sc_hd__xnor2_1 _086_ (
    .A(_009_),
    .B(b[7]),
    .Y(_025_)
  );
  sky130_fd_sc_hd__nor2_1 _087_ (
    .A(_012_),
    .B(b[6]),
    .Y(_026_)
  );
  sky130_fd_sc_hd__nor2_1 _088_ (
    .A(a[6]),
    .B(_013_),
    .Y(_027_)
  );
  sky130_fd_sc_hd__nor2_1 _089_ (
    .A(a[6]),
    .B(_013_),
    .Y(_028_)
  );
  sky130_fd_sc_hd__a2111o_1 _090_ (
    .A1(_010_),
    .A2(b[5]),
    .B1(_025_),
    .C1(_026_),
    .D1(_028_),
    .X(_029_)
  );
  sky130_fd_sc_hd__nor2_1 _091_ (
    .A(_010_),
    .B(b[5]),
    .Y(_030_)
  );
  sky130_fd_sc_hd__nor2_1 _092_ (
    .A(b[4]),
    .B(_015_),
    .Y(_031_)
  );
  sky130_fd_sc_hd__nor2_1 _093_ (
    .A(_030_),
    .B(_031_),
    .Y(_032_)
  );
  sky130_fd_sc_hd__inv_1 _094_ (
    .A(_032_),
    .Y(_033_)
  );
  sky130_fd_sc_hd__nor2_1 _095_ (
    .A(_014_),
    .B(a[4]),
    .Y(_034_)
  );
  sky130_fd_sc_hd__nor2_1 _096_ (
    .A(_029_),
    .B(_034_),
    .Y(_035_)
  );
  sky130_fd_sc_hd__nand2_1 _097_ (
    .A(_032_),
    .B(_035_),
    .Y(_036_)
  );
  sky130_fd_sc_hd__nand2_1 _098_ (
    .A(_016_),
    .B(a[3]),
    .Y(_037_)
  );
  sky130_fd_sc_hd__nand2_1 _099_ (
    .A(_018_),
    .B(a[2]),
    .Y(_038_)
  );
  sky130_fd_sc_hd__nand2_1 _100_ (
    .A(_037_),
    .B(_038_),
    .Y(_039_)
  );
  sky130_fd_sc_hd__nor2_1 _101_ (
    .A(_016_),
    .B(a[3]),
    .Y(_040_)
  );
  sky130_fd_sc_hd__nand2_1 _102_ (
    .A(b[3]),
    .B(_017_),
    .Y(_041_)
  );
  sky130_fd_sc_hd__nor2_1 _103_ (
    .A(_018_),
    .B(a[2]),
    .Y(_042_)
  );
  sky130_fd_sc_hd__nand2_1 _104_ (
    .A(b[2]),
    .B(_019_),
    .Y(_043_)
  );
  sky130_fd_sc_hd__nand3b_1 _105_ (
    .A_N(_039_),
    .B(_041_),
    .C(_043_),
    .Y(_044_)
  );
  sky130_fd_sc_hd__nand2_1 _106_ (
    .A(_020_),
    .B(a[1]),
    .Y(_045_)
  );
  sky130_fd_sc_hd__nor2_1 _107_ (
    .A(_020_),
    .B(a[1]),
    .Y(_046_)
  );
  sky130_fd_sc_hd__nand2_1 _108_ (
    .A(_022_),
    .B(b[0]),
    .Y(_047_)
  );
  sky130_fd_sc_hd__nand2_1 _109_ (
    .A(_045_),
    .B(_047_),
    .Y(_048_)
  );
  sky130_fd_sc_hd__xnor2_1 _110_ (
    .A(b[1]),
    .B(a[1]),
    .Y(_049_)
  );
  sky130_fd_sc_hd__nor2_1 _111_ (
    .A(_046_),
    .B(_048_),
    .Y(_050_)
  );
  sky130_fd_sc_hd__nand2_1 _112_ (
    .A(_047_),
    .B(_049_),
    .Y(_051_)
  );
  sky130_fd_sc_hd__a2111o_1 _113_ (
    .A1(_045_),
    .A2(_051_),
    .B1(_039_),
    .C1(_040_),
    .D1(_042_),
    .X(_052_)
  );
  sky130_fd_sc_hd__nand2_1 _114_ (
    .A(_039_),
    .B(_041_),
    .Y(_053_)
  );
  sky130_fd_sc_hd__a2111o_1 _115_ (
    .A1(_052_),
    .A2(_053_),
    .B1(_029_),
    .C1(_033_),
    .D1(_034_),
    .X(_054_)
  );
  sky130_fd_sc_hd__nor2_1 _116_ (
    .A(_029_),
    .B(_032_),
    .Y(_055_)
  );
  sky130_fd_sc_hd__nor2_1 _117_ (
    .A(_009_),
    .B(b[7]),
    .Y(_056_)
  );
  sky130_fd_sc_hd__nor2_1 _118_ (
    .A(_025_),
    .B(_027_),
    .Y(_057_)
  );
  sky130_fd_sc_hd__nor2_1 _119_ (
    .A(_055_),
    .B(_057_),
    .Y(_058_)
  );
  sky130_fd_sc_hd__nand2_1 _120_ (
    .A(_054_),
    .B(_058_),
    .Y(_059_)
  );
  sky130_fd_sc_hd__nor2_1 _121_ (
    .A(_056_),
    .B(_059_),
    .Y(less)
  );
  sky130_fd_sc_hd__nor2_1 _122_ (
    .A(_022_),
    .B(b[0]),
    .Y(_060_)
  );
  sky130_fd_sc_hd__nor2_1 _123_ (
    .A(_044_),
    .B(_060_),
    .Y(_061_)
  );
  sky130_fd_sc_hd__nand3b_1 _124_ (
    .A_N(_036_),
    .B(_050_),
    .C(_061_),
    .Y(_062_)
  );
  sky130_fd_sc_hd__inv_1 _125_ (
    .A(_062_),
    .Y(equal)
  );
  sky130_fd_sc_hd__o21ai_4 _126_ (
    .A1(_056_),
    .A2(_059_),
    .B1(_062_),
    .Y(_063_)
  );
  sky130_fd_sc_hd__inv_1 _127_ (
    .A(_063_),
    .Y(greater)
  );
  sky130_fd_sc_hd__mux2i_2 _128_ (
    .A0(_012_),
    .A1(_013_),
    .S(_063_),
    .Y(larger[6])
  );
  sky130_fd_sc_hd__mux2i_2 _129_ (
    .A0(_010_),
    .A1(_011_),
    .S(_063_),
    .Y(larger[5])
  );
  sky130_fd_sc_hd__mux2i_2 _130_ (
    .A0(_015_),
    .A1(_014_),
    .S(_063_),
    .Y(larger[4])
  );
  sky130_fd_sc_hd__mux2i_2 _131_ (
    .A0(_017_),
    .A1(_016_),
    .S(_063_),
    .Y(larger[3])
  );
  sky130_fd_sc_hd__mux2i_2 _132_ (
    .A0(_019_),
    .A1(_018_),
    .S(_063_),
    .Y(larger[2])
  );
  sky130_fd_sc_hd__mux2i_2 _133_ (
    .A0(_021_),
    .A1(_020_),
    .S(_063_),
    .Y(larger[1])
  );
  sky130_fd_sc_hd__mux2i_2 _134_ (
    .A0(_022_),
    .A1(_023_),
    .S(_063_),
    .Y(larger[0])
  );
  sky130_fd_sc_hd__xnor2_1 _135_ (
    .A(_016_),
    .B(b[2]),
    .Y(_064_)
  );
  sky130_fd_sc_hd__xnor2_1 _136_ (
    .A(b[6]),
    .B(b[4]),
    .Y(_065_)
  );
  sky130_fd_sc_hd__xnor2_1 _137_ (
    .A(_064_),
    .B(_065_),
    .Y(_066_)
  );
  sky130_fd_sc_hd__xnor2_1 _138_ (
    .A(b[7]),
    .B(b[5]),
    .Y(_067_)
  );
  sky130_fd_sc_hd__xnor2_1 _139_ (
    .A(b[1]),
    .B(b[0]),
    .Y(_068_)
  );
  sky130_fd_sc_hd__xnor2_1 _140_ (
    .A(_067_),
    .B(_068_),
    .Y(_000_)
  );
  sky130_fd_sc_hd__xnor2_1 _141_ (
    .A(_066_),
    .B(_000_),
    .Y(_001_)
  );
  sky130_fd_sc_hd__xnor2_1 _142_ (
    .A(a[3]),
    .B(a[0]),
    .Y(_002_)
  );
  sky130_fd_sc_hd__xnor2_1 _143_ (
    .A(a[5]),
    .B(a[4]),
    .Y(_003_)
  );
  sky130_fd_sc_hd__xnor2_1 _144_ (
    .A(_002_),
    .B(_003_),
    .Y(_004_)
  );
  sky130_fd_sc_hd__xnor2_1 _145_ (
    .A(a[2]),
    .B(a[1]),
    .Y(_005_)
  );
  sky130_fd_sc_hd__xnor2_1 _146_ (
    .A(a[7]),
    .B(a[6]),
    .Y(_006_)
  );
  sky130_fd_sc_hd__xnor2_1 _147_ (
    .A(_005_),
    .B(_006_),
    .Y(_007_)
  );
  sky130_fd_sc_hd__xnor2_1 _148_ (
    .A(_004_),
    .B(_007_),
    .Y(_008_)
  );
  sky130_fd_sc_hd__xnor2_1 _149_ (
    .A(_001_),
    .B(_008_),
    .Y(parity)
  );
endmodule
