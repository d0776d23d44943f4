*SPEF "IEEE 1481-1998"
*DESIGN "chain_10_c"
*DATE "seed 1006"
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

*NAME_MAP
*1 chain_10_c
*2 drv
*3 s1

*D_NET *1 0.00984254122527265

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:CLK I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.00161988592063195
2 *1:1 0.0013186690653311
3 *1:2 0.00165400311438944
4 *1:3 0.000692132142765342
5 *1:4 0.000463721691346465
6 *1:5 0.000702159368456396
7 *1:6 0.00167431156667827
8 *1:7 0.00120063740185913
9 *1:8 0.00013766165370241
10 *3:CLK 0.000379359300112135

*RES
1 *1:1 *2:Q 29.1204982283266
2 *1:2 *1:1 14.727518681273
3 *1:3 *1:2 10.5523834929817
4 *1:4 *1:3 3.96041556504512
5 *1:5 *1:4 24.4339819583339
6 *1:6 *1:5 3.45078561828406
7 *1:7 *1:6 5.51789676901719
8 *1:8 *1:7 29.0763369693965
9 *3:CLK *1:8 25.031545940044
*END
