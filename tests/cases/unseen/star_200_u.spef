*SPEF "IEEE 1481-1998"
*DESIGN "star_200_u"
*DATE "seed 900012"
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

*D_NET star_200_u 99.9999999

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1
*I s2:RESET_B I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:D I *D sg13g2_dfrbp_1
*I s5:D I *D sg13g2_dfrbp_1
*I s6:RESET_B I *D sg13g2_dfrbp_1
*I s7:CLK I *D sg13g2_dfrbp_1
*I s8:CLK I *D sg13g2_dfrbp_1
*I s9:CLK I *D sg13g2_dfrbp_1
*I s10:RESET_B I *D sg13g2_dfrbp_1
*I s11:CLK I *D sg13g2_dfrbp_1
*I s12:D I *D sg13g2_dfrbp_1
*I s13:CLK I *D sg13g2_dfrbp_1
*I s14:RESET_B I *D sg13g2_dfrbp_1
*I s15:RESET_B I *D sg13g2_dfrbp_1
*I s16:CLK I *D sg13g2_dfrbp_1
*I s17:RESET_B I *D sg13g2_dfrbp_1
*I s18:CLK I *D sg13g2_dfrbp_1
*I s19:RESET_B I *D sg13g2_dfrbp_1
*I s20:CLK I *D sg13g2_dfrbp_1
*I s21:RESET_B I *D sg13g2_dfrbp_1
*I s22:D I *D sg13g2_dfrbp_1
*I s23:CLK I *D sg13g2_dfrbp_1
*I s24:D I *D sg13g2_dfrbp_1
*I s25:D I *D sg13g2_dfrbp_1
*I s26:D I *D sg13g2_dfrbp_1
*I s27:D I *D sg13g2_dfrbp_1
*I s28:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.162412425255126
2 star_200_u:1 0.570573581656402
3 star_200_u:2 0.786137482536089
4 star_200_u:3 0.095858277189659
5 star_200_u:4 0.462276009307639
6 star_200_u:5 0.448311637715903
7 star_200_u:6 0.203946147419086
8 star_200_u:7 0.572574323389193
9 s1:RESET_B 0.908630309304054
10 star_200_u:9 0.22174327764273
11 star_200_u:10 0.697234528042176
12 star_200_u:11 0.485682886628592
13 star_200_u:12 0.275077470186942
14 star_200_u:13 0.994798222180532
15 star_200_u:14 0.340698079695285
16 star_200_u:15 0.708304811017647
17 star_200_u:16 0.743735589984127
18 star_200_u:17 0.237984649645405
19 star_200_u:18 0.96300343694631
20 star_200_u:19 0.156998538961852
21 star_200_u:20 0.383381741198609
22 star_200_u:21 0.826644345229871
23 s2:RESET_B 0.677759406897928
24 star_200_u:23 0.229752635473186
25 star_200_u:24 0.555216762812294
26 star_200_u:25 0.86718530079197
27 star_200_u:26 0.0503491794593933
28 s3:RESET_B 0.399940168802904
29 star_200_u:28 0.874374335671421
30 star_200_u:29 0.725862333879256
31 star_200_u:30 0.272868436511433
32 star_200_u:31 0.222408024301532
33 star_200_u:32 0.286655353227058
34 star_200_u:33 0.655362888428201
35 star_200_u:34 0.604032410557392
36 star_200_u:35 0.104427746463464
37 s4:D 0.709130978217009
38 star_200_u:37 0.311519183824785
39 star_200_u:38 0.516330752590753
40 s5:D 0.771023312731412
41 star_200_u:40 0.836805925605622
42 star_200_u:41 0.822565848809759
43 s6:RESET_B 0.160298066168553
44 star_200_u:43 0.208971395780313
45 star_200_u:44 0.242544605339726
46 star_200_u:45 0.204616992489157
47 star_200_u:46 0.119768296356187
48 star_200_u:47 0.766235143402565
49 star_200_u:48 0.0903732783427402
50 s7:CLK 0.486448365194055
51 star_200_u:50 0.48973455121001
52 star_200_u:51 0.449944075465696
53 s8:CLK 0.90465064736657
54 star_200_u:53 0.153966806914029
55 star_200_u:54 0.670701784820506
56 star_200_u:55 0.141594665333556
57 star_200_u:56 0.858608022732815
58 star_200_u:57 0.194439621584073
59 star_200_u:58 0.798231018981064
60 star_200_u:59 0.589948642261434
61 s9:CLK 0.769015888518422
62 star_200_u:61 0.899599832361496
63 star_200_u:62 0.0774332440780375
64 star_200_u:63 0.767263689354131
65 s10:RESET_B 0.803084639543811
66 star_200_u:65 0.672838189879149
67 star_200_u:66 0.562078172943052
68 star_200_u:67 0.866712738778711
69 star_200_u:68 0.893450259976709
70 s11:CLK 0.312263185049945
71 star_200_u:70 0.399991675241331
72 star_200_u:71 0.455338813475074
73 star_200_u:72 0.51943686311361
74 star_200_u:73 0.883639458941977
75 star_200_u:74 0.344349148452136
76 star_200_u:75 0.869723257827783
77 s12:D 0.668877859087153
78 star_200_u:77 0.28776221922192
79 star_200_u:78 0.351138884020173
80 star_200_u:79 0.924176374374298
81 star_200_u:80 0.589489642104678
82 star_200_u:81 0.239136389822679
83 star_200_u:82 0.435871485658034
84 s13:CLK 0.0865183536797734
85 star_200_u:84 0.425583966285452
86 star_200_u:85 0.389259155322853
87 star_200_u:86 0.430433720447559
88 star_200_u:87 0.937815961475031
89 star_200_u:88 0.750455197680616
90 star_200_u:89 0.311727224337831
91 star_200_u:90 0.277977209845496
92 star_200_u:91 0.399938532587966
93 star_200_u:92 0.617995000497154
94 s14:RESET_B 0.790792848990369
95 star_200_u:94 0.619684993039496
96 star_200_u:95 0.254234502756502
97 star_200_u:96 0.755119821468504
98 star_200_u:97 0.0379045471895259
99 star_200_u:98 1.00285107472478
100 star_200_u:99 0.892145554825068
101 star_200_u:100 0.879486395983059
102 star_200_u:101 0.275615383890007
103 star_200_u:102 0.0368560655774363
104 s15:RESET_B 0.450098127918428
105 star_200_u:104 0.456851105075524
106 star_200_u:105 0.0832383440994177
107 star_200_u:106 0.140984983339952
108 star_200_u:107 0.818424727356134
109 star_200_u:108 0.738657347106598
110 star_200_u:109 0.650357055588081
111 star_200_u:110 0.0827763619381054
112 s16:CLK 0.214060860630121
113 star_200_u:112 0.555231829514044
114 star_200_u:113 0.408539202469509
115 star_200_u:114 0.453238247900752
116 star_200_u:115 0.209710412815723
117 star_200_u:116 0.956822678632225
118 star_200_u:117 0.963243763194702
119 star_200_u:118 0.214924330953146
120 star_200_u:119 0.261758017392761
121 star_200_u:120 0.168781280807579
122 s17:RESET_B 0.142099180073214
123 star_200_u:122 0.135452678475228
124 star_200_u:123 0.477799498208133
125 star_200_u:124 0.103591463239483
126 star_200_u:125 0.162652114182608
127 star_200_u:126 0.963507086017744
128 star_200_u:127 0.0789518887000054
129 s18:CLK 0.690474557088245
130 star_200_u:129 0.828284215405686
131 star_200_u:130 0.196624195386687
132 star_200_u:131 0.218411176360845
133 star_200_u:132 0.42494121723481
134 star_200_u:133 0.285090576269001
135 star_200_u:134 0.61690742671052
136 star_200_u:135 0.553080530865447
137 star_200_u:136 0.554342403000508
138 star_200_u:137 0.144191463595965
139 star_200_u:138 0.98403896752565
140 s19:RESET_B 0.944344715992585
141 star_200_u:140 0.813397471123333
142 star_200_u:141 0.847850234986721
143 star_200_u:142 0.276672433279735
144 star_200_u:143 0.0417142033904008
145 star_200_u:144 0.881360644668264
146 star_200_u:145 0.111406509056295
147 star_200_u:146 0.633071897632378
148 star_200_u:147 0.800273829703077
149 star_200_u:148 0.111940410877377
150 star_200_u:149 0.578244780088492
151 s20:CLK 0.0731829936940595
152 star_200_u:151 0.2363156299173
153 star_200_u:152 0.178852736764639
154 star_200_u:153 0.423833549561475
155 star_200_u:154 0.861069469688547
156 star_200_u:155 0.751058906685753
157 star_200_u:156 0.530630821822405
158 star_200_u:157 0.209114059823795
159 star_200_u:158 0.828951608799372
160 s21:RESET_B 0.453069392803448
161 star_200_u:160 0.238671838375423
162 star_200_u:161 0.493489808416661
163 star_200_u:162 0.916216595669472
164 star_200_u:163 0.228373077678468
165 star_200_u:164 0.464996328585044
166 star_200_u:165 0.506275654417195
167 s22:D 0.682542813193612
168 star_200_u:167 0.133395498804494
169 star_200_u:168 0.311415675091928
170 s23:CLK 0.399959928983967
171 star_200_u:170 0.717350562090655
172 star_200_u:171 0.129429831438843
173 star_200_u:172 0.728389357913596
174 s24:D 0.97200763234989
175 star_200_u:174 0.617920743180687
176 star_200_u:175 0.630259596125495
177 star_200_u:176 0.854742982722418
178 star_200_u:177 0.442043840820292
179 star_200_u:178 0.192710804043167
180 star_200_u:179 0.187170237136069
181 star_200_u:180 0.670126679895993
182 s25:D 0.786880641739502
183 star_200_u:182 0.548521869667969
184 star_200_u:183 0.598101727795129
185 star_200_u:184 0.495915770536468
186 star_200_u:185 0.538266009529492
187 star_200_u:186 0.632897146552825
188 s26:D 1.00022495131542
189 star_200_u:188 0.285392730641138
190 star_200_u:189 0.422684240106777
191 s27:D 0.173329433727418
192 star_200_u:191 0.60368208735416
193 star_200_u:192 0.867305174945402
194 star_200_u:193 0.321146547202831
195 star_200_u:194 0.338067832467338
196 star_200_u:195 1.00157377557724
197 star_200_u:196 0.510506861262642
198 star_200_u:197 0.815285531163108
199 star_200_u:198 0.273609122679873
200 s28:CLK 0.258901185008037

*RES
1 star_200_u:1 drv:Q 22.406824879488
2 star_200_u:2 star_200_u:1 8.70018032825652
3 star_200_u:3 star_200_u:2 26.7219410333823
4 star_200_u:4 star_200_u:3 28.170059737763
5 star_200_u:5 star_200_u:4 21.8276532348104
6 star_200_u:6 star_200_u:5 5.4670340399678
7 star_200_u:7 star_200_u:6 27.9378268151063
8 s1:RESET_B star_200_u:7 13.7256491489529
9 star_200_u:9 star_200_u:1 20.351474543814
10 star_200_u:10 star_200_u:9 5.98050750769414
11 star_200_u:11 star_200_u:10 18.165347069972
12 star_200_u:12 star_200_u:11 29.3944369571711
13 star_200_u:13 star_200_u:12 2.0940932603741
14 star_200_u:14 star_200_u:13 16.9056708811911
15 star_200_u:15 star_200_u:14 27.4955998491122
16 star_200_u:16 star_200_u:15 5.25697733392293
17 star_200_u:17 star_200_u:16 4.37658235876591
18 star_200_u:18 star_200_u:17 11.4525690997352
19 star_200_u:19 star_200_u:18 3.91385932335361
20 star_200_u:20 star_200_u:19 19.9442778878254
21 star_200_u:21 star_200_u:20 17.9198804694435
22 s2:RESET_B star_200_u:21 3.88649921732979
23 star_200_u:23 star_200_u:1 3.97760081001688
24 star_200_u:24 star_200_u:23 1.09654726196106
25 star_200_u:25 star_200_u:24 13.6537276496677
26 star_200_u:26 star_200_u:25 1.1639890028263
27 s3:RESET_B star_200_u:26 12.0286217208879
28 star_200_u:28 star_200_u:1 14.9431000070831
29 star_200_u:29 star_200_u:28 4.10776061094168
30 star_200_u:30 star_200_u:29 15.3426462349248
31 star_200_u:31 star_200_u:30 8.72973606434077
32 star_200_u:32 star_200_u:31 6.57780783355337
33 star_200_u:33 star_200_u:32 3.06140385430979
34 star_200_u:34 star_200_u:33 12.0288729852123
35 star_200_u:35 star_200_u:34 11.1848640913947
36 s4:D star_200_u:35 9.63284620668753
37 star_200_u:37 star_200_u:1 6.41722366478764
38 star_200_u:38 star_200_u:37 1.57086921277586
39 s5:D star_200_u:38 13.8376921763497
40 star_200_u:40 star_200_u:1 26.291923150401
41 star_200_u:41 star_200_u:40 4.65957224872583
42 s6:RESET_B star_200_u:41 11.53816261538
43 star_200_u:43 star_200_u:1 1.24580533401476
44 star_200_u:44 star_200_u:43 12.0925051014432
45 star_200_u:45 star_200_u:44 19.6363235434957
46 star_200_u:46 star_200_u:45 10.2134423576097
47 star_200_u:47 star_200_u:46 10.3203820810526
48 star_200_u:48 star_200_u:47 16.1648433382037
49 s7:CLK star_200_u:48 27.8804372479192
50 star_200_u:50 star_200_u:1 25.3587640961192
51 star_200_u:51 star_200_u:50 24.1370964709467
52 s8:CLK star_200_u:51 26.7997114797741
53 star_200_u:53 star_200_u:1 26.5125145528848
54 star_200_u:54 star_200_u:53 2.32809264785296
55 star_200_u:55 star_200_u:54 26.6450036552737
56 star_200_u:56 star_200_u:55 8.1497015837076
57 star_200_u:57 star_200_u:56 8.08388844539557
58 star_200_u:58 star_200_u:57 6.52059298316263
59 star_200_u:59 star_200_u:58 28.0462239784216
60 s9:CLK star_200_u:59 4.16316783086225
61 star_200_u:61 star_200_u:1 19.280286375988
62 star_200_u:62 star_200_u:61 11.9849925667981
63 star_200_u:63 star_200_u:62 16.0010195129729
64 s10:RESET_B star_200_u:63 27.167677481217
65 star_200_u:65 star_200_u:1 22.7383951261649
66 star_200_u:66 star_200_u:65 10.8124956009443
67 star_200_u:67 star_200_u:66 9.41202882151081
68 star_200_u:68 star_200_u:67 23.3870926276224
69 s11:CLK star_200_u:68 18.1961010563347
70 star_200_u:70 star_200_u:1 3.57003455341747
71 star_200_u:71 star_200_u:70 12.2985890500261
72 star_200_u:72 star_200_u:71 24.7626242335928
73 star_200_u:73 star_200_u:72 20.2410096795956
74 star_200_u:74 star_200_u:73 28.2006151140906
75 star_200_u:75 star_200_u:74 18.3227207406266
76 s12:D star_200_u:75 7.325824240768
77 star_200_u:77 star_200_u:1 24.1012027589687
78 star_200_u:78 star_200_u:77 4.66706262098158
79 star_200_u:79 star_200_u:78 11.9360730487286
80 star_200_u:80 star_200_u:79 10.8610261853744
81 star_200_u:81 star_200_u:80 5.11650889304821
82 star_200_u:82 star_200_u:81 29.3606768003247
83 s13:CLK star_200_u:82 5.52859549063274
84 star_200_u:84 star_200_u:1 26.8445317718764
85 star_200_u:85 star_200_u:84 15.7178209313682
86 star_200_u:86 star_200_u:85 24.4319550857345
87 star_200_u:87 star_200_u:86 21.0394544745617
88 star_200_u:88 star_200_u:87 14.3142034291401
89 star_200_u:89 star_200_u:88 11.0411938474602
90 star_200_u:90 star_200_u:89 8.52031923827136
91 star_200_u:91 star_200_u:90 11.0003577265772
92 star_200_u:92 star_200_u:91 18.0159184090421
93 s14:RESET_B star_200_u:92 24.6360200506307
94 star_200_u:94 star_200_u:1 6.00761292114299
95 star_200_u:95 star_200_u:94 24.7122906372794
96 star_200_u:96 star_200_u:95 3.60064469163278
97 star_200_u:97 star_200_u:96 6.38597553279095
98 star_200_u:98 star_200_u:97 5.91301813026772
99 star_200_u:99 star_200_u:98 6.56408597248329
100 star_200_u:100 star_200_u:99 26.4517899054198
101 star_200_u:101 star_200_u:100 20.1089815269741
102 star_200_u:102 star_200_u:101 7.62517857644285
103 s15:RESET_B star_200_u:102 18.3825648819577
104 star_200_u:104 star_200_u:1 21.6881084000432
105 star_200_u:105 star_200_u:104 18.8479057922628
106 star_200_u:106 star_200_u:105 14.5285756964933
107 star_200_u:107 star_200_u:106 22.4860365433543
108 star_200_u:108 star_200_u:107 9.43740773707924
109 star_200_u:109 star_200_u:108 9.15968783207497
110 star_200_u:110 star_200_u:109 7.61545634053602
111 s16:CLK star_200_u:110 26.5404140202519
112 star_200_u:112 star_200_u:1 27.0789708161362
113 star_200_u:113 star_200_u:112 17.5305881740069
114 star_200_u:114 star_200_u:113 26.1744841238596
115 star_200_u:115 star_200_u:114 3.83609052386684
116 star_200_u:116 star_200_u:115 24.2208803503968
117 star_200_u:117 star_200_u:116 6.84008659286988
118 star_200_u:118 star_200_u:117 12.4225847673971
119 star_200_u:119 star_200_u:118 14.7356870519273
120 star_200_u:120 star_200_u:119 8.76201876126327
121 s17:RESET_B star_200_u:120 14.2497061561693
122 star_200_u:122 star_200_u:1 13.8076037996793
123 star_200_u:123 star_200_u:122 23.4619945694036
124 star_200_u:124 star_200_u:123 29.3350639136327
125 star_200_u:125 star_200_u:124 29.672994825631
126 star_200_u:126 star_200_u:125 11.3251762143282
127 star_200_u:127 star_200_u:126 7.79792565131277
128 s18:CLK star_200_u:127 7.47058041221972
129 star_200_u:129 star_200_u:1 21.9143977203134
130 star_200_u:130 star_200_u:129 9.54569222459404
131 star_200_u:131 star_200_u:130 22.9842682077939
132 star_200_u:132 star_200_u:131 18.1215203409616
133 star_200_u:133 star_200_u:132 24.6526347618968
134 star_200_u:134 star_200_u:133 24.2115123158118
135 star_200_u:135 star_200_u:134 7.54031097113899
136 star_200_u:136 star_200_u:135 17.7302631518811
137 star_200_u:137 star_200_u:136 7.53913778693465
138 star_200_u:138 star_200_u:137 17.3918894618635
139 s19:RESET_B star_200_u:138 3.77955770718146
140 star_200_u:140 star_200_u:1 23.0816184661372
141 star_200_u:141 star_200_u:140 2.85403910806766
142 star_200_u:142 star_200_u:141 2.24310769730917
143 star_200_u:143 star_200_u:142 14.9895856320751
144 star_200_u:144 star_200_u:143 5.86347490645689
145 star_200_u:145 star_200_u:144 1.71783992688431
146 star_200_u:146 star_200_u:145 17.8515715055687
147 star_200_u:147 star_200_u:146 16.5062827533958
148 star_200_u:148 star_200_u:147 4.42800712820865
149 star_200_u:149 star_200_u:148 8.23319525282176
150 s20:CLK star_200_u:149 6.52160294758981
151 star_200_u:151 star_200_u:1 21.6831532215649
152 star_200_u:152 star_200_u:151 21.9701126172978
153 star_200_u:153 star_200_u:152 29.4963032935907
154 star_200_u:154 star_200_u:153 18.1449648019928
155 star_200_u:155 star_200_u:154 11.9657150537245
156 star_200_u:156 star_200_u:155 24.6904798801236
157 star_200_u:157 star_200_u:156 13.7199091518293
158 star_200_u:158 star_200_u:157 21.9072225213915
159 s21:RESET_B star_200_u:158 11.1446648735011
160 star_200_u:160 star_200_u:1 12.4934395836193
161 star_200_u:161 star_200_u:160 5.57389781090249
162 star_200_u:162 star_200_u:161 25.2898882239974
163 star_200_u:163 star_200_u:162 7.78029208490605
164 star_200_u:164 star_200_u:163 13.8026324778827
165 star_200_u:165 star_200_u:164 9.82290364996811
166 s22:D star_200_u:165 13.8391093882862
167 star_200_u:167 star_200_u:1 2.79064965967277
168 star_200_u:168 star_200_u:167 21.8780238318282
169 s23:CLK star_200_u:168 19.374720606481
170 star_200_u:170 star_200_u:1 11.618903597941
171 star_200_u:171 star_200_u:170 29.5763658475944
172 star_200_u:172 star_200_u:171 19.1927517668698
173 s24:D star_200_u:172 14.9261930853119
174 star_200_u:174 star_200_u:1 19.0594330386435
175 star_200_u:175 star_200_u:174 21.8512026745852
176 star_200_u:176 star_200_u:175 5.51969535608164
177 star_200_u:177 star_200_u:176 5.34854562213448
178 star_200_u:178 star_200_u:177 17.4578663867435
179 star_200_u:179 star_200_u:178 11.3399784269017
180 star_200_u:180 star_200_u:179 3.29745884287813
181 s25:D star_200_u:180 8.15216984630747
182 star_200_u:182 star_200_u:1 19.0220761766299
183 star_200_u:183 star_200_u:182 17.7147944910389
184 star_200_u:184 star_200_u:183 24.6114608696533
185 star_200_u:185 star_200_u:184 9.26186671755491
186 star_200_u:186 star_200_u:185 12.9144318498272
187 s26:D star_200_u:186 27.5923423540695
188 star_200_u:188 star_200_u:1 23.2816696941062
189 star_200_u:189 star_200_u:188 2.00657827602597
190 s27:D star_200_u:189 24.0704181399826
191 star_200_u:191 star_200_u:1 25.0619706922394
192 star_200_u:192 star_200_u:191 18.694040603708
193 star_200_u:193 star_200_u:192 25.8798762557349
194 star_200_u:194 star_200_u:193 11.4920821885162
195 star_200_u:195 star_200_u:194 20.6194173566371
196 star_200_u:196 star_200_u:195 2.56447930252513
197 star_200_u:197 star_200_u:196 22.7323833376129
198 star_200_u:198 star_200_u:197 4.69370176661912
199 s28:CLK star_200_u:198 19.5718350641517
*END
