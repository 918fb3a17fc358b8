*SPEF "ieee 1481-1999"
*DESIGN "straight"
*DATE "05:25:50 Monday December 21, 2026"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a
*2 n1
*3 y
*4 u0
*5 u1

*PORTS
a I
y O

*D_NET *1 0.00399381
*CONN
*P a I
*I *4:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 a 0.0019969
2 *4:A 0.0019969
*RES
1 a *4:A 38.1989 
*END

*D_NET *2 0.00870031
*CONN
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *4:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 *5:A 7.54373e-05
2 *4:Y 0
3 *2:6 0.00435016
4 *2:4 0.00427472
*RES
1 *4:Y *2:4 23.178 
2 *2:4 *2:6 239.926 
3 *2:6 *5:A 27.5786 
*END

*D_NET *3 0.00107558
*CONN
*P y O
*I *5:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 y 0.000537789
2 *5:Y 0.000537789
*RES
1 *5:Y y 25.649 
*END
