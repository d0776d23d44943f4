*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_100_c"
*DATE "seed 1051"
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
*1 unbalanced_100_c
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
*12 s10
*13 s11
*14 s12
*15 s13
*16 s14
*17 s15
*18 s16
*19 s17
*20 s18
*21 s19
*22 s20
*23 s21

*D_NET *1 100.624019251607

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:D I *D sg13g2_dfrbp_1
*I *4:RESET_B I *D sg13g2_dfrbp_1
*I *5:CLK I *D sg13g2_dfrbp_1
*I *6:RESET_B I *D sg13g2_dfrbp_1
*I *7:CLK I *D sg13g2_dfrbp_1
*I *8:RESET_B I *D sg13g2_dfrbp_1
*I *9:CLK I *D sg13g2_dfrbp_1
*I *10:D I *D sg13g2_dfrbp_1
*I *11:RESET_B I *D sg13g2_dfrbp_1
*I *12:CLK I *D sg13g2_dfrbp_1
*I *13:RESET_B I *D sg13g2_dfrbp_1
*I *14:RESET_B I *D sg13g2_dfrbp_1
*I *15:CLK I *D sg13g2_dfrbp_1
*I *16:RESET_B I *D sg13g2_dfrbp_1
*I *17:RESET_B I *D sg13g2_dfrbp_1
*I *18:CLK I *D sg13g2_dfrbp_1
*I *19:RESET_B I *D sg13g2_dfrbp_1
*I *20:RESET_B I *D sg13g2_dfrbp_1
*I *21:CLK I *D sg13g2_dfrbp_1
*I *22:D I *D sg13g2_dfrbp_1
*I *23:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 1.67082893793028
2 *1:1 0.150153818888093
3 *1:2 1.53143786799173
4 *1:3 0.0605960421099228
5 *1:4 1.87699777574379
6 *1:5 1.39899880137337
7 *1:6 0.304993230280297
8 *1:7 1.61372085424423
9 *1:8 0.267384361882343
10 *1:9 1.97629060778874
11 *1:10 1.87753193893568
12 *1:11 0.140013540817316
13 *1:12 0.105515120257175
14 *1:13 0.0657396333628207
15 *1:14 1.25563898886444
16 *1:15 1.52559824462573
17 *1:16 0.0744255212085471
18 *1:17 1.09688999954122
19 *1:18 0.931727013925476
20 *1:19 1.30516295828575
21 *1:20 1.91828444724099
22 *1:21 0.103700757313211
23 *1:22 1.48002356818112
24 *1:23 1.99870725068905
25 *1:24 1.72704801565406
26 *1:25 0.145158383461217
27 *1:26 0.684425722590547
28 *1:27 0.97239258848155
29 *1:28 1.21883307189659
30 *3:D 1.50352918593757
31 *4:RESET_B 1.10005541145532
32 *1:31 0.124917075932079
33 *5:CLK 0.975450583052884
34 *6:RESET_B 1.20663856243556
35 *1:34 1.53646860804023
36 *7:CLK 0.420644595782534
37 *1:36 0.49153395762058
38 *1:37 0.774577684110555
39 *1:38 0.320166877559977
40 *1:39 1.77495651681628
41 *1:40 0.465624041853261
42 *1:41 1.16397711080833
43 *8:RESET_B 0.923862454476879
44 *1:43 1.582712416675
45 *9:CLK 0.101766861551965
46 *1:45 1.081482483001
47 *1:46 1.63530155397497
48 *1:47 1.65849321218867
49 *1:48 0.447400673813673
50 *1:49 1.68020181665965
51 *1:50 1.57522177822
52 *1:51 0.917423944272798
53 *10:D 1.91251354573289
54 *1:53 0.358256966490315
55 *11:RESET_B 0.231656560432095
56 *12:CLK 0.484481324783547
57 *1:56 1.1122303675123
58 *1:57 1.32153907868795
59 *1:58 0.78747441242515
60 *1:59 0.120999176412614
61 *1:60 0.510681392633457
62 *1:61 0.358330784058903
63 *13:RESET_B 1.24711154262109
64 *14:RESET_B 0.393695285197557
65 *1:64 1.04513917208935
66 *1:65 0.780026101777379
67 *1:66 0.257857362705008
68 *1:67 1.93339805054083
69 *15:CLK 0.285360125014702
70 *1:69 1.16715151634803
71 *1:70 1.43763596535349
72 *1:71 1.47010091685639
73 *1:72 1.32120013045002
74 *1:73 0.717112394245197
75 *1:74 1.85378366910415
76 *1:75 1.88386105946362
77 *1:76 1.12718210477926
78 *1:77 1.58822526834162
79 *16:RESET_B 1.77912477251419
80 *17:RESET_B 0.453410549542811
81 *18:CLK 1.63448147210066
82 *1:81 0.738610788050936
83 *19:RESET_B 0.705210459170233
84 *1:83 1.53314967602269
85 *1:84 0.561812673407691
86 *1:85 1.45497777599104
87 *1:86 0.197258486050074
88 *1:87 0.452319002106583
89 *1:88 0.974384326612067
90 *1:89 1.63486401675359
91 *1:90 1.69433554353789
92 *20:RESET_B 0.106744270490595
93 *21:CLK 0.895942324444701
94 *1:93 1.3558337453265
95 *22:D 1.97319224198637
96 *1:95 1.13581922789244
97 *1:96 0.450655070969331
98 *1:97 1.26234928734858
99 *1:98 0.694946688095729
100 *23:RESET_B 0.286966109330679

*RES
1 *1:1 *2:Q 0.00641474634289984
2 *1:2 *1:1 0.0242857704985057
3 *1:3 *1:2 0.0197331561497651
4 *1:4 *1:3 0.0213976579990731
5 *1:5 *1:4 0.00132806114849912
6 *1:6 *1:5 0.00747482264435812
7 *1:7 *1:6 0.0185760238143547
8 *1:8 *1:7 0.0225250639421706
9 *1:9 *1:8 0.017992995471387
10 *1:10 *1:9 0.00610417705388626
11 *1:11 *1:10 0.00424447695401122
12 *1:12 *1:11 0.0233159349503247
13 *1:13 *1:12 0.00718612952123197
14 *1:14 *1:13 0.00594462752242516
15 *1:15 *1:14 0.0170061168642821
16 *1:16 *1:15 0.00104206345799587
17 *1:17 *1:16 0.0265488414351327
18 *1:18 *1:17 0.010310520280514
19 *1:19 *1:18 0.018240514240407
20 *1:20 *1:19 0.00313994384219513
21 *1:21 *1:20 0.0058826681301758
22 *1:22 *1:21 0.029657308266706
23 *1:23 *1:22 0.00816262502624408
24 *1:24 *1:23 0.00577589317770495
25 *1:25 *1:24 0.0119076085844411
26 *1:26 *1:25 0.0133763958040674
27 *1:27 *1:26 0.010801246819659
28 *1:28 *1:27 0.0154141562014664
29 *3:D *1:28 0.00680150312454668
30 *4:RESET_B *1:20 0.00722133222019537
31 *1:31 *1:20 0.023003173049339
32 *5:CLK *1:31 0.0285523427671491
33 *6:RESET_B *1:31 0.0201042243462388
34 *1:34 *1:18 0.0266232220091945
35 *7:CLK *1:34 0.00848281027851892
36 *1:36 *1:18 0.0116849945365443
37 *1:37 *1:36 0.0244128882696047
38 *1:38 *1:37 0.0261635371684198
39 *1:39 *1:38 0.00456870438618726
40 *1:40 *1:39 0.0147259921329545
41 *1:41 *1:40 0.00604144975484477
42 *8:RESET_B *1:41 0.0140636983008665
43 *1:43 *1:13 0.00940763352459957
44 *9:CLK *1:43 0.0170883708731735
45 *1:45 *1:13 0.0141964202925201
46 *1:46 *1:45 0.0196616188273617
47 *1:47 *1:46 0.023061388103249
48 *1:48 *1:47 0.00191389998420986
49 *1:49 *1:48 0.0248469151469915
50 *1:50 *1:49 0.0143316114679848
51 *1:51 *1:50 0.0114321109120823
52 *10:D *1:51 0.0297430877223687
53 *1:53 *1:47 0.0113492724268758
54 *11:RESET_B *1:53 0.0192793819389249
55 *12:CLK *1:47 0.0295505202088738
56 *1:56 *1:12 0.023944192839447
57 *1:57 *1:56 0.00928271304775148
58 *1:58 *1:57 0.00561095534909366
59 *1:59 *1:58 0.0151621608583519
60 *1:60 *1:59 0.0101970795163454
61 *1:61 *1:60 0.00422333461652619
62 *13:RESET_B *1:61 0.00311640253483466
63 *14:RESET_B *1:61 0.0117328949715206
64 *1:64 *1:12 0.0114070947531694
65 *1:65 *1:64 0.0093582190744934
66 *1:66 *1:65 0.0225087119575092
67 *1:67 *1:66 0.0297443676137734
68 *15:CLK *1:67 0.00595446037313042
69 *1:69 *1:8 0.0244460198196568
70 *1:70 *1:69 0.0112499245603394
71 *1:71 *1:70 0.0257462999044955
72 *1:72 *1:71 0.00955807505546137
73 *1:73 *1:72 0.0215474996239126
74 *1:74 *1:73 0.00828746709613123
75 *1:75 *1:74 0.0117051564368979
76 *1:76 *1:75 0.0115008682152834
77 *1:77 *1:76 0.0189105783906202
78 *16:RESET_B *1:77 0.0144594185442182
79 *17:RESET_B *1:77 0.0137572123080454
80 *18:CLK *1:73 0.0245682525300526
81 *1:81 *1:73 0.0153148366015088
82 *19:RESET_B *1:81 0.00660765050213546
83 *1:83 *1:7 0.0118577063275125
84 *1:84 *1:83 0.0222591658973998
85 *1:85 *1:84 0.0170650514169381
86 *1:86 *1:85 0.0243171445134593
87 *1:87 *1:86 0.0126135333689622
88 *1:88 *1:87 0.02088080889521
89 *1:89 *1:88 0.00654847438574006
90 *1:90 *1:89 0.0281273834115656
91 *20:RESET_B *1:90 0.0230017067152489
92 *21:CLK *1:90 0.018088311507463
93 *1:93 *1:89 0.0113138266160641
94 *22:D *1:93 0.0198804479303555
95 *1:95 *1:7 0.0183608592385334
96 *1:96 *1:95 0.0222769297631642
97 *1:97 *1:96 0.0092846833119855
98 *1:98 *1:97 0.0067502763938782
99 *23:RESET_B *1:98 0.0215243340594869
*END
