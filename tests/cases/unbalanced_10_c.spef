*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_10_c"
*DATE "seed 1042"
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
*1 unbalanced_10_c
*2 drv
*3 s1
*4 s2
*5 s3
*6 s4

*D_NET *1 0.0104571104666504

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:CLK I *D sg13g2_dfrbp_1
*I *4:D I *D sg13g2_dfrbp_1
*I *5:CLK I *D sg13g2_dfrbp_1
*I *6:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.00171707718507599
2 *1:1 0.00125532380530148
3 *1:2 0.00118586590654513
4 *1:3 0.000694641075687031
5 *1:4 0.000971310384072655
6 *3:CLK 0.000429604510596864
7 *4:D 0.000523794284270872
8 *1:7 0.000778002083569734
9 *5:CLK 0.00174350051412953
10 *6:RESET_B 0.00115799071740114

*RES
1 *1:1 *2:Q 28.2519688045991
2 *1:2 *1:1 27.3567049817452
3 *1:3 *1:2 28.0169238442351
4 *1:4 *1:3 19.9246531220254
5 *3:CLK *1:4 9.60815331333472
6 *4:D *1:3 13.9137824671358
7 *1:7 *1:1 24.6358487291929
8 *5:CLK *1:7 21.4858458696527
9 *6:RESET_B *1:1 9.45814111593668
*END
