*SPEF "IEEE 1481-1998"
*DESIGN "star_10_c"
*DATE "seed 1024"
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

*NAME_MAP
*1 star_10_c
*2 drv
*3 s1
*4 s2
*5 s3
*6 s4
*7 s5
*8 s6

*D_NET *1 0.0124085016719997

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:CLK I *D sg13g2_dfrbp_1
*I *4:RESET_B I *D sg13g2_dfrbp_1
*I *5:D I *D sg13g2_dfrbp_1
*I *6:RESET_B I *D sg13g2_dfrbp_1
*I *7:RESET_B I *D sg13g2_dfrbp_1
*I *8:D I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.000686313387632509
2 *1:1 0.00167424168339761
3 *1:2 0.000403190834492607
4 *3:CLK 0.00129535319063291
5 *4:RESET_B 0.00154643973784609
6 *5:D 0.00159693961081032
7 *1:6 0.0014459563863018
8 *6:RESET_B 0.000744625409257268
9 *7:RESET_B 0.00117643953665236
10 *8:D 0.00183900189497625

*RES
1 *1:1 *2:Q 0.00725325807565241
2 *1:2 *1:1 0.0213572621268156
3 *3:CLK *1:2 0.0199676477509748
4 *4:RESET_B *1:1 0.021333469231193
5 *5:D *1:1 0.0265370055542446
6 *1:6 *1:1 0.00305228851575803
7 *6:RESET_B *1:6 0.0202310047721601
8 *7:RESET_B *1:1 0.00402087639110303
9 *8:D *1:1 0.0240032479679555
*END
