*SPEF "IEEE 1481-1998"
*DESIGN "star_200_c"
*DATE "seed 1036"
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

*NAME_MAP
*1 star_200_c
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
*27 s25
*28 s26
*29 s27
*30 s28

*D_NET *1 0.0999999999

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:RESET_B I *D sg13g2_dfrbp_1
*I *4:CLK I *D sg13g2_dfrbp_1
*I *5:D I *D sg13g2_dfrbp_1
*I *6:CLK I *D sg13g2_dfrbp_1
*I *7:D I *D sg13g2_dfrbp_1
*I *8:RESET_B I *D sg13g2_dfrbp_1
*I *9:CLK I *D sg13g2_dfrbp_1
*I *10:CLK I *D sg13g2_dfrbp_1
*I *11:RESET_B I *D sg13g2_dfrbp_1
*I *12:D I *D sg13g2_dfrbp_1
*I *13:CLK I *D sg13g2_dfrbp_1
*I *14:RESET_B I *D sg13g2_dfrbp_1
*I *15:CLK I *D sg13g2_dfrbp_1
*I *16:D I *D sg13g2_dfrbp_1
*I *17:CLK I *D sg13g2_dfrbp_1
*I *18:RESET_B I *D sg13g2_dfrbp_1
*I *19:RESET_B I *D sg13g2_dfrbp_1
*I *20:D I *D sg13g2_dfrbp_1
*I *21:D I *D sg13g2_dfrbp_1
*I *22:D I *D sg13g2_dfrbp_1
*I *23:CLK I *D sg13g2_dfrbp_1
*I *24:RESET_B I *D sg13g2_dfrbp_1
*I *25:RESET_B I *D sg13g2_dfrbp_1
*I *26:CLK I *D sg13g2_dfrbp_1
*I *27:D I *D sg13g2_dfrbp_1
*I *28:D I *D sg13g2_dfrbp_1
*I *29:RESET_B I *D sg13g2_dfrbp_1
*I *30:CLK I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.000399866908484519
2 *1:1 0.000722614660777966
3 *1:2 0.000991261103678082
4 *1:3 0.000279073806612945
5 *1:4 2.52110471495437e-05
6 *1:5 0.000457013213452143
7 *1:6 0.000233929930405829
8 *1:7 0.000412388760721158
9 *3:RESET_B 0.000175488650909542
10 *1:9 0.000156516509319142
11 *1:10 0.00033044702862378
12 *1:11 0.000477885738325243
13 *1:12 0.00067953592527507
14 *1:13 0.000542832001054509
15 *1:14 0.000625414078894327
16 *1:15 0.000519499599277474
17 *1:16 0.000645784787143894
18 *4:CLK 4.05187340783182e-05
19 *1:18 0.000454979736238383
20 *1:19 0.000765610111180974
21 *5:D 0.000861454121173914
22 *1:21 0.000231520007846193
23 *1:22 0.000677934168634278
24 *1:23 0.000397474942481466
25 *1:24 0.000346429034749264
26 *1:25 0.000667839534961807
27 *1:26 0.000936774582365449
28 *1:27 0.000925173788927835
29 *6:CLK 3.05499877079086e-05
30 *1:29 0.0001533659698304
31 *1:30 0.000303653913658642
32 *1:31 0.000581311553466834
33 *1:32 9.54154651105354e-05
34 *1:33 0.000174447191375526
35 *1:34 0.000762757200671649
36 *1:35 0.000864819545982063
37 *1:36 0.000711308425032005
38 *1:37 0.000509257048893658
39 *1:38 0.00072097447026417
40 *1:39 8.52092323834834e-05
41 *7:D 0.000288115078184398
42 *1:41 0.000655936943406329
43 *1:42 0.000220293581842587
44 *1:43 0.000184510216888437
45 *1:44 0.000638669026979834
46 *1:45 0.000223239752518995
47 *8:RESET_B 0.000335320978962647
48 *9:CLK 0.000955883312871796
49 *1:48 0.000810549765447593
50 *1:49 0.000482020142525607
51 *1:50 0.000435664062540928
52 *1:51 0.000190696097206185
53 *1:52 0.000440790069542388
54 *1:53 0.000445594514206056
55 *1:54 0.000579913971938587
56 *1:55 0.000140906025756138
57 *1:56 0.000282762589168833
58 *1:57 0.00080471015670318
59 *10:CLK 7.20385866566182e-05
60 *1:59 0.000639237583434868
61 *1:60 3.31276428579823e-05
62 *1:61 0.000102536259420032
63 *1:62 0.00045412240325737
64 *1:63 0.000663890064915797
65 *1:64 0.000598603200579689
66 *1:65 0.00011121970491997
67 *11:RESET_B 0.000859479558885659
68 *1:67 0.000520194444206596
69 *1:68 0.000522439394207392
70 *1:69 0.000489658401730985
71 *1:70 0.00074687731841732
72 *1:71 0.000568273898257967
73 *1:72 0.000949356934607508
74 *1:73 0.000460953021762546
75 *12:D 0.000737211249942446
76 *1:75 0.000945649743527194
77 *1:76 0.000134532149890038
78 *1:77 0.000221390037962058
79 *1:78 0.000265608517368853
80 *1:79 0.000475902853020438
81 *1:80 0.00050738082313096
82 *13:CLK 0.000564403129943191
83 *1:82 0.000936155777562977
84 *1:83 0.000961021560545169
85 *1:84 0.000398603619652041
86 *1:85 0.000747818541677034
87 *1:86 0.000889727057839604
88 *14:RESET_B 0.00082666578705722
89 *1:88 3.97587004943389e-05
90 *1:89 0.000539873784442783
91 *1:90 0.000205120092216802
92 *1:91 0.000928796029224943
93 *1:92 0.000539761598414554
94 *1:93 0.000573841369847293
95 *15:CLK 0.000154189978517146
96 *1:95 0.000599528215913877
97 *1:96 0.00054727080877088
98 *1:97 0.000225008164559675
99 *1:98 0.000328714889119086
100 *1:99 3.51528513286746e-05
101 *1:100 3.18487801922031e-05
102 *1:101 0.000631207387542936
103 *16:D 0.000213799443335857
104 *1:103 0.000568364465052186
105 *1:104 0.000486360813795712
106 *1:105 0.000903829005300199
107 *1:106 0.000800087118603811
108 *1:107 0.000508882617077368
109 *1:108 0.00015404726130362
110 *17:CLK 0.000671214026519443
111 *1:110 0.000363197426319844
112 *18:RESET_B 0.000759554273846952
113 *1:112 0.000236225026044461
114 *1:113 0.000266585580989045
115 *1:114 0.000413299295083892
116 *1:115 0.000462627675902277
117 *1:116 0.000858775511320047
118 *19:RESET_B 0.000430595861580803
119 *1:118 0.000866871177864356
120 *1:119 4.53501516697407e-05
121 *1:120 0.000214290138634429
122 *1:121 0.000858390990526522
123 *1:122 0.000728773982151549
124 *1:123 9.55633925225558e-05
125 *1:124 0.000947715795445002
126 *1:125 0.000978598210106962
127 *20:D 0.000727505325350223
128 *1:127 0.00078698446118603
129 *1:128 0.000515995621446916
130 *1:129 0.000779371067930698
131 *1:130 0.000684590477102753
132 *1:131 6.42642213464472e-05
133 *21:D 9.74186548212272e-05
134 *1:133 0.000642383256750745
135 *1:134 0.000851889370369343
136 *1:135 0.000760883029392365
137 *1:136 0.000100260434749183
138 *1:137 0.000904481375052373
139 *1:138 0.00036711111859168
140 *1:139 8.2689553644325e-05
141 *1:140 0.000633041849681127
142 *22:D 0.000167823744982418
143 *1:142 0.000151422071076653
144 *1:143 0.000409518705578583
145 *1:144 0.000446334497828576
146 *1:145 0.000980410206279453
147 *1:146 0.000388800663965131
148 *1:147 0.000140352324851312
149 *1:148 0.000319310117840477
150 *1:149 0.000377521444514725
151 *23:CLK 0.000535278013947975
152 *1:151 0.000431623536032487
153 *1:152 0.000220888194297207
154 *1:153 0.000918178684894947
155 *24:RESET_B 0.00075075377759739
156 *1:155 3.97390602401983e-05
157 *1:156 0.000452327334214075
158 *1:157 0.000401649069002519
159 *1:158 0.000351613010991682
160 *1:159 0.000307768299038117
161 *1:160 0.000857669713960198
162 *1:161 0.000723434660022307
163 *1:162 0.000208275920364973
164 *1:163 0.000327420366851367
165 *25:RESET_B 0.000990527458364974
166 *1:165 0.000943711254269817
167 *1:166 0.000566878107980833
168 *1:167 0.000216157986900394
169 *1:168 0.000301833574311855
170 *1:169 0.000538846568685689
171 *1:170 0.000406172611826929
172 *1:171 0.00027524216016427
173 *1:172 0.000613463186189379
174 *1:173 0.000549697704433223
175 *1:174 0.000850963341585466
176 *1:175 0.000919052443238675
177 *26:CLK 0.000501751851630393
178 *1:177 0.000239982599164305
179 *1:178 0.000655440949100334
180 *1:179 0.00012331449519446
181 *1:180 0.000893736543455035
182 *1:181 0.00015906590647491
183 *1:182 0.000938779583691996
184 *1:183 0.000594262714777051
185 *1:184 0.000841070375367954
186 *27:D 0.000724925260270395
187 *1:186 0.000485348088062985
188 *1:187 0.000507079642740223
189 *1:188 0.000245884189051112
190 *1:189 0.00062467287880996
191 *1:190 0.000939817411386054
192 *28:D 0.000127619096329217
193 *1:192 0.000833764322648596
194 *1:193 0.000199223753865343
195 *1:194 0.000850838183150329
196 *1:195 0.000901938239637561
197 *1:196 0.000432673253700663
198 *29:RESET_B 0.000943567228419139
199 *1:198 0.000184925261486894
200 *30:CLK 0.000264518475215567

*RES
1 *1:1 *2:Q 0.0298400153900345
2 *1:2 *1:1 0.0244517886822031
3 *1:3 *1:2 0.0212650335850813
4 *1:4 *1:3 0.0247369773879312
5 *1:5 *1:4 0.0157869061970449
6 *1:6 *1:5 0.0267923130335519
7 *1:7 *1:6 0.0206863607825492
8 *3:RESET_B *1:7 0.00220236585692329
9 *1:9 *1:1 0.0160515408788886
10 *1:10 *1:9 0.0196400081130531
11 *1:11 *1:10 0.0140042834325251
12 *1:12 *1:11 0.00410324440610134
13 *1:13 *1:12 0.027470977068874
14 *1:14 *1:13 0.00852989839959107
15 *1:15 *1:14 0.00826533696939466
16 *1:16 *1:15 0.0160113619556108
17 *4:CLK *1:16 0.0212124289525322
18 *1:18 *1:1 0.0124425843160551
19 *1:19 *1:18 0.013093038494207
20 *5:D *1:19 0.0154296067972742
21 *1:21 *1:1 0.019499265888682
22 *1:22 *1:21 0.0254025071826333
23 *1:23 *1:22 0.0202035527238885
24 *1:24 *1:23 0.0113070480689965
25 *1:25 *1:24 0.027448089802656
26 *1:26 *1:25 0.00288294310062889
27 *1:27 *1:26 0.0249975149272156
28 *6:CLK *1:27 0.0158236520539308
29 *1:29 *1:1 0.00496036503018353
30 *1:30 *1:29 0.0214643977321764
31 *1:31 *1:30 0.0112947024903195
32 *1:32 *1:31 0.00647353051093129
33 *1:33 *1:32 0.00619193838846863
34 *1:34 *1:33 0.0176665866011747
35 *1:35 *1:34 0.00705256722884843
36 *1:36 *1:35 0.0280579768826392
37 *1:37 *1:36 0.0154110463077695
38 *1:38 *1:37 0.00905871720439366
39 *1:39 *1:38 0.0280147965109938
40 *7:D *1:39 0.0183015738707063
41 *1:41 *1:1 0.0277107126442855
42 *1:42 *1:41 0.016358732077656
43 *1:43 *1:42 0.0298333426769058
44 *1:44 *1:43 0.00790195571194907
45 *1:45 *1:44 0.0233492656177858
46 *8:RESET_B *1:45 0.0246140880954747
47 *9:CLK *1:1 0.0202443053194541
48 *1:48 *1:1 0.0127057163886672
49 *1:49 *1:48 0.0028796368649307
50 *1:50 *1:49 0.0146191619823338
51 *1:51 *1:50 0.020818850059384
52 *1:52 *1:51 0.0214487415055526
53 *1:53 *1:52 0.00937823786711721
54 *1:54 *1:53 0.0265089683626075
55 *1:55 *1:54 0.00347455064041779
56 *1:56 *1:55 0.00640030184757635
57 *1:57 *1:56 0.0253446336149304
58 *10:CLK *1:57 0.0179595333967218
59 *1:59 *1:1 0.00741245678147013
60 *1:60 *1:59 0.0218297312509381
61 *1:61 *1:60 0.0242832163373402
62 *1:62 *1:61 0.0261224290840844
63 *1:63 *1:62 0.0120854709837014
64 *1:64 *1:63 0.00204603558439314
65 *1:65 *1:64 0.00257753224530229
66 *11:RESET_B *1:65 0.00754025691865243
67 *1:67 *1:1 0.00211511450869819
68 *1:68 *1:67 0.0161347307225044
69 *1:69 *1:68 0.0229307454393643
70 *1:70 *1:69 0.0111907139220579
71 *1:71 *1:70 0.0013773917402904
72 *1:72 *1:71 0.0257984973436087
73 *1:73 *1:72 0.0216439782284944
74 *12:D *1:73 0.0262306821368854
75 *1:75 *1:1 0.0100481210167161
76 *1:76 *1:75 0.0158912218690815
77 *1:77 *1:76 0.0282883400144246
78 *1:78 *1:77 0.0259531072219269
79 *1:79 *1:78 0.00413366705953896
80 *1:80 *1:79 0.0219007238533678
81 *13:CLK *1:80 0.0253467078934297
82 *1:82 *1:1 0.0170377385296467
83 *1:83 *1:82 0.0111457910054941
84 *1:84 *1:83 0.0278323473613306
85 *1:85 *1:84 0.0211997476953179
86 *1:86 *1:85 0.0170241244226559
87 *14:RESET_B *1:86 0.0186078590050617
88 *1:88 *1:1 0.0225143890421842
89 *1:89 *1:88 0.00162242239095446
90 *1:90 *1:89 0.00142654603846662
91 *1:91 *1:90 0.0214370534249108
92 *1:92 *1:91 0.0113053782615277
93 *1:93 *1:92 0.0140921363991896
94 *15:CLK *1:93 0.0147541548025706
95 *1:95 *1:1 0.0257773561875493
96 *1:96 *1:95 0.0112130995471209
97 *1:97 *1:96 0.0189005106536166
98 *1:98 *1:97 0.0134545698931811
99 *1:99 *1:98 0.0288052328072006
100 *1:100 *1:99 0.00113594739661419
101 *1:101 *1:100 0.0200722145410627
102 *16:D *1:101 0.0037923734122194
103 *1:103 *1:1 0.0139236761317577
104 *1:104 *1:103 0.00607549635634722
105 *1:105 *1:104 0.0120801338613584
106 *1:106 *1:105 0.0148089536297737
107 *1:107 *1:106 0.0239290761053752
108 *1:108 *1:107 0.0239074739099395
109 *17:CLK *1:108 0.0276942170397452
110 *1:110 *1:1 0.0135241970049781
111 *18:RESET_B *1:110 0.0195477820477313
112 *1:112 *1:1 0.0242170133065647
113 *1:113 *1:112 0.00860736490620248
114 *1:114 *1:113 0.0129898944658281
115 *1:115 *1:114 0.00782368090814656
116 *1:116 *1:115 0.0260949363735032
117 *19:RESET_B *1:116 0.00460535580614637
118 *1:118 *1:1 0.00520825188597718
119 *1:119 *1:118 0.00463354954295988
120 *1:120 *1:119 0.0189534920128835
121 *1:121 *1:120 0.00438150911746228
122 *1:122 *1:121 0.0260541448125989
123 *1:123 *1:122 0.0299156634039133
124 *1:124 *1:123 0.0041536454203225
125 *1:125 *1:124 0.0147158278651364
126 *20:D *1:125 0.0129145916794062
127 *1:127 *1:1 0.016783258742826
128 *1:128 *1:127 0.0128730693003669
129 *1:129 *1:128 0.00698574557053137
130 *1:130 *1:129 0.0104950992838849
131 *1:131 *1:130 0.0258554794501115
132 *21:D *1:131 0.00292269224893467
133 *1:133 *1:1 0.00219448435418631
134 *1:134 *1:133 0.00453202222436497
135 *1:135 *1:134 0.0122613042052441
136 *1:136 *1:135 0.00749819817630767
137 *1:137 *1:136 0.00292496745321256
138 *1:138 *1:137 0.0149061829676285
139 *1:139 *1:138 0.0135809814048846
140 *1:140 *1:139 0.0086734032031957
141 *22:D *1:140 0.0212908209699272
142 *1:142 *1:1 0.0251655523220214
143 *1:143 *1:142 0.0220620020101881
144 *1:144 *1:143 0.0264151036952935
145 *1:145 *1:144 0.0256932889982802
146 *1:146 *1:145 0.00900539295721411
147 *1:147 *1:146 0.0224104398304824
148 *1:148 *1:147 0.0298548566396962
149 *1:149 *1:148 0.0297017335097355
150 *23:CLK *1:149 0.00577702746525167
151 *1:151 *1:1 0.00192154074904114
152 *1:152 *1:151 0.00884424997118877
153 *1:153 *1:152 0.00167375065189742
154 *24:RESET_B *1:153 0.0253345867655117
155 *1:155 *1:1 0.00361278748862881
156 *1:156 *1:155 0.00888002367788589
157 *1:157 *1:156 0.0200189054957436
158 *1:158 *1:157 0.028626240581234
159 *1:159 *1:158 0.0139431052723302
160 *1:160 *1:159 0.0153600259076244
161 *1:161 *1:160 0.0281102035683622
162 *1:162 *1:161 0.0058434774532061
163 *1:163 *1:162 0.0108861473928851
164 *25:RESET_B *1:163 0.0273834081585967
165 *1:165 *1:1 0.00688525345246216
166 *1:166 *1:165 0.00865104106571144
167 *1:167 *1:166 0.0254236132161115
168 *1:168 *1:167 0.0108239233301367
169 *1:169 *1:168 0.0214983046170056
170 *1:170 *1:169 0.0293798841751144
171 *1:171 *1:170 0.0256551700198773
172 *1:172 *1:171 0.0291778430611257
173 *1:173 *1:172 0.012100799495796
174 *1:174 *1:173 0.0281090985559318
175 *1:175 *1:174 0.0062378873744999
176 *26:CLK *1:175 0.0228242279977686
177 *1:177 *1:1 0.0251104274144299
178 *1:178 *1:177 0.0260396530724102
179 *1:179 *1:178 0.0190689252868693
180 *1:180 *1:179 0.0251881484334896
181 *1:181 *1:180 0.0228819955072754
182 *1:182 *1:181 0.0176718791401591
183 *1:183 *1:182 0.0297710841804027
184 *1:184 *1:183 0.0121213644635799
185 *27:D *1:184 0.00387088961698406
186 *1:186 *1:1 0.00351970054599109
187 *1:187 *1:186 0.00455451611163952
188 *1:188 *1:187 0.019531075537616
189 *1:189 *1:188 0.00991021853403546
190 *1:190 *1:189 0.00335684881600684
191 *28:D *1:190 0.00762116246666185
192 *1:192 *1:1 0.0095037028893357
193 *1:193 *1:192 0.0271468211716292
194 *1:194 *1:193 0.00727025650345367
195 *1:195 *1:194 0.0152944848130061
196 *1:196 *1:195 0.0114969738492602
197 *29:RESET_B *1:196 0.0120723520564519
198 *1:198 *1:1 0.0228735312309182
199 *30:CLK *1:198 0.0072067883317798
*END
