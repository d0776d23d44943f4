*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_10_b"
*DATE "seed 1041"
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

*D_NET unbalanced_10_b 12.0654193499949

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1
*I s2:RESET_B I *D sg13g2_dfrbp_1
*I s3:CLK I *D sg13g2_dfrbp_1
*I s4:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 1.97208876100315
2 unbalanced_10_b:1 1.11109279649126
3 unbalanced_10_b:2 0.794695376385774
4 unbalanced_10_b:3 1.95775081175327
5 unbalanced_10_b:4 1.78366933228637
6 s1:CLK 1.60024410621102
7 s2:RESET_B 0.979204543031724
8 s3:CLK 0.949793685309482
9 unbalanced_10_b:8 0.0694814476500382
10 s4:RESET_B 0.847398489872789

*RES
1 unbalanced_10_b:1 drv:Q 25.804616490032
2 unbalanced_10_b:2 unbalanced_10_b:1 14.3764278678763
3 unbalanced_10_b:3 unbalanced_10_b:2 7.35959444922147
4 unbalanced_10_b:4 unbalanced_10_b:3 17.3361961925867
5 s1:CLK unbalanced_10_b:4 24.0370171367852
6 s2:RESET_B unbalanced_10_b:3 9.49201114342885
7 s3:CLK unbalanced_10_b:3 19.5936120574915
8 unbalanced_10_b:8 unbalanced_10_b:2 13.7010178844675
9 s4:RESET_B unbalanced_10_b:8 23.227890530652
*END
