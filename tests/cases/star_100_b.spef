*SPEF "IEEE 1481-1998"
*DESIGN "star_100_b"
*DATE "seed 1032"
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

*D_NET star_100_b 0.0990801208042231

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1
*I s2:CLK I *D sg13g2_dfrbp_1
*I s3:D I *D sg13g2_dfrbp_1
*I s4:CLK I *D sg13g2_dfrbp_1
*I s5:D I *D sg13g2_dfrbp_1
*I s6:CLK I *D sg13g2_dfrbp_1
*I s7:D I *D sg13g2_dfrbp_1
*I s8:CLK I *D sg13g2_dfrbp_1
*I s9:D I *D sg13g2_dfrbp_1
*I s10:CLK I *D sg13g2_dfrbp_1
*I s11:D I *D sg13g2_dfrbp_1
*I s12:CLK I *D sg13g2_dfrbp_1
*I s13:CLK I *D sg13g2_dfrbp_1
*I s14:D I *D sg13g2_dfrbp_1
*I s15:CLK I *D sg13g2_dfrbp_1
*I s16:CLK I *D sg13g2_dfrbp_1
*I s17:D I *D sg13g2_dfrbp_1
*I s18:RESET_B I *D sg13g2_dfrbp_1
*I s19:RESET_B I *D sg13g2_dfrbp_1
*I s20:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000547584121554666
2 star_100_b:1 0.000821059667793126
3 star_100_b:2 0.00156034467833178
4 star_100_b:3 0.00119267952068529
5 s1:CLK 0.00131228074129274
6 star_100_b:5 0.000168512206212908
7 star_100_b:6 0.00193347716451575
8 star_100_b:7 0.000344812380916381
9 star_100_b:8 0.000525429408179771
10 star_100_b:9 0.00193594830151156
11 s2:CLK 0.000385457654391573
12 star_100_b:11 0.000154694812469481
13 star_100_b:12 0.00118158697086746
14 star_100_b:13 0.00148410422163443
15 star_100_b:14 0.000998457208537175
16 star_100_b:15 0.000462967027669545
17 s3:D 0.00101507850690128
18 star_100_b:17 0.00141969315259225
19 star_100_b:18 0.000532821385082558
20 star_100_b:19 0.000806912600952516
21 star_100_b:20 0.00177336742776078
22 star_100_b:21 0.00107109513967122
23 star_100_b:22 0.00100269618667467
24 star_100_b:23 0.00104917265162453
25 star_100_b:24 0.000835462428369729
26 s4:CLK 0.00159096474297818
27 star_100_b:26 0.00177656079052657
28 s5:D 0.00155159647241695
29 star_100_b:28 0.000917814591018039
30 star_100_b:29 0.00130863223507094
31 s6:CLK 0.0011313784266195
32 star_100_b:31 0.000371902938630678
33 star_100_b:32 0.00148355907144169
34 star_100_b:33 0.000497513239300325
35 s7:D 0.00108478504559512
36 star_100_b:35 0.000938917034036902
37 star_100_b:36 0.00126227268525802
38 star_100_b:37 0.00146945601850239
39 star_100_b:38 0.0013573402675379
40 star_100_b:39 0.0019388839312607
41 star_100_b:40 0.00183647396507138
42 s8:CLK 0.0017942523543091
43 s9:D 0.000336947025448978
44 star_100_b:43 0.000140524655909996
45 star_100_b:44 0.0006289191876452
46 s10:CLK 0.000359637105678267
47 star_100_b:46 0.00172612023827808
48 star_100_b:47 0.000936490091738015
49 star_100_b:48 0.00110691332108469
50 star_100_b:49 0.000216135634883309
51 star_100_b:50 0.00174985005498277
52 s11:D 0.000750700536660158
53 star_100_b:52 0.000140413132925177
54 star_100_b:53 0.000307596873015004
55 star_100_b:54 0.000467421997294331
56 star_100_b:55 0.00016270154156412
57 star_100_b:56 0.00192702213022105
58 s12:CLK 0.00118196738709432
59 star_100_b:58 0.00118733509446223
60 star_100_b:59 0.000933438287040965
61 star_100_b:60 0.000846956065703011
62 star_100_b:61 0.00122365991464531
63 star_100_b:62 0.00083424864776849
64 s13:CLK 0.00159716666289248
65 star_100_b:64 0.000351582923472262
66 star_100_b:65 0.00109554343798002
67 star_100_b:66 0.00147904678186225
68 star_100_b:67 0.00110984478747055
69 star_100_b:68 0.000140786068199944
70 s14:D 0.000223483248443704
71 star_100_b:70 0.00036151405042834
72 star_100_b:71 7.33559255417903e-05
73 s15:CLK 0.00156647032804656
74 star_100_b:73 0.000893528116696641
75 star_100_b:74 0.000668102798910579
76 star_100_b:75 6.54391925527027e-05
77 star_100_b:76 0.00106196207900095
78 s16:CLK 0.00185605701416995
79 star_100_b:78 0.00194458529930958
80 star_100_b:79 0.000314004898489762
81 star_100_b:80 0.000855829360679587
82 star_100_b:81 0.000422002600478469
83 s17:D 0.00192109944661425
84 star_100_b:83 0.000531327738295346
85 star_100_b:84 0.00199939493899722
86 star_100_b:85 0.00172299412719345
87 star_100_b:86 0.000210719818216943
88 star_100_b:87 0.0010963891919984
89 star_100_b:88 0.000617465402446562
90 star_100_b:89 0.000469516319751689
91 star_100_b:90 0.000745208349759657
92 s18:RESET_B 0.00169974301193925
93 star_100_b:92 0.000122670384329924
94 star_100_b:93 0.000743498077785208
95 star_100_b:94 0.000193155726271577
96 star_100_b:95 0.000536170104621774
97 s19:RESET_B 0.00193402486215263
98 star_100_b:97 0.000841972347341081
99 star_100_b:98 0.00167480746491252
100 s20:D 0.0019466596171585

*RES
1 star_100_b:1 drv:Q 0.022147449306561
2 star_100_b:2 star_100_b:1 0.0123112344443441
3 star_100_b:3 star_100_b:2 0.00543579657820959
4 s1:CLK star_100_b:3 0.00927493300124341
5 star_100_b:5 star_100_b:1 0.0191254760385614
6 star_100_b:6 star_100_b:5 0.00611937355336604
7 star_100_b:7 star_100_b:6 0.00209149692793421
8 star_100_b:8 star_100_b:7 0.0261030926536659
9 star_100_b:9 star_100_b:8 0.007157982970188
10 s2:CLK star_100_b:9 0.00471337250650381
11 star_100_b:11 star_100_b:1 0.0201142141854339
12 star_100_b:12 star_100_b:11 0.00627726861792746
13 star_100_b:13 star_100_b:12 0.0121040593541387
14 star_100_b:14 star_100_b:13 0.0264717416051076
15 star_100_b:15 star_100_b:14 0.0270573931256709
16 s3:D star_100_b:15 0.00588376735995356
17 star_100_b:17 star_100_b:1 0.0174416169804536
18 star_100_b:18 star_100_b:17 0.00307293207375321
19 star_100_b:19 star_100_b:18 0.00406410095350828
20 star_100_b:20 star_100_b:19 0.010869829962184
21 star_100_b:21 star_100_b:20 0.00674933701320832
22 star_100_b:22 star_100_b:21 0.0162259706058121
23 star_100_b:23 star_100_b:22 0.0226739202423672
24 star_100_b:24 star_100_b:23 0.028584402210219
25 s4:CLK star_100_b:24 0.0173911203128941
26 star_100_b:26 star_100_b:1 0.0183759541591061
27 s5:D star_100_b:26 0.0241275882493295
28 star_100_b:28 star_100_b:1 0.0279350654576778
29 star_100_b:29 star_100_b:28 0.0105735141001972
30 s6:CLK star_100_b:29 0.0115741850938035
31 star_100_b:31 star_100_b:1 0.0133859895101628
32 star_100_b:32 star_100_b:31 0.0202138093061045
33 star_100_b:33 star_100_b:32 0.00691173939725458
34 s7:D star_100_b:33 0.0234814105282154
35 star_100_b:35 star_100_b:1 0.0222383874648251
36 star_100_b:36 star_100_b:35 0.0082967808421203
37 star_100_b:37 star_100_b:36 0.0187704679736666
38 star_100_b:38 star_100_b:37 0.0267798237201947
39 star_100_b:39 star_100_b:38 0.0111703628103923
40 star_100_b:40 star_100_b:39 0.0136782486679146
41 s8:CLK star_100_b:40 0.0112045147562422
42 s9:D star_100_b:1 0.0139508352222323
43 star_100_b:43 star_100_b:1 0.00556058411698091
44 star_100_b:44 star_100_b:43 0.00795171481360009
45 s10:CLK star_100_b:44 0.0240955993089322
46 star_100_b:46 star_100_b:1 0.0163620949182866
47 star_100_b:47 star_100_b:46 0.0108054724477146
48 star_100_b:48 star_100_b:47 0.00723515258717359
49 star_100_b:49 star_100_b:48 0.0123764292547614
50 star_100_b:50 star_100_b:49 0.0161173279818301
51 s11:D star_100_b:50 0.0202625421120815
52 star_100_b:52 star_100_b:1 0.0226155044646464
53 star_100_b:53 star_100_b:52 0.0211918060530386
54 star_100_b:54 star_100_b:53 0.0102723668826318
55 star_100_b:55 star_100_b:54 0.023108511210383
56 star_100_b:56 star_100_b:55 0.00777789379131038
57 s12:CLK star_100_b:56 0.013549925890808
58 star_100_b:58 star_100_b:1 0.0274227581606045
59 star_100_b:59 star_100_b:58 0.00890114390019041
60 star_100_b:60 star_100_b:59 0.0112188162425242
61 star_100_b:61 star_100_b:60 0.0220510252262111
62 star_100_b:62 star_100_b:61 0.00105761838215325
63 s13:CLK star_100_b:62 0.00886936261990614
64 star_100_b:64 star_100_b:1 0.00731954980785544
65 star_100_b:65 star_100_b:64 0.00652575947921426
66 star_100_b:66 star_100_b:65 0.0130692712905656
67 star_100_b:67 star_100_b:66 0.0154792771060642
68 star_100_b:68 star_100_b:67 0.00343256192982221
69 s14:D star_100_b:68 0.0259126765237197
70 star_100_b:70 star_100_b:1 0.0139038019649963
71 star_100_b:71 star_100_b:70 0.00914780904582763
72 s15:CLK star_100_b:71 0.0299793248170575
73 star_100_b:73 star_100_b:1 0.0107656959620605
74 star_100_b:74 star_100_b:73 0.0116041258705775
75 star_100_b:75 star_100_b:74 0.0290204904414962
76 star_100_b:76 star_100_b:75 0.00860099822262887
77 s16:CLK star_100_b:76 0.00585034756729019
78 star_100_b:78 star_100_b:1 0.00945354705024056
79 star_100_b:79 star_100_b:78 0.00596712175353265
80 star_100_b:80 star_100_b:79 0.0186774437731464
81 star_100_b:81 star_100_b:80 0.0287994324288788
82 s17:D star_100_b:81 0.0221641163380885
83 star_100_b:83 star_100_b:1 0.0104051157013836
84 star_100_b:84 star_100_b:83 0.0152327342406562
85 star_100_b:85 star_100_b:84 0.00774779698579422
86 star_100_b:86 star_100_b:85 0.00221220948965219
87 star_100_b:87 star_100_b:86 0.0019573227252762
88 star_100_b:88 star_100_b:87 0.00395938072139267
89 star_100_b:89 star_100_b:88 0.0164994903371849
90 star_100_b:90 star_100_b:89 0.00500385893336571
91 s18:RESET_B star_100_b:90 0.00100304588691991
92 star_100_b:92 star_100_b:1 0.0114803287851617
93 star_100_b:93 star_100_b:92 0.0185235869955549
94 star_100_b:94 star_100_b:93 0.0190005787086072
95 star_100_b:95 star_100_b:94 0.0199233015388966
96 s19:RESET_B star_100_b:95 0.0224944094349996
97 star_100_b:97 star_100_b:1 0.0125157403330478
98 star_100_b:98 star_100_b:97 0.00723180069755499
99 s20:D star_100_b:98 0.0191799567252107
*END
