*SPEF "IEEE 1481-1998"
*DESIGN "no_sink"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// stub is driven by buf_8 and reaches no pin
*D_NET stub 0.003
*CONN
*I u1:X O *D sky130_fd_sc_hd__buf_8
*CAP
1 u1:X 0.001
2 stub:1 0.002
*RES
1 u1:X stub:1 25
*END
