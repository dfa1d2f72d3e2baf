// Made by: python3 -c 'from ipolate import nets, spef; print(spef.spef_text("ipolate_top", {"A": "I", "B": "I", "Y": "O"}, "Y", "u0:Y", nets.lumped(6.96e-15), spef.SpefUnits(1e-9, 1e-12, 1e3)), end="")' | sed 's/^\*C_UNIT 1 PF$/*C_UNIT 1 FF/'
*SPEF "IEEE 1481-1998"
*DESIGN "ipolate_top"
*DATE "Sun Dec 20 20:40:53 2026"
*VENDOR "ipolate"
*PROGRAM "ipolate"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
A I
B I
Y O

*D_NET Y 0.00696
*CONN
*P Y O
*I u0:Y O
*CAP
1 u0:Y 0.00696
*RES
1 u0:Y Y 0
*END
