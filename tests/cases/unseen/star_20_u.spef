*SPEF "IEEE 1481-1998"
*DESIGN "star_20_u"
*DATE "seed 900009"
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

*D_NET star_20_u 0.018562286143812

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:CLK I *D sg13g2_dfrbp_1
*I s4:CLK I *D sg13g2_dfrbp_1
*I s5:CLK I *D sg13g2_dfrbp_1
*I s6:CLK I *D sg13g2_dfrbp_1
*I s7:CLK I *D sg13g2_dfrbp_1
*I s8:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000539270322968191
2 star_20_u:1 0.00154587412552125
3 star_20_u:2 0.000255873039467676
4 s1:D 0.00150148739028097
5 star_20_u:4 0.00105402842724785
6 star_20_u:5 0.000609505293199647
7 s2:D 0.000186500489988057
8 star_20_u:7 0.00157948080260596
9 s3:CLK 0.000701218957610244
10 s4:CLK 0.00195802046086135
11 s5:CLK 0.0015581908429254
12 star_20_u:11 0.000617325611472475
13 star_20_u:12 0.00118713523404794
14 s6:CLK 0.00145169985570348
15 star_20_u:14 0.000694863694478401
16 star_20_u:15 0.000210444682589407
17 star_20_u:16 0.000805422852765423
18 s7:CLK 0.000405518701673914
19 star_20_u:18 0.000302054507070905
20 s8:RESET_B 0.0013983708513335

*RES
1 star_20_u:1 drv:Q 7.51715906954508
2 star_20_u:2 star_20_u:1 23.0702015224019
3 s1:D star_20_u:2 14.539768669779
4 star_20_u:4 star_20_u:1 18.3076285892043
5 star_20_u:5 star_20_u:4 29.0853022032995
6 s2:D star_20_u:5 18.9693168224903
7 star_20_u:7 star_20_u:1 21.0147375610922
8 s3:CLK star_20_u:7 28.2227795567135
9 s4:CLK star_20_u:1 17.6080609820425
10 s5:CLK star_20_u:1 22.5748039940013
11 star_20_u:11 star_20_u:1 18.2766450663582
12 star_20_u:12 star_20_u:11 8.77884976496155
13 s6:CLK star_20_u:12 24.5195317366804
14 star_20_u:14 star_20_u:1 27.2335943846741
15 star_20_u:15 star_20_u:14 2.15421831408579
16 star_20_u:16 star_20_u:15 24.6916989783542
17 s7:CLK star_20_u:16 1.49218031823649
18 star_20_u:18 star_20_u:1 23.3163612318541
19 s8:RESET_B star_20_u:18 20.7591768089657
*END
