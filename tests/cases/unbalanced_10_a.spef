*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_10_a"
*DATE "seed 1040"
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

*D_NET unbalanced_10_a 0.00850013101644309

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:CLK I *D sg13g2_dfrbp_1
*I s4:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.00198395409969021
2 unbalanced_10_a:1 0.000202500788139566
3 unbalanced_10_a:2 0.000505791533204235
4 unbalanced_10_a:3 0.000665104435550395
5 unbalanced_10_a:4 0.00171741385464804
6 s1:CLK 0.000248296877564038
7 s2:D 0.00188994009563979
8 s3:CLK 0.000714273319512841
9 unbalanced_10_a:8 0.000194459135933605
10 s4:RESET_B 0.000378396876560362

*RES
1 unbalanced_10_a:1 drv:Q 0.0216617516026489
2 unbalanced_10_a:2 unbalanced_10_a:1 0.00326839085122648
3 unbalanced_10_a:3 unbalanced_10_a:2 0.0195488402066881
4 unbalanced_10_a:4 unbalanced_10_a:3 0.00336445375121389
5 s1:CLK unbalanced_10_a:4 0.0152486044885224
6 s2:D unbalanced_10_a:3 0.0147641337583578
7 s3:CLK unbalanced_10_a:3 0.00271407274066051
8 unbalanced_10_a:8 unbalanced_10_a:1 0.0135080613863776
9 s4:RESET_B unbalanced_10_a:8 0.00780561727734482
*END
