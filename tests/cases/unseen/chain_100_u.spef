*SPEF "IEEE 1481-1998"
*DESIGN "chain_100_u"
*DATE "seed 900005"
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
*1 chain_100_u
*2 drv
*3 s1

*D_NET *1 0.102756296588264

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:D I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.000132744816248894
2 *1:1 0.000244894148877316
3 *1:2 0.00077543749268904
4 *1:3 0.000231887579559947
5 *1:4 0.00116386495042611
6 *1:5 0.00177106756474643
7 *1:6 0.00173729700673797
8 *1:7 0.00193762047897104
9 *1:8 0.000320552986282388
10 *1:9 0.000468539162652325
11 *1:10 0.000325621127390291
12 *1:11 0.00124827640575927
13 *1:12 0.000203005506808095
14 *1:13 0.00142982457879543
15 *1:14 0.000526328029773994
16 *1:15 0.00102677222269803
17 *1:16 0.000422722117704427
18 *1:17 0.00125184827808064
19 *1:18 0.000927290064589255
20 *1:19 0.00072785489809994
21 *1:20 0.00104959078749583
22 *1:21 0.00144983814160968
23 *1:22 0.000842660317284698
24 *1:23 0.000228434620070904
25 *1:24 0.000987642252737729
26 *1:25 0.00183397044878193
27 *1:26 0.000169181914958265
28 *1:27 0.00146885927173372
29 *1:28 0.000529031917946867
30 *1:29 9.27997268136849e-05
31 *1:30 0.0011637666806047
32 *1:31 0.000514994366368006
33 *1:32 0.000929999861574953
34 *1:33 0.000843074292588603
35 *1:34 0.00122432371053471
36 *1:35 0.00154532264534691
37 *1:36 0.0017000764006447
38 *1:37 0.00157469048890164
39 *1:38 0.00171305524317519
40 *1:39 0.000880521604938483
41 *1:40 0.00160095397001941
42 *1:41 0.00165528186504972
43 *1:42 0.000116256593576651
44 *1:43 0.000769414929274532
45 *1:44 0.00100962682912348
46 *1:45 0.00198148246751072
47 *1:46 0.000868970108668614
48 *1:47 0.00105598065773363
49 *1:48 0.00114959107606534
50 *1:49 0.000541715875679928
51 *1:50 0.00157657307767127
52 *1:51 0.00109978214855672
53 *1:52 0.00100705994065727
54 *1:53 0.00175531224578504
55 *1:54 0.000358347915912232
56 *1:55 0.00158886673760014
57 *1:56 0.00028657892135557
58 *1:57 0.00199118371584206
59 *1:58 0.000275043456980172
60 *1:59 0.000961477494594556
61 *1:60 0.00130704678472539
62 *1:61 0.00167423545462214
63 *1:62 0.00186913706081885
64 *1:63 0.001314544327143
65 *1:64 0.00168693862674508
66 *1:65 0.0010542135960875
67 *1:66 0.00155404604135744
68 *1:67 0.000778517782326152
69 *1:68 0.00114969560174295
70 *1:69 0.00142997784436754
71 *1:70 0.00142604719975553
72 *1:71 0.00081323117618653
73 *1:72 7.93481729585614e-05
74 *1:73 0.000568934104060124
75 *1:74 9.56267361291421e-05
76 *1:75 0.00153225805424152
77 *1:76 0.00184544761849649
78 *1:77 0.00123601777538855
79 *1:78 0.000906613622840391
80 *1:79 0.000683031108429661
81 *1:80 0.00195693239063877
82 *1:81 0.00145922666448545
83 *1:82 0.001076257243637
84 *1:83 0.00117403665009339
85 *1:84 0.00134211242836183
86 *1:85 0.000825030539857472
87 *1:86 9.69611012368503e-05
88 *1:87 0.000888533093503915
89 *1:88 0.000346547683271084
90 *1:89 0.000806605977445636
91 *1:90 0.00121899720574274
92 *1:91 0.000565470944109645
93 *1:92 0.00151417308653516
94 *1:93 0.000678965650875113
95 *1:94 0.00185065905327665
96 *1:95 0.0010702823925146
97 *1:96 0.000668646919243306
98 *1:97 0.00154151656656207
99 *1:98 0.00127690502505776
100 *3:D 0.000128743144733534

*RES
1 *1:1 *2:Q 1.38416212553413
2 *1:2 *1:1 3.7284201360754
3 *1:3 *1:2 14.3780652681594
4 *1:4 *1:3 23.8296531217255
5 *1:5 *1:4 29.8635812658853
6 *1:6 *1:5 27.431593666776
7 *1:7 *1:6 26.8456897659054
8 *1:8 *1:7 3.12675908848812
9 *1:9 *1:8 29.2708555569036
10 *1:10 *1:9 12.1213134746597
11 *1:11 *1:10 16.2637193770409
12 *1:12 *1:11 27.6699542406353
13 *1:13 *1:12 4.93387375734898
14 *1:14 *1:13 24.5435454727871
15 *1:15 *1:14 5.60505127461686
16 *1:16 *1:15 7.04678974569542
17 *1:17 *1:16 18.5274734818786
18 *1:18 *1:17 2.84592700443104
19 *1:19 *1:18 27.9316187311259
20 *1:20 *1:19 14.6965010401637
21 *1:21 *1:20 4.27671683857521
22 *1:22 *1:21 15.2097684777797
23 *1:23 *1:22 9.45574762280422
24 *1:24 *1:23 3.01852081827642
25 *1:25 *1:24 11.415071788871
26 *1:26 *1:25 2.85556636287418
27 *1:27 *1:26 24.5659435902623
28 *1:28 *1:27 11.6858957598984
29 *1:29 *1:28 14.7750368551637
30 *1:30 *1:29 28.8555169283526
31 *1:31 *1:30 19.6446067882044
32 *1:32 *1:31 17.123216040681
33 *1:33 *1:32 13.8485057183662
34 *1:34 *1:33 26.3373181200283
35 *1:35 *1:34 11.4979469508191
36 *1:36 *1:35 17.8149199780295
37 *1:37 *1:36 2.04099846003088
38 *1:38 *1:37 27.317598983032
39 *1:39 *1:38 16.6034369995052
40 *1:40 *1:39 7.48161163220367
41 *1:41 *1:40 9.927422774325
42 *1:42 *1:41 14.4829063016663
43 *1:43 *1:42 6.6865746911728
44 *1:44 *1:43 17.9940154874117
45 *1:45 *1:44 6.5405763578775
46 *1:46 *1:45 1.18714611118488
47 *1:47 *1:46 6.93215961955834
48 *1:48 *1:47 7.59555384871354
49 *1:49 *1:48 25.4641442239395
50 *1:50 *1:49 15.0300556133607
51 *1:51 *1:50 21.4605241564777
52 *1:52 *1:51 14.7900032646352
53 *1:53 *1:52 24.2340293052353
54 *1:54 *1:53 26.6917311719341
55 *1:55 *1:54 14.428550339281
56 *1:56 *1:55 13.1481874613585
57 *1:57 *1:56 22.7043289887888
58 *1:58 *1:57 13.904624765572
59 *1:59 *1:58 6.49307741223375
60 *1:60 *1:59 3.71505648110474
61 *1:61 *1:60 12.2274097725366
62 *1:62 *1:61 10.8427381682214
63 *1:63 *1:62 1.63120905980262
64 *1:64 *1:63 14.5705307467564
65 *1:65 *1:64 25.1912437131391
66 *1:66 *1:65 23.6991783603139
67 *1:67 *1:66 24.4650091044394
68 *1:68 *1:67 15.0041132736541
69 *1:69 *1:68 23.3944956697235
70 *1:70 *1:69 25.2701345490774
71 *1:71 *1:70 11.2334944397428
72 *1:72 *1:71 23.0262207684077
73 *1:73 *1:72 11.9578045935832
74 *1:74 *1:73 25.5523074481562
75 *1:75 *1:74 3.31325298100756
76 *1:76 *1:75 16.985978665245
77 *1:77 *1:76 29.093370640245
78 *1:78 *1:77 21.5493166685725
79 *1:79 *1:78 17.9809038437615
80 *1:80 *1:79 8.91877348830984
81 *1:81 *1:80 21.9925541513224
82 *1:82 *1:81 11.2087913789586
83 *1:83 *1:82 25.1914857049032
84 *1:84 *1:83 25.991353184544
85 *1:85 *1:84 28.7512311069789
86 *1:86 *1:85 19.802054623438
87 *1:87 *1:86 1.36136570082418
88 *1:88 *1:87 15.2924040443849
89 *1:89 *1:88 20.9928528890873
90 *1:90 *1:89 3.59105246745532
91 *1:91 *1:90 29.7802867261592
92 *1:92 *1:91 26.2118855581911
93 *1:93 *1:92 15.802672634734
94 *1:94 *1:93 1.16200485254088
95 *1:95 *1:94 16.3565460769759
96 *1:96 *1:95 27.5444602032017
97 *1:97 *1:96 16.6897316430506
98 *1:98 *1:97 19.0550607990119
99 *3:D *1:98 8.07783292848827
*END
