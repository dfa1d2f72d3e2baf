*SPEF "IEEE 1481-1998"
*DESIGN "small"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 core/_12_
*2 core/_30_
*3 result
*4 core/_07_
*5 core/_41_
*6 core/_45_

*PORTS
*3 O

// result is driven by buf_8 and loads buf_6 A and the output port, with a resistor loop
*D_NET *3 2.5
*CONN
*I *1:X O *D sky130_fd_sc_hd__buf_8
*I *2:A I *D sky130_fd_sc_hd__buf_6
*P *3 O
*CAP
1 *1:X 0.5
2 *3:1 1.0
3 *4:2 *3:1 0.25
4 *2:A 0.4
5 *3 0.35
*RES
1 *1:X *3:1 0.12
2 *3:1 *2:A 0.2
3 *3:1 *3 0.05
4 *2:A *3 0.3
*END

*D_NET *4 0.75
*CONN
*I *5:Y O *D sky130_fd_sc_hd__xnor2_1
*I *6:A I *D sky130_fd_sc_hd__nor2_1
*CAP
1 *5:Y 0.2
2 *4:2 *3:1 0.25
3 *6:A 0.3
*RES
1 *5:Y *4:2 0.04
2 *4:2 *6:A 0.06
*END
