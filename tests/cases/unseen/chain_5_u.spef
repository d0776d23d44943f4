*SPEF "IEEE 1481-1998"
*DESIGN "chain_5_u"
*DATE "seed 900001"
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

*D_NET chain_5_u 0.00631351081116024

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000133677842201104
2 chain_5_u:1 0.0010509394364185
3 chain_5_u:2 0.00165271311661036
4 chain_5_u:3 0.00180412167862775
5 s1:D 0.00167205873730253

*RES
1 chain_5_u:1 drv:Q 17.9776357948246
2 chain_5_u:2 chain_5_u:1 18.1505156660613
3 chain_5_u:3 chain_5_u:2 20.6800198789811
4 s1:D chain_5_u:3 23.629714502632
*END
