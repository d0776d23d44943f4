*SPEF "IEEE 1481-1998"
*DESIGN "chain_10_a"
*DATE "seed 1004"
*VENDOR "ubtau"
*PROGRAM "ubtau cases"
*VERSION "1.0"
*DESIGN_FLOW "MISSING_NETS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET chain_10_a 0.0116740667277509

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.00142287139496958
2 chain_10_a:1 0.00135348874120815
3 chain_10_a:2 7.1959342733839e-05
4 chain_10_a:3 0.000427393839132161
5 chain_10_a:4 0.00177088910089337
6 chain_10_a:5 0.000103502953042601
7 chain_10_a:6 0.00132745571193362
8 chain_10_a:7 0.00178570340567851
9 chain_10_a:8 0.00177717515945593
10 s1:RESET_B 0.00163362707870313

*RES
1 chain_10_a:1 drv:Q 0.0292174272590093
2 chain_10_a:2 chain_10_a:1 0.0185456154288905
3 chain_10_a:3 chain_10_a:2 0.0284069155349219
4 chain_10_a:4 chain_10_a:3 0.0094026327879927
5 chain_10_a:5 chain_10_a:4 0.0290706145529649
6 chain_10_a:6 chain_10_a:5 0.0268812008652385
7 chain_10_a:7 chain_10_a:6 0.00248041800676519
8 chain_10_a:8 chain_10_a:7 0.00122791725410238
9 s1:RESET_B chain_10_a:8 0.00874824395196842
*END
