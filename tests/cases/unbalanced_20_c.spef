*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_20_c"
*DATE "seed 1045"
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

*NAME_MAP
*1 unbalanced_20_c
*2 drv
*3 s1
*4 s2
*5 s3
*6 s4
*7 s5
*8 s6
*9 s7
*10 s8
*11 s9

*D_NET *1 19.9055570961927

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:RESET_B I *D sg13g2_dfrbp_1
*I *4:RESET_B I *D sg13g2_dfrbp_1
*I *5:CLK I *D sg13g2_dfrbp_1
*I *6:RESET_B I *D sg13g2_dfrbp_1
*I *7:D I *D sg13g2_dfrbp_1
*I *8:CLK I *D sg13g2_dfrbp_1
*I *9:CLK I *D sg13g2_dfrbp_1
*I *10:D I *D sg13g2_dfrbp_1
*I *11:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 1.93772136277392
2 *1:1 1.11239936015769
3 *1:2 0.93815076926157
4 *1:3 1.65899180101051
5 *1:4 0.921180080972332
6 *1:5 0.795532125571838
7 *1:6 0.264239482037731
8 *1:7 0.638536879834981
9 *3:RESET_B 0.635066190067864
10 *4:RESET_B 1.20295067223432
11 *5:CLK 0.466651039533352
12 *6:RESET_B 0.563255762917065
13 *1:12 1.76958918627061
14 *7:D 0.188931170286192
15 *1:14 1.57398073727303
16 *1:15 1.65639405514801
17 *8:CLK 1.81888620394586
18 *9:CLK 1.34997182152335
19 *10:D 0.344755267324486
20 *11:RESET_B 0.0683731280479756

*RES
1 *1:1 *2:Q 25.5962663663347
2 *1:2 *1:1 20.0024685403318
3 *1:3 *1:2 24.584048681429
4 *1:4 *1:3 29.1245274159327
5 *1:5 *1:4 5.64273430972355
6 *1:6 *1:5 26.4330893779388
7 *1:7 *1:6 10.5354575131281
8 *3:RESET_B *1:7 11.4193699107425
9 *4:RESET_B *1:7 25.9369976209955
10 *5:CLK *1:5 24.6379705774678
11 *6:RESET_B *1:5 7.91080909729313
12 *1:12 *1:3 4.4781539386748
13 *7:D *1:12 24.0727604661475
14 *1:14 *1:2 1.51150152273085
15 *1:15 *1:14 3.11050420772687
16 *8:CLK *1:15 6.97375564193908
17 *9:CLK *1:15 25.3480158178639
18 *10:D *1:14 6.32027738843021
19 *11:RESET_B *1:14 27.3712281033688
*END
