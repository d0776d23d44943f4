*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_200_c"
*DATE "seed 1054"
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
*1 unbalanced_200_c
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
*24 s22
*25 s23
*26 s24

*D_NET *1 0.11999999988

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:CLK I *D sg13g2_dfrbp_1
*I *4:CLK I *D sg13g2_dfrbp_1
*I *5:D I *D sg13g2_dfrbp_1
*I *6:D I *D sg13g2_dfrbp_1
*I *7:D I *D sg13g2_dfrbp_1
*I *8:D I *D sg13g2_dfrbp_1
*I *9:RESET_B I *D sg13g2_dfrbp_1
*I *10:RESET_B I *D sg13g2_dfrbp_1
*I *11:CLK I *D sg13g2_dfrbp_1
*I *12:CLK I *D sg13g2_dfrbp_1
*I *13:D I *D sg13g2_dfrbp_1
*I *14:CLK I *D sg13g2_dfrbp_1
*I *15:RESET_B I *D sg13g2_dfrbp_1
*I *16:CLK I *D sg13g2_dfrbp_1
*I *17:CLK I *D sg13g2_dfrbp_1
*I *18:D I *D sg13g2_dfrbp_1
*I *19:D I *D sg13g2_dfrbp_1
*I *20:RESET_B I *D sg13g2_dfrbp_1
*I *21:RESET_B I *D sg13g2_dfrbp_1
*I *22:RESET_B I *D sg13g2_dfrbp_1
*I *23:D I *D sg13g2_dfrbp_1
*I *24:RESET_B I *D sg13g2_dfrbp_1
*I *25:RESET_B I *D sg13g2_dfrbp_1
*I *26:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.000894878290668896
2 *1:1 0.00063515621056355
3 *1:2 0.000587460313524146
4 *1:3 0.00011994100547989
5 *1:4 0.00117666997220556
6 *1:5 0.000836930529161003
7 *1:6 0.000485103402062919
8 *1:7 0.000793183166348402
9 *1:8 0.000280666639251623
10 *1:9 0.000956571940290338
11 *1:10 0.00100291099493991
12 *1:11 4.25719153764769e-05
13 *1:12 0.00058770989130106
14 *1:13 0.000459005332311443
15 *1:14 3.08626728309117e-05
16 *1:15 8.72484795337912e-05
17 *1:16 0.000541622545063311
18 *1:17 0.00114776898518623
19 *1:18 0.0009623768309234
20 *1:19 0.000338890382402475
21 *1:20 4.24855269179714e-05
22 *1:21 0.000185036767680137
23 *1:22 0.0007495692960456
24 *1:23 0.000552335601069283
25 *1:24 0.000395863128506012
26 *1:25 0.000753613656167977
27 *1:26 0.000716375875975954
28 *1:27 0.00114736326340622
29 *1:28 0.000744141753757845
30 *1:29 0.00120065807544992
31 *1:30 0.000173219545491776
32 *1:31 0.000306381978202171
33 *1:32 0.000244598563107093
34 *1:33 0.000619903302194503
35 *1:34 8.55882830949288e-05
36 *1:35 0.00109646248423164
37 *1:36 0.000674340984233621
38 *1:37 0.000959089360919167
39 *1:38 9.89610322325233e-05
40 *1:39 0.000157760533380097
41 *1:40 0.00106959815145294
42 *1:41 0.000929915564690525
43 *1:42 0.00010039822416775
44 *1:43 0.000225194327332131
45 *1:44 0.00102753083535287
46 *1:45 0.000115174101317338
47 *1:46 0.000662095968800618
48 *1:47 0.000276454366835002
49 *1:48 0.000627556920108781
50 *1:49 0.00113738216471598
51 *1:50 3.69601240426867e-05
52 *1:51 0.000117492322202096
53 *1:52 0.000681255656220325
54 *1:53 0.000931252439681085
55 *1:54 9.62984049541518e-05
56 *1:55 9.00947461812203e-05
57 *1:56 0.000489651925906904
58 *1:57 0.000807116573817533
59 *1:58 0.000832071765653387
60 *1:59 0.000280982541399938
61 *1:60 0.000979787857636088
62 *1:61 0.000728984346108463
63 *1:62 0.000736887721980616
64 *1:63 0.000696476694899328
65 *1:64 0.000391524318716796
66 *1:65 0.000145834838584817
67 *1:66 0.000542659255520641
68 *1:67 0.000134900726697993
69 *1:68 0.00083803925007346
70 *1:69 0.000661157872168249
71 *1:70 0.000272780843935829
72 *1:71 0.00056464815944581
73 *1:72 0.000982596244144535
74 *1:73 0.000932939904741804
75 *1:74 0.00107057095042794
76 *1:75 0.000597527394848486
77 *1:76 0.000902705813068894
78 *1:77 0.00110305400428525
79 *1:78 0.000437632024177235
80 *1:79 0.000868777490231732
81 *1:80 0.000158436731634705
82 *1:81 0.000336419142608921
83 *1:82 0.000838099950744419
84 *3:CLK 0.000429289737110556
85 *1:84 6.82797335497859e-05
86 *1:85 0.000277340395422748
87 *4:CLK 4.35272530054342e-05
88 *1:87 0.000175081116021521
89 *5:D 0.000177266196608468
90 *1:89 0.00101518487514118
91 *1:90 0.00111864750126613
92 *1:91 0.000719234398478376
93 *1:92 0.000704877042520989
94 *1:93 0.000651570395154471
95 *1:94 0.0005492899606498
96 *1:95 0.000529612010787008
97 *1:96 0.000533965964516782
98 *1:97 0.000251788281762715
99 *1:98 0.00060680817704615
100 *1:99 0.000963658572952337
101 *1:100 0.000617465203433594
102 *1:101 0.000923072340509193
103 *1:102 0.000407736645563687
104 *1:103 6.87220175989989e-05
105 *6:D 0.00094875484206651
106 *7:D 0.000797481017204739
107 *8:D 0.00100296799953671
108 *1:107 0.000905855373585489
109 *1:108 0.00100026161201437
110 *1:109 0.000172922303226421
111 *1:110 0.00092107593633255
112 *1:111 0.000270124380305171
113 *1:112 0.00113575260369415
114 *1:113 0.000710881080287376
115 *1:114 0.00115776573268063
116 *1:115 0.000131831877427317
117 *1:116 0.000846533701752339
118 *1:117 0.000406003248379139
119 *1:118 0.000355985413897593
120 *1:119 0.000269190591546072
121 *1:120 0.000797548127074937
122 *1:121 0.000682546370352084
123 *9:RESET_B 0.000202236794390865
124 *1:123 0.000705578334483701
125 *10:RESET_B 0.00100493312006465
126 *1:125 0.000348404539246832
127 *1:126 0.000361908112111883
128 *11:CLK 0.000579117153568768
129 *12:CLK 0.00115790018380655
130 *1:129 0.000527558096060642
131 *1:130 0.000330229181900618
132 *1:131 0.000159008464288412
133 *13:D 0.000718669087511365
134 *1:133 0.000419927082795431
135 *1:134 0.000772544106469869
136 *1:135 0.000474110507044716
137 *1:136 0.0011556824350989
138 *1:137 0.000908586675142411
139 *1:138 0.000742502993069076
140 *1:139 0.000296203897067023
141 *1:140 0.00079749539656231
142 *1:141 0.000915481153734113
143 *1:142 0.00117010892582202
144 *1:143 0.000219065713215825
145 *1:144 0.00104555338921497
146 *14:CLK 0.00110311710827988
147 *15:RESET_B 0.00108318273508624
148 *16:CLK 0.000950547381017903
149 *17:CLK 0.000354601427658269
150 *18:D 0.00112341595781322
151 *1:150 0.000166821138746438
152 *1:151 0.00027394551873158
153 *1:152 0.00106681596700374
154 *1:153 0.00109125992939369
155 *1:154 4.54055626087593e-05
156 *1:155 0.000348368339767235
157 *1:156 0.000274622252272406
158 *1:157 0.000884140041128324
159 *19:D 0.00014035890069328
160 *1:159 0.000690409367030038
161 *1:160 5.15166474279913e-05
162 *20:RESET_B 0.000168672103724096
163 *1:162 0.000541509290255219
164 *1:163 0.000141787208207572
165 *1:164 0.000620631387022327
166 *1:165 0.000302218180347157
167 *1:166 0.00065697305834981
168 *1:167 0.000234230218382193
169 *1:168 0.00116200604711764
170 *1:169 0.000306478116925331
171 *1:170 0.000927638891882096
172 *1:171 0.0011295352963004
173 *1:172 0.000980701451424435
174 *21:RESET_B 0.000419267274418593
175 *1:174 0.000992517411093196
176 *1:175 0.000718505377008113
177 *22:RESET_B 0.00106069738245412
178 *23:D 0.000355228905944822
179 *1:178 0.00102813826157357
180 *1:179 0.000880626521070189
181 *1:180 0.000387055616441029
182 *1:181 0.000762188838676053
183 *1:182 0.000160974177701362
184 *1:183 0.000383934747369944
185 *1:184 0.000455321088165924
186 *1:185 8.0280860912712e-05
187 *1:186 0.000299161602281708
188 *1:187 0.000226747492264459
189 *1:188 0.000407225526550634
190 *1:189 0.00010074277134911
191 *1:190 0.000694628274887132
192 *1:191 0.00117298727470313
193 *1:192 4.24245303917163e-05
194 *1:193 0.00106315909720185
195 *1:194 0.000937401503107163
196 *1:195 0.00114120908796332
197 *1:196 4.898144356466e-05
198 *24:RESET_B 0.000896184430412127
199 *25:RESET_B 0.000621623998200364
200 *26:RESET_B 0.00115497431355625

*RES
1 *1:1 *2:Q 13.2898200424157
2 *1:2 *1:1 11.7430975226458
3 *1:3 *1:2 1.69355870391331
4 *1:4 *1:3 23.8861706267723
5 *1:5 *1:4 21.7001682985847
6 *1:6 *1:5 20.1523204440371
7 *1:7 *1:6 17.2700619476787
8 *1:8 *1:7 9.79932023781116
9 *1:9 *1:8 6.019937528864
10 *1:10 *1:9 5.01029779483118
11 *1:11 *1:10 12.5029159876419
12 *1:12 *1:11 22.4114228077612
13 *1:13 *1:12 4.5531260967205
14 *1:14 *1:13 20.9736920403873
15 *1:15 *1:14 17.8134597066009
16 *1:16 *1:15 3.93983681721154
17 *1:17 *1:16 24.5196902008276
18 *1:18 *1:17 15.4409201591177
19 *1:19 *1:18 18.7239204256476
20 *1:20 *1:19 22.661360888751
21 *1:21 *1:20 22.0619227639253
22 *1:22 *1:21 19.9366681723163
23 *1:23 *1:22 13.8516727204918
24 *1:24 *1:23 25.3044688111794
25 *1:25 *1:24 16.9170459244435
26 *1:26 *1:25 24.4323250882546
27 *1:27 *1:26 9.19331064513964
28 *1:28 *1:27 28.0048601397401
29 *1:29 *1:28 3.59418665637266
30 *1:30 *1:29 22.4269151614153
31 *1:31 *1:30 23.1944995338006
32 *1:32 *1:31 4.3609463280786
33 *1:33 *1:32 22.1705944409924
34 *1:34 *1:33 17.8008341630667
35 *1:35 *1:34 15.1915470056389
36 *1:36 *1:35 29.8695824605496
37 *1:37 *1:36 1.0591011109338
38 *1:38 *1:37 19.7287621036308
39 *1:39 *1:38 8.3754800954925
40 *1:40 *1:39 6.17354060699019
41 *1:41 *1:40 4.1948173221298
42 *1:42 *1:41 24.6071830538416
43 *1:43 *1:42 2.605649022506
44 *1:44 *1:43 24.2302855024704
45 *1:45 *1:44 10.5611441845002
46 *1:46 *1:45 23.2921615682281
47 *1:47 *1:46 9.01987348937659
48 *1:48 *1:47 28.9358167664366
49 *1:49 *1:48 26.4921157445364
50 *1:50 *1:49 25.9099619639568
51 *1:51 *1:50 4.95482883112786
52 *1:52 *1:51 9.38036343307199
53 *1:53 *1:52 28.2335086222141
54 *1:54 *1:53 26.6722810806924
55 *1:55 *1:54 3.31403421787975
56 *1:56 *1:55 17.2258656859821
57 *1:57 *1:56 7.5737288631476
58 *1:58 *1:57 20.6757647143116
59 *1:59 *1:58 23.9553553695284
60 *1:60 *1:59 8.89515750811718
61 *1:61 *1:60 29.2726269319325
62 *1:62 *1:61 5.05816241879543
63 *1:63 *1:62 25.1297930757614
64 *1:64 *1:63 24.96415311298
65 *1:65 *1:64 7.58137594949068
66 *1:66 *1:65 27.4470344059368
67 *1:67 *1:66 27.6479505697343
68 *1:68 *1:67 8.2984262445966
69 *1:69 *1:68 12.1993592421408
70 *1:70 *1:69 7.28106245600881
71 *1:71 *1:70 24.0862718005229
72 *1:72 *1:71 2.52779250934821
73 *1:73 *1:72 1.74940912985989
74 *1:74 *1:73 29.4767470770622
75 *1:75 *1:74 27.6400541006366
76 *1:76 *1:75 6.1229846265609
77 *1:77 *1:76 1.33651380712784
78 *1:78 *1:77 19.756226053094
79 *1:79 *1:78 17.6844393632825
80 *1:80 *1:79 27.2506454141401
81 *1:81 *1:80 9.62850459854407
82 *1:82 *1:81 16.2249031908411
83 *3:CLK *1:82 12.5020473313095
84 *1:84 *1:69 10.576831053625
85 *1:85 *1:84 22.9235203059972
86 *4:CLK *1:85 11.2984723354217
87 *1:87 *1:69 22.4136350371857
88 *5:D *1:87 25.7459465129622
89 *1:89 *1:49 17.9272377898418
90 *1:90 *1:89 13.2957983989456
91 *1:91 *1:90 8.9670992376431
92 *1:92 *1:91 26.6259779618302
93 *1:93 *1:92 20.0296666151459
94 *1:94 *1:93 29.1830249747154
95 *1:95 *1:94 23.2548443469269
96 *1:96 *1:95 1.0892949087458
97 *1:97 *1:96 12.2697565267555
98 *1:98 *1:97 16.3251013857011
99 *1:99 *1:98 22.9750898872223
100 *1:100 *1:99 23.4487184997248
101 *1:101 *1:100 10.398898161563
102 *1:102 *1:101 23.846767612664
103 *1:103 *1:102 6.89355426859907
104 *6:D *1:103 8.46934628109999
105 *7:D *1:101 28.4942938876442
106 *8:D *1:101 29.1508563793254
107 *1:107 *1:47 3.52978468793607
108 *1:108 *1:107 3.11322458521002
109 *1:109 *1:108 20.9845344257382
110 *1:110 *1:109 2.22417999293845
111 *1:111 *1:110 4.43669616783411
112 *1:112 *1:111 12.5102743904394
113 *1:113 *1:112 12.2186151113809
114 *1:114 *1:113 14.1834696049528
115 *1:115 *1:114 27.9510369871267
116 *1:116 *1:115 18.4132016835286
117 *1:117 *1:116 23.0114897728442
118 *1:118 *1:117 15.5957180718922
119 *1:119 *1:118 23.9003675923646
120 *1:120 *1:119 13.9275650746315
121 *1:121 *1:120 3.03711853711662
122 *9:RESET_B *1:121 22.4722898902543
123 *1:123 *1:116 1.25369571984465
124 *10:RESET_B *1:123 3.05998162963893
125 *1:125 *1:113 15.7896547208439
126 *1:126 *1:125 17.8203385882022
127 *11:CLK *1:126 19.6956536332644
128 *12:CLK *1:109 12.1571599008598
129 *1:129 *1:109 25.3047361504182
130 *1:130 *1:129 21.8859386768037
131 *1:131 *1:130 28.4146635857581
132 *13:D *1:131 14.4584206632701
133 *1:133 *1:34 16.8259992803199
134 *1:134 *1:133 20.7673070647183
135 *1:135 *1:134 16.6934391001759
136 *1:136 *1:135 26.4548418702024
137 *1:137 *1:136 8.56773232153965
138 *1:138 *1:137 5.32455255367
139 *1:139 *1:138 1.48158497515076
140 *1:140 *1:139 16.5761514956118
141 *1:141 *1:140 21.7507670905685
142 *1:142 *1:141 15.1179933018462
143 *1:143 *1:142 16.9733000853914
144 *1:144 *1:143 29.1739795171362
145 *14:CLK *1:144 17.4977276693553
146 *15:RESET_B *1:144 15.7264422987272
147 *16:CLK *1:144 23.3790047641603
148 *17:CLK *1:138 28.8988866764879
149 *18:D *1:138 22.6047858532273
150 *1:150 *1:34 9.27040571462575
151 *1:151 *1:150 15.6618824128898
152 *1:152 *1:151 26.374993751856
153 *1:153 *1:152 11.7895255822856
154 *1:154 *1:153 25.8381187355426
155 *1:155 *1:154 22.8835149893067
156 *1:156 *1:155 19.6856927229518
157 *1:157 *1:156 19.6774889785538
158 *19:D *1:157 10.5173363646178
159 *1:159 *1:150 16.7036268659804
160 *1:160 *1:159 4.11451636277713
161 *20:RESET_B *1:160 14.9967193322247
162 *1:162 *1:16 8.1618589124653
163 *1:163 *1:162 12.6306322728536
164 *1:164 *1:163 26.957448024285
165 *1:165 *1:164 15.8845039230387
166 *1:166 *1:165 18.1485587059394
167 *1:167 *1:166 7.67140350974831
168 *1:168 *1:167 22.2499003401912
169 *1:169 *1:168 23.606296892039
170 *1:170 *1:169 29.0782830445153
171 *1:171 *1:170 19.5443739474523
172 *1:172 *1:171 3.48195993340641
173 *21:RESET_B *1:172 10.4960256086954
174 *1:174 *1:167 29.8552140570893
175 *1:175 *1:174 27.2520607934628
176 *22:RESET_B *1:175 6.25069176613809
177 *23:D *1:167 7.20883061752065
178 *1:178 *1:16 7.03336187069721
179 *1:179 *1:178 29.4050794665904
180 *1:180 *1:179 10.5373901839319
181 *1:181 *1:180 5.12843124564464
182 *1:182 *1:181 8.62972382310197
183 *1:183 *1:182 26.164592109287
184 *1:184 *1:183 16.5534829708984
185 *1:185 *1:184 10.0710642363158
186 *1:186 *1:185 4.83511107600971
187 *1:187 *1:186 6.37586081530378
188 *1:188 *1:187 9.21744726836615
189 *1:189 *1:188 24.3750845458161
190 *1:190 *1:189 14.3664110346053
191 *1:191 *1:190 6.25235015411862
192 *1:192 *1:191 20.8594338550855
193 *1:193 *1:192 5.2819039216358
194 *1:194 *1:193 17.5922556240749
195 *1:195 *1:194 29.0950634682498
196 *1:196 *1:195 5.79045429539737
197 *24:RESET_B *1:196 1.68676545394993
198 *25:RESET_B *1:194 23.870576562536
199 *26:RESET_B *1:194 8.76239206629523
*END
