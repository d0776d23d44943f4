*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_100_a"
*DATE "seed 1049"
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

*D_NET unbalanced_100_a 103.58857087634

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:CLK I *D sg13g2_dfrbp_1
*I s3:CLK I *D sg13g2_dfrbp_1
*I s4:RESET_B I *D sg13g2_dfrbp_1
*I s5:D I *D sg13g2_dfrbp_1
*I s6:RESET_B I *D sg13g2_dfrbp_1
*I s7:RESET_B I *D sg13g2_dfrbp_1
*I s8:CLK I *D sg13g2_dfrbp_1
*I s9:RESET_B I *D sg13g2_dfrbp_1
*I s10:D I *D sg13g2_dfrbp_1
*I s11:CLK I *D sg13g2_dfrbp_1
*I s12:CLK I *D sg13g2_dfrbp_1
*I s13:CLK I *D sg13g2_dfrbp_1
*I s14:D I *D sg13g2_dfrbp_1
*I s15:RESET_B I *D sg13g2_dfrbp_1
*I s16:CLK I *D sg13g2_dfrbp_1
*I s17:RESET_B I *D sg13g2_dfrbp_1
*I s18:RESET_B I *D sg13g2_dfrbp_1
*I s19:D I *D sg13g2_dfrbp_1
*I s20:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.765580937339627
2 unbalanced_100_a:1 1.92449061124735
3 unbalanced_100_a:2 0.491510073668275
4 unbalanced_100_a:3 1.79622224639212
5 unbalanced_100_a:4 0.774675265943917
6 unbalanced_100_a:5 0.478681431727757
7 unbalanced_100_a:6 0.727233663339031
8 unbalanced_100_a:7 1.52698913140874
9 unbalanced_100_a:8 1.24963247997029
10 unbalanced_100_a:9 1.20565485476743
11 unbalanced_100_a:10 1.90965340284546
12 unbalanced_100_a:11 0.6536590850631
13 unbalanced_100_a:12 0.620231924004257
14 unbalanced_100_a:13 1.24941584491676
15 unbalanced_100_a:14 1.57459273052206
16 unbalanced_100_a:15 1.95337090236626
17 unbalanced_100_a:16 1.28603802706513
18 unbalanced_100_a:17 1.29248246802598
19 unbalanced_100_a:18 0.0566337860929326
20 unbalanced_100_a:19 1.24922546541346
21 unbalanced_100_a:20 0.446253067641056
22 unbalanced_100_a:21 0.108593442897806
23 unbalanced_100_a:22 0.153619919778014
24 s1:D 0.954405265777239
25 unbalanced_100_a:24 1.20721797011846
26 unbalanced_100_a:25 1.49840573744182
27 s2:CLK 1.81343658017676
28 unbalanced_100_a:27 1.28815248354894
29 s3:CLK 0.213667454202064
30 s4:RESET_B 0.864034751036163
31 unbalanced_100_a:30 0.705906513621034
32 unbalanced_100_a:31 1.60093399215808
33 s5:D 0.363692302657935
34 unbalanced_100_a:33 1.156875122303
35 unbalanced_100_a:34 0.692326552133581
36 s6:RESET_B 0.920464004057785
37 unbalanced_100_a:36 0.665466925786808
38 unbalanced_100_a:37 0.700700872924179
39 s7:RESET_B 0.848572605455196
40 s8:CLK 0.535520547386999
41 unbalanced_100_a:40 0.44035276338991
42 unbalanced_100_a:41 0.498649040510529
43 unbalanced_100_a:42 1.03006676818394
44 unbalanced_100_a:43 0.339205956826435
45 unbalanced_100_a:44 0.126397408264643
46 s9:RESET_B 1.60946514238387
47 unbalanced_100_a:46 0.987947217114686
48 unbalanced_100_a:47 1.65947361657284
49 unbalanced_100_a:48 0.734719952412777
50 unbalanced_100_a:49 1.97851859870172
51 unbalanced_100_a:50 1.38055859032848
52 unbalanced_100_a:51 1.14989601384392
53 unbalanced_100_a:52 0.709584072656509
54 unbalanced_100_a:53 1.45415868706214
55 s10:D 0.825143474828474
56 s11:CLK 0.995931345336259
57 unbalanced_100_a:56 1.82178325674848
58 unbalanced_100_a:57 1.30222056969682
59 unbalanced_100_a:58 1.12147157492901
60 unbalanced_100_a:59 1.47445314599358
61 unbalanced_100_a:60 0.931891948994757
62 unbalanced_100_a:61 0.178184579806713
63 unbalanced_100_a:62 0.419665162463245
64 unbalanced_100_a:63 0.0544389367401573
65 unbalanced_100_a:64 1.7219135136244
66 unbalanced_100_a:65 1.85539788661753
67 unbalanced_100_a:66 1.52565845841005
68 s12:CLK 1.16997250852822
69 s13:CLK 0.810798627851998
70 unbalanced_100_a:69 0.498646426073734
71 unbalanced_100_a:70 1.66959498155927
72 s14:D 1.45185352245818
73 unbalanced_100_a:72 1.3862336943692
74 unbalanced_100_a:73 0.867885416587701
75 s15:RESET_B 0.0839328128350632
76 unbalanced_100_a:75 1.14329346993272
77 unbalanced_100_a:76 0.608288372039022
78 s16:CLK 0.614101675560449
79 unbalanced_100_a:78 0.727851130440652
80 unbalanced_100_a:79 1.71092297837654
81 unbalanced_100_a:80 1.74196229162898
82 unbalanced_100_a:81 1.4403321433475
83 unbalanced_100_a:82 0.975772478348823
84 unbalanced_100_a:83 0.828035338383873
85 unbalanced_100_a:84 1.66784183454789
86 unbalanced_100_a:85 1.21848218205084
87 unbalanced_100_a:86 0.888055540385773
88 unbalanced_100_a:87 1.21073356108406
89 unbalanced_100_a:88 0.347845863142884
90 unbalanced_100_a:89 1.81114066687931
91 unbalanced_100_a:90 1.96049998534934
92 s17:RESET_B 0.839773114246932
93 unbalanced_100_a:92 0.99813055297608
94 s18:RESET_B 1.93478177301004
95 unbalanced_100_a:94 0.239603192793063
96 unbalanced_100_a:95 1.69926126530864
97 s19:D 0.448810782710775
98 unbalanced_100_a:97 1.20479899077291
99 unbalanced_100_a:98 1.24771197629349
100 s20:RESET_B 0.290253600801149

*RES
1 unbalanced_100_a:1 drv:Q 19.0599096379097
2 unbalanced_100_a:2 unbalanced_100_a:1 23.2444589544933
3 unbalanced_100_a:3 unbalanced_100_a:2 22.3784355483694
4 unbalanced_100_a:4 unbalanced_100_a:3 12.2719308175007
5 unbalanced_100_a:5 unbalanced_100_a:4 4.86797673319013
6 unbalanced_100_a:6 unbalanced_100_a:5 25.2660204834717
7 unbalanced_100_a:7 unbalanced_100_a:6 14.4382698052137
8 unbalanced_100_a:8 unbalanced_100_a:7 18.6279245046762
9 unbalanced_100_a:9 unbalanced_100_a:8 28.9073732204803
10 unbalanced_100_a:10 unbalanced_100_a:9 8.80209043708389
11 unbalanced_100_a:11 unbalanced_100_a:10 29.2268372969368
12 unbalanced_100_a:12 unbalanced_100_a:11 4.81962177394943
13 unbalanced_100_a:13 unbalanced_100_a:12 27.3596618002646
14 unbalanced_100_a:14 unbalanced_100_a:13 24.2127723154303
15 unbalanced_100_a:15 unbalanced_100_a:14 1.21084180323028
16 unbalanced_100_a:16 unbalanced_100_a:15 1.5487172718202
17 unbalanced_100_a:17 unbalanced_100_a:16 24.3838455067573
18 unbalanced_100_a:18 unbalanced_100_a:17 17.8080578352361
19 unbalanced_100_a:19 unbalanced_100_a:18 18.0109899415635
20 unbalanced_100_a:20 unbalanced_100_a:19 6.81659171986395
21 unbalanced_100_a:21 unbalanced_100_a:20 18.1366208262155
22 unbalanced_100_a:22 unbalanced_100_a:21 7.63379493119529
23 s1:D unbalanced_100_a:22 24.5846847888301
24 unbalanced_100_a:24 unbalanced_100_a:18 27.9255311732464
25 unbalanced_100_a:25 unbalanced_100_a:24 25.8184885761274
26 s2:CLK unbalanced_100_a:25 21.7874617835485
27 unbalanced_100_a:27 unbalanced_100_a:17 25.2965449838995
28 s3:CLK unbalanced_100_a:27 3.82169749306112
29 s4:RESET_B unbalanced_100_a:17 7.90322361621784
30 unbalanced_100_a:30 unbalanced_100_a:14 20.8349565821497
31 unbalanced_100_a:31 unbalanced_100_a:30 27.0994541031844
32 s5:D unbalanced_100_a:31 23.9413622614049
33 unbalanced_100_a:33 unbalanced_100_a:14 10.7142742029659
34 unbalanced_100_a:34 unbalanced_100_a:33 9.39693768201408
35 s6:RESET_B unbalanced_100_a:34 19.240364535967
36 unbalanced_100_a:36 unbalanced_100_a:7 2.78792349058929
37 unbalanced_100_a:37 unbalanced_100_a:36 22.2865313042376
38 s7:RESET_B unbalanced_100_a:37 15.5016049875336
39 s8:CLK unbalanced_100_a:36 15.1165176159881
40 unbalanced_100_a:40 unbalanced_100_a:7 26.1339056051268
41 unbalanced_100_a:41 unbalanced_100_a:40 10.7383317885581
42 unbalanced_100_a:42 unbalanced_100_a:41 21.8486205615753
43 unbalanced_100_a:43 unbalanced_100_a:42 3.43882958272228
44 unbalanced_100_a:44 unbalanced_100_a:43 16.072865822365
45 s9:RESET_B unbalanced_100_a:44 11.0269660325714
46 unbalanced_100_a:46 unbalanced_100_a:6 6.00880178876204
47 unbalanced_100_a:47 unbalanced_100_a:46 8.33716862752102
48 unbalanced_100_a:48 unbalanced_100_a:47 29.7381148070292
49 unbalanced_100_a:49 unbalanced_100_a:48 16.6781084396391
50 unbalanced_100_a:50 unbalanced_100_a:49 8.02078494626338
51 unbalanced_100_a:51 unbalanced_100_a:50 8.82351942849962
52 unbalanced_100_a:52 unbalanced_100_a:51 3.99037542114481
53 unbalanced_100_a:53 unbalanced_100_a:52 12.60350938387
54 s10:D unbalanced_100_a:53 6.73103417245196
55 s11:CLK unbalanced_100_a:53 13.5572979041207
56 unbalanced_100_a:56 unbalanced_100_a:4 28.1134311178283
57 unbalanced_100_a:57 unbalanced_100_a:56 3.19348501246215
58 unbalanced_100_a:58 unbalanced_100_a:57 10.9835001238803
59 unbalanced_100_a:59 unbalanced_100_a:58 19.9821611477986
60 unbalanced_100_a:60 unbalanced_100_a:59 27.7753229359757
61 unbalanced_100_a:61 unbalanced_100_a:60 14.3335947498103
62 unbalanced_100_a:62 unbalanced_100_a:61 19.9446945800356
63 unbalanced_100_a:63 unbalanced_100_a:62 22.783491223096
64 unbalanced_100_a:64 unbalanced_100_a:63 13.6543814370796
65 unbalanced_100_a:65 unbalanced_100_a:64 23.3917317186804
66 unbalanced_100_a:66 unbalanced_100_a:65 3.12449285534406
67 s12:CLK unbalanced_100_a:66 24.7581183290158
68 s13:CLK unbalanced_100_a:66 9.45315759329798
69 unbalanced_100_a:69 unbalanced_100_a:65 5.40554289662447
70 unbalanced_100_a:70 unbalanced_100_a:69 15.2654782281581
71 s14:D unbalanced_100_a:70 21.1706891353749
72 unbalanced_100_a:72 unbalanced_100_a:59 10.4995602717844
73 unbalanced_100_a:73 unbalanced_100_a:72 14.2809191309639
74 s15:RESET_B unbalanced_100_a:73 15.1197828088534
75 unbalanced_100_a:75 unbalanced_100_a:59 3.19794468044885
76 unbalanced_100_a:76 unbalanced_100_a:75 16.9547656590845
77 s16:CLK unbalanced_100_a:76 14.6757314272396
78 unbalanced_100_a:78 unbalanced_100_a:2 23.0531828252001
79 unbalanced_100_a:79 unbalanced_100_a:78 29.9888921313629
80 unbalanced_100_a:80 unbalanced_100_a:79 6.99292602680945
81 unbalanced_100_a:81 unbalanced_100_a:80 13.7598019097244
82 unbalanced_100_a:82 unbalanced_100_a:81 21.8651654213384
83 unbalanced_100_a:83 unbalanced_100_a:82 2.72127966381147
84 unbalanced_100_a:84 unbalanced_100_a:83 5.29533430183064
85 unbalanced_100_a:85 unbalanced_100_a:84 1.15858601091975
86 unbalanced_100_a:86 unbalanced_100_a:85 9.35352752943152
87 unbalanced_100_a:87 unbalanced_100_a:86 16.1996505569904
88 unbalanced_100_a:88 unbalanced_100_a:87 13.9219075451372
89 unbalanced_100_a:89 unbalanced_100_a:88 11.752407865302
90 unbalanced_100_a:90 unbalanced_100_a:89 11.1375814523077
91 s17:RESET_B unbalanced_100_a:90 18.6144377660142
92 unbalanced_100_a:92 unbalanced_100_a:87 10.608239020056
93 s18:RESET_B unbalanced_100_a:92 11.520046960462
94 unbalanced_100_a:94 unbalanced_100_a:84 3.81222390422299
95 unbalanced_100_a:95 unbalanced_100_a:94 21.2788155731658
96 s19:D unbalanced_100_a:95 10.9304942042361
97 unbalanced_100_a:97 unbalanced_100_a:81 24.3939988927885
98 unbalanced_100_a:98 unbalanced_100_a:97 3.40576869452756
99 s20:RESET_B unbalanced_100_a:98 2.90984271114492
*END
