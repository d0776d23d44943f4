*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_20_a"
*DATE "seed 1043"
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

*D_NET unbalanced_20_a 18.2541984965207

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:RESET_B I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:CLK I *D sg13g2_dfrbp_1
*I s5:D I *D sg13g2_dfrbp_1
*I s6:D I *D sg13g2_dfrbp_1
*I s7:D I *D sg13g2_dfrbp_1
*I s8:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.691753863848796
2 unbalanced_20_a:1 1.4573882978048
3 unbalanced_20_a:2 0.8965856909805
4 unbalanced_20_a:3 0.171810743833276
5 unbalanced_20_a:4 0.172958761697255
6 unbalanced_20_a:5 1.82876039350683
7 unbalanced_20_a:6 1.30276715916591
8 unbalanced_20_a:7 0.28227374078279
9 unbalanced_20_a:8 0.113797452535114
10 s1:D 1.65280426122666
11 s2:RESET_B 0.694381089967595
12 s3:RESET_B 0.698720292016522
13 s4:CLK 1.07379272832728
14 unbalanced_20_a:13 1.42797782950848
15 unbalanced_20_a:14 0.989701133161219
16 s5:D 1.39603047109811
17 unbalanced_20_a:16 1.21046673829336
18 s6:D 0.468320187895135
19 s7:D 1.42365349122972
20 s8:RESET_B 0.300254169641333

*RES
1 unbalanced_20_a:1 drv:Q 0.00636250375416552
2 unbalanced_20_a:2 unbalanced_20_a:1 0.0279962829816751
3 unbalanced_20_a:3 unbalanced_20_a:2 0.0191413432100571
4 unbalanced_20_a:4 unbalanced_20_a:3 0.0191343142367396
5 unbalanced_20_a:5 unbalanced_20_a:4 0.0200714473152998
6 unbalanced_20_a:6 unbalanced_20_a:5 0.0140104205172212
7 unbalanced_20_a:7 unbalanced_20_a:6 0.0040080947948346
8 unbalanced_20_a:8 unbalanced_20_a:7 0.0038378992492911
9 s1:D unbalanced_20_a:8 0.00370926847401536
10 s2:RESET_B unbalanced_20_a:8 0.0166124684868142
11 s3:RESET_B unbalanced_20_a:6 0.0285221838634467
12 s4:CLK unbalanced_20_a:6 0.0287507097717951
13 unbalanced_20_a:13 unbalanced_20_a:4 0.0155998093368689
14 unbalanced_20_a:14 unbalanced_20_a:13 0.0299200570487663
15 s5:D unbalanced_20_a:14 0.0178580821991591
16 unbalanced_20_a:16 unbalanced_20_a:2 0.0221098842784362
17 s6:D unbalanced_20_a:16 0.0130687474350008
18 s7:D unbalanced_20_a:16 0.0172740860035895
19 s8:RESET_B unbalanced_20_a:2 0.026439797916418
*END
