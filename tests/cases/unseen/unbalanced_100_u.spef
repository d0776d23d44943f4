*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_100_u"
*DATE "seed 900017"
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
*1 unbalanced_100_u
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

*D_NET *1 0.103045673591789

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:CLK I *D sg13g2_dfrbp_1
*I *4:RESET_B I *D sg13g2_dfrbp_1
*I *5:RESET_B I *D sg13g2_dfrbp_1
*I *6:D I *D sg13g2_dfrbp_1
*I *7:D I *D sg13g2_dfrbp_1
*I *8:D I *D sg13g2_dfrbp_1
*I *9:D I *D sg13g2_dfrbp_1
*I *10:D I *D sg13g2_dfrbp_1
*I *11:CLK I *D sg13g2_dfrbp_1
*I *12:D I *D sg13g2_dfrbp_1
*I *13:RESET_B I *D sg13g2_dfrbp_1
*I *14:CLK I *D sg13g2_dfrbp_1
*I *15:D I *D sg13g2_dfrbp_1
*I *16:D I *D sg13g2_dfrbp_1
*I *17:CLK I *D sg13g2_dfrbp_1
*I *18:CLK I *D sg13g2_dfrbp_1
*I *19:D I *D sg13g2_dfrbp_1
*I *20:RESET_B I *D sg13g2_dfrbp_1
*I *21:RESET_B I *D sg13g2_dfrbp_1
*I *22:CLK I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 5.77844247130737e-05
2 *1:1 0.000297610189523211
3 *1:2 0.000408387188225812
4 *1:3 0.000319668335348627
5 *1:4 0.000147842917810646
6 *1:5 0.000546568671022882
7 *1:6 0.000599566423371645
8 *1:7 0.00179821387756971
9 *1:8 0.000721351486753706
10 *1:9 0.00134118280835472
11 *1:10 0.00173505987588606
12 *1:11 0.00116539226972805
13 *1:12 0.000514032018927005
14 *1:13 0.00013797211089504
15 *1:14 0.000852385814342613
16 *1:15 0.000362898518624896
17 *1:16 0.00144821361389491
18 *1:17 0.00142340339271103
19 *1:18 0.00186824777465464
20 *1:19 0.000855348097580758
21 *1:20 0.00153655954035448
22 *1:21 0.00110579850068073
23 *1:22 0.00167717294363229
24 *1:23 0.00105550313117433
25 *1:24 0.000584534711715806
26 *1:25 0.000533453057257134
27 *1:26 0.00172396167330118
28 *1:27 0.000863327867605003
29 *1:28 0.000429983244435308
30 *1:29 0.00111248366094666
31 *1:30 0.00176973311362334
32 *3:CLK 0.000184341648519736
33 *1:32 0.000657370711232993
34 *4:RESET_B 0.00124311026932119
35 *5:RESET_B 0.00137398902803655
36 *1:35 0.00100864661926064
37 *1:36 0.00197919469587332
38 *6:D 0.000932157963690693
39 *1:38 0.00126567839421137
40 *1:39 0.00199694954434326
41 *7:D 0.00105460070589293
42 *1:41 0.00138609670704033
43 *1:42 0.00128430636468168
44 *1:43 0.00147273012876102
45 *1:44 0.00149785383526645
46 *1:45 0.000357226053572069
47 *1:46 0.000443126765494767
48 *1:47 0.000108945964859603
49 *1:48 0.00176715691547
50 *8:D 0.00135727597748216
51 *9:D 0.00169890272272102
52 *10:D 0.000948030459999224
53 *1:52 0.00134257835353552
54 *1:53 6.47928686161273e-05
55 *1:54 0.00136623278495089
56 *1:55 0.000511561579074811
57 *1:56 0.00158973649016651
58 *1:57 0.00125340727920853
59 *1:58 0.000286910393205364
60 *11:CLK 0.00141865170034171
61 *1:60 0.000476134494035448
62 *1:61 0.00100592557484553
63 *1:62 0.0004852822920645
64 *1:63 0.00166404682374779
65 *1:64 0.000660039168792821
66 *1:65 0.000580575815567502
67 *12:D 0.000738151359426938
68 *13:RESET_B 0.00078612175762744
69 *14:CLK 0.00162298633903489
70 *15:D 0.000844032456713675
71 *1:70 0.000882010509816001
72 *1:71 0.000404868767016023
73 *1:72 0.000211694352116932
74 *1:73 0.00135507607694099
75 *1:74 0.00154837203783683
76 *1:75 0.000529667088123802
77 *1:76 0.000598941807841421
78 *1:77 0.000295995516651836
79 *16:D 0.000714362161913882
80 *1:79 0.00122674651588435
81 *17:CLK 0.00122338484189806
82 *1:81 0.00157215756645872
83 *18:CLK 0.00127405273694795
84 *1:83 0.000798593021249196
85 *1:84 0.0017592939986859
86 *19:D 0.00119714107130234
87 *1:86 0.00193681885210122
88 *1:87 0.000454428737880918
89 *1:88 0.00166399125978446
90 *1:89 0.000792482417726124
91 *1:90 0.00183028257673333
92 *1:91 9.70291296316988e-05
93 *1:92 0.00129572352424224
94 *1:93 0.0016650894673736
95 *1:94 0.00196078348648932
96 *1:95 0.00165665592008154
97 *1:96 0.00131121249308832
98 *20:RESET_B 0.000624406062051923
99 *21:RESET_B 0.000889707152522032
100 *22:CLK 0.00156620418004614

*RES
1 *1:1 *2:Q 10.782236336242
2 *1:2 *1:1 5.78248085664767
3 *1:3 *1:2 28.6751902648494
4 *1:4 *1:3 16.1332854929639
5 *1:5 *1:4 13.1443871050416
6 *1:6 *1:5 4.59101888210051
7 *1:7 *1:6 17.2190238772692
8 *1:8 *1:7 15.4811014332842
9 *1:9 *1:8 28.6003697949597
10 *1:10 *1:9 3.16243362484705
11 *1:11 *1:10 16.6902030975466
12 *1:12 *1:11 2.06478347469151
13 *1:13 *1:12 13.1403378157766
14 *1:14 *1:13 9.20179608049611
15 *1:15 *1:14 21.6037989722446
16 *1:16 *1:15 25.8815857876793
17 *1:17 *1:16 25.5346136639438
18 *1:18 *1:17 7.87124455793263
19 *1:19 *1:18 27.0322370736112
20 *1:20 *1:19 12.9091112665335
21 *1:21 *1:20 28.0164780929993
22 *1:22 *1:21 26.8856131846122
23 *1:23 *1:22 2.96872670784787
24 *1:24 *1:23 22.1854162430349
25 *1:25 *1:24 13.9251531351685
26 *1:26 *1:25 26.2438418329106
27 *1:27 *1:26 27.2916402047882
28 *1:28 *1:27 11.2696182370621
29 *1:29 *1:28 2.6261564538895
30 *1:30 *1:29 28.1841090230905
31 *3:CLK *1:30 16.9181842780792
32 *1:32 *1:26 11.0634724759188
33 *4:RESET_B *1:32 15.6980254668647
34 *5:RESET_B *1:26 22.1828243421178
35 *1:35 *1:18 28.4734694097313
36 *1:36 *1:35 9.29275429302682
37 *6:D *1:36 9.82832365226398
38 *1:38 *1:18 3.40799548770674
39 *1:39 *1:38 11.085487658452
40 *7:D *1:39 8.36885835648259
41 *1:41 *1:14 13.367406083335
42 *1:42 *1:41 3.68940974010751
43 *1:43 *1:42 4.21371575911023
44 *1:44 *1:43 15.1410170414689
45 *1:45 *1:44 9.73213304762532
46 *1:46 *1:45 15.8623400758058
47 *1:47 *1:46 28.0650432150919
48 *1:48 *1:47 8.94710191722424
49 *8:D *1:48 20.5519641175393
50 *9:D *1:43 3.02738103386967
51 *10:D *1:43 20.475730771288
52 *1:52 *1:12 10.229515061886
53 *1:53 *1:52 3.82523050689517
54 *1:54 *1:53 14.3104810133612
55 *1:55 *1:54 9.76080929168579
56 *1:56 *1:55 22.7097292451034
57 *1:57 *1:56 10.288789487341
58 *1:58 *1:57 20.2060085929067
59 *11:CLK *1:58 7.9553797174129
60 *1:60 *1:12 15.1967668313455
61 *1:61 *1:60 10.5516212060897
62 *1:62 *1:61 5.83553187052023
63 *1:63 *1:62 9.06018008900993
64 *1:64 *1:63 22.3123235607109
65 *1:65 *1:64 29.784710090672
66 *12:D *1:65 1.80585045474837
67 *13:RESET_B *1:65 27.9389952279965
68 *14:CLK *1:63 15.0281192312882
69 *15:D *1:63 13.5478525506055
70 *1:70 *1:2 10.4399925919319
71 *1:71 *1:70 13.5434660268222
72 *1:72 *1:71 15.388045331648
73 *1:73 *1:72 25.4725568520084
74 *1:74 *1:73 2.46817869880855
75 *1:75 *1:74 22.5626022967035
76 *1:76 *1:75 28.1032772327748
77 *1:77 *1:76 19.3591986624362
78 *16:D *1:77 29.3766990493141
79 *1:79 *1:76 23.5948172156132
80 *17:CLK *1:79 9.73728572481167
81 *1:81 *1:70 19.8647118831645
82 *18:CLK *1:81 16.9869605129396
83 *1:83 *1:70 6.65669041201799
84 *1:84 *1:83 22.1008513506008
85 *19:D *1:84 2.18357190019291
86 *1:86 *1:2 18.4244987543563
87 *1:87 *1:86 2.90803337102773
88 *1:88 *1:87 7.71617756380777
89 *1:89 *1:88 10.4160864154264
90 *1:90 *1:89 27.1970305424967
91 *1:91 *1:90 9.50414826798426
92 *1:92 *1:91 1.08553386896261
93 *1:93 *1:92 26.3423887147
94 *1:94 *1:93 1.89450450743164
95 *1:95 *1:94 18.3378369949799
96 *1:96 *1:95 2.78606253071861
97 *20:RESET_B *1:96 13.3020194877515
98 *21:RESET_B *1:95 21.7820172768765
99 *22:CLK *1:95 19.2804708017317
*END
