*SPEF "IEEE 1481-1998"
*DESIGN "chain_20_c"
*DATE "seed 1009"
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
*1 chain_20_c
*2 drv
*3 s1

*D_NET *1 23.5205233339152

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:D I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 1.03966417387674
2 *1:1 0.966439132675633
3 *1:2 0.424259342848201
4 *1:3 1.75609264818954
5 *1:4 1.85883994181577
6 *1:5 0.0567302501570964
7 *1:6 0.453617859048235
8 *1:7 1.92909673884078
9 *1:8 1.30111383177547
10 *1:9 1.3074422113987
11 *1:10 1.11502552840195
12 *1:11 1.86631660028091
13 *1:12 1.91497735889698
14 *1:13 1.68859715145211
15 *1:14 1.91044439606975
16 *1:15 1.52577768212403
17 *1:16 0.956300132439102
18 *1:17 0.646333775622155
19 *1:18 0.236905812357527
20 *3:D 0.56654876564457

*RES
1 *1:1 *2:Q 6.77670383240577
2 *1:2 *1:1 24.2577661620507
3 *1:3 *1:2 6.79557849115633
4 *1:4 *1:3 26.5030831120024
5 *1:5 *1:4 11.0139474874112
6 *1:6 *1:5 13.4768189703422
7 *1:7 *1:6 15.7516477930668
8 *1:8 *1:7 17.7203733816782
9 *1:9 *1:8 27.9178032058102
10 *1:10 *1:9 2.3071718533594
11 *1:11 *1:10 22.1274525723913
12 *1:12 *1:11 28.6370492571817
13 *1:13 *1:12 4.81617135502949
14 *1:14 *1:13 22.871523674137
15 *1:15 *1:14 23.3732690530218
16 *1:16 *1:15 1.33185735656659
17 *1:17 *1:16 17.4489231857147
18 *1:18 *1:17 20.4921113431386
19 *3:D *1:18 14.4067611133979
*END
