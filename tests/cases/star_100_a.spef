*SPEF "IEEE 1481-1998"
*DESIGN "star_100_a"
*DATE "seed 1031"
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

*D_NET star_100_a 101.330105942977

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:CLK I *D sg13g2_dfrbp_1
*I s4:RESET_B I *D sg13g2_dfrbp_1
*I s5:RESET_B I *D sg13g2_dfrbp_1
*I s6:CLK I *D sg13g2_dfrbp_1
*I s7:CLK I *D sg13g2_dfrbp_1
*I s8:D I *D sg13g2_dfrbp_1
*I s9:D I *D sg13g2_dfrbp_1
*I s10:RESET_B I *D sg13g2_dfrbp_1
*I s11:CLK I *D sg13g2_dfrbp_1
*I s12:CLK I *D sg13g2_dfrbp_1
*I s13:RESET_B I *D sg13g2_dfrbp_1
*I s14:CLK I *D sg13g2_dfrbp_1
*I s15:CLK I *D sg13g2_dfrbp_1
*I s16:D I *D sg13g2_dfrbp_1
*I s17:RESET_B I *D sg13g2_dfrbp_1
*I s18:RESET_B I *D sg13g2_dfrbp_1
*I s19:RESET_B I *D sg13g2_dfrbp_1
*I s20:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.619224544140789
2 star_100_a:1 0.694602803798171
3 star_100_a:2 0.939552006831695
4 star_100_a:3 1.29883320628608
5 star_100_a:4 1.08440285943734
6 star_100_a:5 0.156378884132092
7 star_100_a:6 0.459731798414692
8 s1:RESET_B 1.92816971722659
9 s2:D 0.686940529833755
10 star_100_a:9 0.07003380931514
11 star_100_a:10 1.6264454120402
12 star_100_a:11 0.383990586960789
13 s3:CLK 0.159813321357396
14 star_100_a:13 1.03289137426124
15 star_100_a:14 1.51601048396727
16 star_100_a:15 0.140592769159316
17 star_100_a:16 0.071573822461981
18 star_100_a:17 1.56725736151697
19 s4:RESET_B 0.119206530834751
20 star_100_a:19 0.36018743845689
21 star_100_a:20 0.469575824585121
22 s5:RESET_B 1.07756205462364
23 star_100_a:22 1.45484350957456
24 star_100_a:23 1.25692968820439
25 star_100_a:24 0.193196288445363
26 star_100_a:25 1.66217577937853
27 star_100_a:26 1.40278363022869
28 s6:CLK 0.696767336681298
29 star_100_a:28 0.589488291761445
30 star_100_a:29 0.768671475637094
31 star_100_a:30 1.08176732795544
32 star_100_a:31 1.91723437255606
33 star_100_a:32 1.90127548151189
34 s7:CLK 0.362769714892016
35 s8:D 0.385170715978177
36 star_100_a:35 1.91922062537281
37 star_100_a:36 1.94318691089185
38 star_100_a:37 0.35311028552509
39 s9:D 0.268360881141037
40 star_100_a:39 1.23989209749537
41 star_100_a:40 0.986972267336475
42 s10:RESET_B 0.859460616894874
43 star_100_a:42 0.0723930129973354
44 star_100_a:43 0.844354508613449
45 star_100_a:44 0.733590040343768
46 star_100_a:45 1.67916150185662
47 star_100_a:46 0.209884843117553
48 star_100_a:47 0.0659106105554211
49 star_100_a:48 1.71011374505306
50 star_100_a:49 1.46939073064127
51 s11:CLK 1.60551616133375
52 star_100_a:51 1.64188580764958
53 star_100_a:52 1.27869583325719
54 star_100_a:53 0.28782821478724
55 star_100_a:54 1.245706238499
56 s12:CLK 1.85946354062524
57 star_100_a:56 1.84584144373333
58 s13:RESET_B 1.4248153533953
59 star_100_a:58 1.01972125782955
60 star_100_a:59 0.448986417735827
61 star_100_a:60 0.686992680464627
62 star_100_a:61 0.192102393097014
63 star_100_a:62 0.348543089425137
64 star_100_a:63 1.5368893382515
65 s14:CLK 1.94838161042014
66 star_100_a:65 1.50294462656583
67 star_100_a:66 0.919002610969262
68 star_100_a:67 0.982752217900655
69 star_100_a:68 0.459277007512256
70 star_100_a:69 0.130435501195119
71 star_100_a:70 0.850683411294321
72 s15:CLK 1.44935924021915
73 star_100_a:72 1.4622932623455
74 star_100_a:73 1.92126809342288
75 star_100_a:74 1.79886607431939
76 star_100_a:75 0.783544577609535
77 star_100_a:76 1.47471199165593
78 star_100_a:77 0.424978212208
79 star_100_a:78 1.19336475884949
80 star_100_a:79 0.850588719926013
81 star_100_a:80 0.480136459391309
82 s16:D 1.17906348224894
83 star_100_a:82 0.826113063934173
84 s17:RESET_B 0.188502231481335
85 star_100_a:84 0.272407321884635
86 star_100_a:85 1.9045045672814
87 star_100_a:86 0.328631920875392
88 star_100_a:87 1.53960010899317
89 star_100_a:88 1.0113020226529
90 s18:RESET_B 1.77470817874073
91 star_100_a:90 1.95298553114834
92 star_100_a:91 1.96157400332104
93 star_100_a:92 0.381436922281999
94 star_100_a:93 1.94601354373943
95 s19:RESET_B 1.96870218141701
96 star_100_a:95 0.506257264049946
97 star_100_a:96 1.71270482882675
98 star_100_a:97 1.30673021314468
99 star_100_a:98 1.07548201007782
100 s20:RESET_B 0.946756970705177

*RES
1 star_100_a:1 drv:Q 0.0269619518322954
2 star_100_a:2 star_100_a:1 0.00300378011005756
3 star_100_a:3 star_100_a:2 0.00614273990982968
4 star_100_a:4 star_100_a:3 0.0213054420680964
5 star_100_a:5 star_100_a:4 0.0191835257036459
6 star_100_a:6 star_100_a:5 0.00293238952345472
7 s1:RESET_B star_100_a:6 0.0208732317894643
8 s2:D star_100_a:1 0.0169739207624967
9 star_100_a:9 star_100_a:1 0.0272573783228603
10 star_100_a:10 star_100_a:9 0.0198079367839264
11 star_100_a:11 star_100_a:10 0.0106543573696832
12 s3:CLK star_100_a:11 0.00444459166899334
13 star_100_a:13 star_100_a:1 0.0186563460442564
14 star_100_a:14 star_100_a:13 0.00577412148822598
15 star_100_a:15 star_100_a:14 0.0165688402780832
16 star_100_a:16 star_100_a:15 0.00921971080282131
17 star_100_a:17 star_100_a:16 0.00948558309428468
18 s4:RESET_B star_100_a:17 0.0251671540981528
19 star_100_a:19 star_100_a:1 0.0117991826644225
20 star_100_a:20 star_100_a:19 0.00291801705928727
21 s5:RESET_B star_100_a:20 0.0126899339684982
22 star_100_a:22 star_100_a:1 0.00772267766852152
23 star_100_a:23 star_100_a:22 0.012791578080607
24 star_100_a:24 star_100_a:23 0.00478324255044238
25 star_100_a:25 star_100_a:24 0.0223244740987577
26 star_100_a:26 star_100_a:25 0.00767273087812247
27 s6:CLK star_100_a:26 0.0202086963011205
28 star_100_a:28 star_100_a:1 0.0266403209149892
29 star_100_a:29 star_100_a:28 0.0262467144217751
30 star_100_a:30 star_100_a:29 0.0233132202002595
31 star_100_a:31 star_100_a:30 0.00723276839951954
32 star_100_a:32 star_100_a:31 0.0184424586810537
33 s7:CLK star_100_a:32 0.0260610443735905
34 s8:D star_100_a:1 0.0177857726824644
35 star_100_a:35 star_100_a:1 0.00319183525266808
36 star_100_a:36 star_100_a:35 0.00810288898455733
37 star_100_a:37 star_100_a:36 0.009894346624364
38 s9:D star_100_a:37 0.00685360668774366
39 star_100_a:39 star_100_a:1 0.0195911848175944
40 star_100_a:40 star_100_a:39 0.0183868074368911
41 s10:RESET_B star_100_a:40 0.012302818663969
42 star_100_a:42 star_100_a:1 0.00980910491559661
43 star_100_a:43 star_100_a:42 0.014862164014704
44 star_100_a:44 star_100_a:43 0.0174895269042694
45 star_100_a:45 star_100_a:44 0.0114122885965995
46 star_100_a:46 star_100_a:45 0.0175947505475721
47 star_100_a:47 star_100_a:46 0.024590316526606
48 star_100_a:48 star_100_a:47 0.0254530344665948
49 star_100_a:49 star_100_a:48 0.0225948195682672
50 s11:CLK star_100_a:49 0.0242509991998005
51 star_100_a:51 star_100_a:1 0.0143646929387411
52 star_100_a:52 star_100_a:51 0.0238805172275236
53 star_100_a:53 star_100_a:52 0.0143219673960472
54 star_100_a:54 star_100_a:53 0.0178119716942792
55 s12:CLK star_100_a:54 0.025809271474576
56 star_100_a:56 star_100_a:1 0.013831015798497
57 s13:RESET_B star_100_a:56 0.0171977558927979
58 star_100_a:58 star_100_a:1 0.0225904266628423
59 star_100_a:59 star_100_a:58 0.0273797827557006
60 star_100_a:60 star_100_a:59 0.00952075244125783
61 star_100_a:61 star_100_a:60 0.0218797744399398
62 star_100_a:62 star_100_a:61 0.0214207632553204
63 star_100_a:63 star_100_a:62 0.00164969353930538
64 s14:CLK star_100_a:63 0.02248277689507
65 star_100_a:65 star_100_a:1 0.0287005314940516
66 star_100_a:66 star_100_a:65 0.00861797618459892
67 star_100_a:67 star_100_a:66 0.00976810314284616
68 star_100_a:68 star_100_a:67 0.00438716409868153
69 star_100_a:69 star_100_a:68 0.022588040386704
70 star_100_a:70 star_100_a:69 0.0145859877322405
71 s15:CLK star_100_a:70 0.0085307410643199
72 star_100_a:72 star_100_a:1 0.00786576034178327
73 star_100_a:73 star_100_a:72 0.0224186981961365
74 star_100_a:74 star_100_a:73 0.0148225046522346
75 star_100_a:75 star_100_a:74 0.0126749818307049
76 star_100_a:76 star_100_a:75 0.00993861742114968
77 star_100_a:77 star_100_a:76 0.0255344261615199
78 star_100_a:78 star_100_a:77 0.0133942630776844
79 star_100_a:79 star_100_a:78 0.0166432977611743
80 star_100_a:80 star_100_a:79 0.0138728100057247
81 s16:D star_100_a:80 0.0226765694349863
82 star_100_a:82 star_100_a:1 0.0061112790666325
83 s17:RESET_B star_100_a:82 0.00278892617429772
84 star_100_a:84 star_100_a:1 0.0219834339675373
85 star_100_a:85 star_100_a:84 0.0150473176473665
86 star_100_a:86 star_100_a:85 0.0253246058703553
87 star_100_a:87 star_100_a:86 0.00250809858058179
88 star_100_a:88 star_100_a:87 0.00524656013235324
89 s18:RESET_B star_100_a:88 0.0098366289336597
90 star_100_a:90 star_100_a:1 0.0215223328205238
91 star_100_a:91 star_100_a:90 0.0150081314101215
92 star_100_a:92 star_100_a:91 0.0177460207409648
93 star_100_a:93 star_100_a:92 0.0133129691065271
94 s19:RESET_B star_100_a:93 0.00310039802164167
95 star_100_a:95 star_100_a:1 0.0131451866073621
96 star_100_a:96 star_100_a:95 0.0206188965906078
97 star_100_a:97 star_100_a:96 0.00826160644913861
98 star_100_a:98 star_100_a:97 0.0165136437391253
99 s20:RESET_B star_100_a:98 0.0049210728575395
*END
