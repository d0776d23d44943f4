*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_5_u"
*DATE "seed 900013"
*VENDOR "ubtau"
*PROGRAM "ubtau cases"
*VERSION "1.0"
*DESIGN_FLOW "MISSING_NETS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET unbalanced_5_u 0.00576416454233314

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.00106564545663235
2 unbalanced_5_u:1 0.000549058458275587
3 unbalanced_5_u:2 0.000939854316267941
4 s1:RESET_B 0.0014686426592918
5 s2:D 0.00174096365186545

*RES
1 unbalanced_5_u:1 drv:Q 7.47269796496848
2 unbalanced_5_u:2 unbalanced_5_u:1 9.08178315106115
3 s1:RESET_B unbalanced_5_u:2 12.1195475585303
4 s2:D unbalanced_5_u:2 25.9860877449229
*END
