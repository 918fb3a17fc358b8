// net p9 (*9) is not in t.v
*SPEF "ieee 1481-1999"
*DESIGN "t"
*DATE "05:06:50 Monday December 21, 2026"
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
*1 p0
*2 p1
*3 p2
*4 u0
*5 u1
*9 p9

*PORTS
p0 I
p2 O

*D_NET *1 0.00284399
*CONN
*P p0 I
*I *4:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 p0 0.001422
2 *4:A 0.001422
*RES
1 p0 *4:A 29.3353 
*END

*D_NET *2 0.0087433
*CONN
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *4:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 *5:A 0
2 *4:Y 0
3 *2:10 0.00159966
4 *2:6 0.00437165
5 *2:4 0.00277199
*RES
1 *4:Y *2:4 11.589 
2 *2:4 *2:6 77.8133 
3 *2:6 *2:10 44.953 
4 *2:10 *5:A 11.589 
*END

*D_NET *3 0.000600604
*CONN
*P p2 O
*I *5:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 p2 0.000300302
2 *5:Y 0.000300302
*RES
1 *5:Y p2 19.4719 
*END

*D_NET *9 0.001
*CONN
*P p0 I
*CAP
1 p0 0.001
*END
