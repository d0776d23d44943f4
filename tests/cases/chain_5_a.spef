*SPEF "IEEE 1481-1998"
*DESIGN "chain_5_a"
*DATE "seed 1001"
*VENDOR "ubtau"
*PROGRAM "ubtau cases"
*VERSION "1.0"
*DESIGN_FLOW "MISSING_NETS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET chain_5_a 5.40238672226612

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 1.93556547195469
2 chain_5_a:1 1.92666687732638
3 chain_5_a:2 0.552230824878283
4 chain_5_a:3 0.246451169532764
5 s1:RESET_B 0.741472378573996

*RES
1 chain_5_a:1 drv:Q 19.9331307175049
2 chain_5_a:2 chain_5_a:1 3.69449569816822
3 chain_5_a:3 chain_5_a:2 13.6786756222369
4 s1:RESET_B chain_5_a:3 7.1823243804763
*END
