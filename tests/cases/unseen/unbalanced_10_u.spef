*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_10_u"
*DATE "seed 900014"
*VENDOR "ubtau"
*PROGRAM "ubtau cases"
*VERSION "1.0"
*DESIGN_FLOW "MISSING_NETS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 unbalanced_10_u
*2 drv
*3 s1
*4 s2
*5 s3
*6 s4

*D_NET *1 10.9819028970832

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:RESET_B I *D sg13g2_dfrbp_1
*I *4:D I *D sg13g2_dfrbp_1
*I *5:RESET_B I *D sg13g2_dfrbp_1
*I *6:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 1.2722328517116
2 *1:1 0.520398495083471
3 *1:2 0.96485261325752
4 *1:3 1.49893316122196
5 *1:4 1.56561276018137
6 *3:RESET_B 0.29059083001067
7 *1:6 1.07062994499342
8 *4:D 1.99216252550593
9 *5:RESET_B 0.445382342906818
10 *6:RESET_B 1.36110737221049

*RES
1 *1:1 *2:Q 0.0297917409904263
2 *1:2 *1:1 0.0140746342427311
3 *1:3 *1:2 0.0117229802736498
4 *1:4 *1:3 0.0183980251512771
5 *3:RESET_B *1:4 0.013228568706867
6 *1:6 *1:2 0.00974960587990748
7 *4:D *1:6 0.00147731018122574
8 *5:RESET_B *1:1 0.00612999742892815
9 *6:RESET_B *1:1 0.0284644475490418
*END
