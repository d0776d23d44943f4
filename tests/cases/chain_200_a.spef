*SPEF "IEEE 1481-1998"
*DESIGN "chain_200_a"
*DATE "seed 1016"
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

*D_NET chain_200_a 0.205362406667733

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000122692232596372
2 chain_200_a:1 0.00195857912701572
3 chain_200_a:2 0.000639555084450268
4 chain_200_a:3 0.000291280420913505
5 chain_200_a:4 0.000322523187998513
6 chain_200_a:5 0.000143761138647704
7 chain_200_a:6 0.00149709260612552
8 chain_200_a:7 0.0013514116885112
9 chain_200_a:8 0.00136531695349092
10 chain_200_a:9 0.00155833720371571
11 chain_200_a:10 0.000400286053048405
12 chain_200_a:11 0.00154163907034755
13 chain_200_a:12 0.00165614716301131
14 chain_200_a:13 0.00192025271469152
15 chain_200_a:14 0.00139470833203984
16 chain_200_a:15 0.00198889040875687
17 chain_200_a:16 0.00152974340332817
18 chain_200_a:17 0.00114218074044429
19 chain_200_a:18 0.00150916373789402
20 chain_200_a:19 0.00181044245730943
21 chain_200_a:20 0.00131212754702907
22 chain_200_a:21 0.00128125890937538
23 chain_200_a:22 0.00184881600157854
24 chain_200_a:23 0.0018363466971765
25 chain_200_a:24 0.000535376572056205
26 chain_200_a:25 0.00146590344322698
27 chain_200_a:26 0.000822872091610974
28 chain_200_a:27 0.00181491483981288
29 chain_200_a:28 0.00160996019546347
30 chain_200_a:29 0.00192439626720733
31 chain_200_a:30 0.00160575213456702
32 chain_200_a:31 0.000980857740794828
33 chain_200_a:32 0.0016065880849397
34 chain_200_a:33 0.00135281456293413
35 chain_200_a:34 0.000431860906135081
36 chain_200_a:35 0.00109290661316008
37 chain_200_a:36 0.00087621905917508
38 chain_200_a:37 0.00148310617252322
39 chain_200_a:38 0.000724553762134905
40 chain_200_a:39 0.000178812710349226
41 chain_200_a:40 0.0017561455275479
42 chain_200_a:41 0.000818372750825776
43 chain_200_a:42 0.00105039350496371
44 chain_200_a:43 0.00126063049683397
45 chain_200_a:44 0.00154887004155843
46 chain_200_a:45 0.00197901795427794
47 chain_200_a:46 0.00167237826144466
48 chain_200_a:47 0.0005877073257913
49 chain_200_a:48 0.000691772098487377
50 chain_200_a:49 0.00157776271989584
51 chain_200_a:50 0.00131347660322641
52 chain_200_a:51 0.000890383941464706
53 chain_200_a:52 0.00173823907167153
54 chain_200_a:53 0.000289311583985658
55 chain_200_a:54 0.00130219373885953
56 chain_200_a:55 0.00139576947384979
57 chain_200_a:56 0.000604064387628168
58 chain_200_a:57 0.00104358826192624
59 chain_200_a:58 0.00115675141990817
60 chain_200_a:59 0.00178159433704809
61 chain_200_a:60 0.00132756989558952
62 chain_200_a:61 0.000810374023309253
63 chain_200_a:62 0.00153636895981639
64 chain_200_a:63 0.000653382875649157
65 chain_200_a:64 0.00124406936481619
66 chain_200_a:65 0.000767613911235014
67 chain_200_a:66 0.000801965706380711
68 chain_200_a:67 0.000787308483834589
69 chain_200_a:68 5.30990225039577e-05
70 chain_200_a:69 0.00127457054305136
71 chain_200_a:70 0.00145393814516673
72 chain_200_a:71 0.00126307849426174
73 chain_200_a:72 0.000399823321998421
74 chain_200_a:73 0.000946438471282032
75 chain_200_a:74 0.000897083079934766
76 chain_200_a:75 0.000631776238038563
77 chain_200_a:76 0.00184388132360068
78 chain_200_a:77 0.000629445770352711
79 chain_200_a:78 0.000597092666950665
80 chain_200_a:79 0.0011155433139623
81 chain_200_a:80 0.000503071627736179
82 chain_200_a:81 0.0019349426423786
83 chain_200_a:82 0.0015028997776519
84 chain_200_a:83 0.00112195787662994
85 chain_200_a:84 0.000154014994106173
86 chain_200_a:85 0.000979945466942987
87 chain_200_a:86 0.0010377420976691
88 chain_200_a:87 0.000711226849860321
89 chain_200_a:88 0.00151829069440718
90 chain_200_a:89 0.00056673751193051
91 chain_200_a:90 0.000991103871125092
92 chain_200_a:91 0.000290188290848655
93 chain_200_a:92 0.000202975126077173
94 chain_200_a:93 0.000195525379804847
95 chain_200_a:94 0.00170161549215865
96 chain_200_a:95 0.00189191448587583
97 chain_200_a:96 0.00138011705747944
98 chain_200_a:97 0.00067683554401275
99 chain_200_a:98 0.000167910591263474
100 chain_200_a:99 0.000145547097166563
101 chain_200_a:100 0.000852671854125297
102 chain_200_a:101 8.26483108451825e-05
103 chain_200_a:102 0.00187658919168319
104 chain_200_a:103 0.00112535493218465
105 chain_200_a:104 0.000628449283923232
106 chain_200_a:105 0.00182144230752
107 chain_200_a:106 0.00152373194177946
108 chain_200_a:107 0.000573579731918423
109 chain_200_a:108 0.00135981192194502
110 chain_200_a:109 0.00153879046990561
111 chain_200_a:110 0.000427723920080993
112 chain_200_a:111 0.000659718162413584
113 chain_200_a:112 6.13455603846832e-05
114 chain_200_a:113 0.00148393114685551
115 chain_200_a:114 0.000968806326755693
116 chain_200_a:115 0.000693078014299334
117 chain_200_a:116 0.0014012239106944
118 chain_200_a:117 0.0001872584511607
119 chain_200_a:118 0.00145762944671465
120 chain_200_a:119 0.000753381995444378
121 chain_200_a:120 0.000912722004725986
122 chain_200_a:121 0.000586356012875215
123 chain_200_a:122 0.00173321677703155
124 chain_200_a:123 0.00082620224700299
125 chain_200_a:124 0.000991631822491865
126 chain_200_a:125 0.000959513377551793
127 chain_200_a:126 0.000416623684866169
128 chain_200_a:127 0.00195241691975437
129 chain_200_a:128 0.000221266327021673
130 chain_200_a:129 0.000526005029249538
131 chain_200_a:130 0.00187311242995526
132 chain_200_a:131 0.000229156441398779
133 chain_200_a:132 0.00136208389102764
134 chain_200_a:133 0.000656885124416529
135 chain_200_a:134 0.000993665873918676
136 chain_200_a:135 0.000161285628230056
137 chain_200_a:136 0.00133343402723622
138 chain_200_a:137 0.00119629249448043
139 chain_200_a:138 0.000280407501949569
140 chain_200_a:139 0.000917947677032757
141 chain_200_a:140 0.000206488551863277
142 chain_200_a:141 0.00118097212493207
143 chain_200_a:142 0.000514885706523691
144 chain_200_a:143 0.000266608812198447
145 chain_200_a:144 0.00151631392975782
146 chain_200_a:145 0.000584790679387813
147 chain_200_a:146 0.00186689634980114
148 chain_200_a:147 0.00131500586434769
149 chain_200_a:148 0.00054670162532351
150 chain_200_a:149 0.00157514281310729
151 chain_200_a:150 0.00119919675997933
152 chain_200_a:151 0.0005825828067808
153 chain_200_a:152 0.000478809784217573
154 chain_200_a:153 0.000606687920578304
155 chain_200_a:154 0.000812775978957744
156 chain_200_a:155 0.000476349508894077
157 chain_200_a:156 0.000941085943843021
158 chain_200_a:157 0.000267416503310419
159 chain_200_a:158 0.00149641348126774
160 chain_200_a:159 0.00114091214199183
161 chain_200_a:160 0.00154723245044269
162 chain_200_a:161 0.00022929664680031
163 chain_200_a:162 0.00136714841398266
164 chain_200_a:163 0.000119118507557812
165 chain_200_a:164 0.00134624298059459
166 chain_200_a:165 0.00169356784568578
167 chain_200_a:166 0.000669985509178474
168 chain_200_a:167 0.00110817977101232
169 chain_200_a:168 0.000146429607488551
170 chain_200_a:169 0.00069465429508634
171 chain_200_a:170 0.000961825251707234
172 chain_200_a:171 0.00191493556128026
173 chain_200_a:172 0.00138376551602896
174 chain_200_a:173 0.000534227577766433
175 chain_200_a:174 0.000327422305062056
176 chain_200_a:175 0.00090529162313661
177 chain_200_a:176 0.000617331538901791
178 chain_200_a:177 0.000635732909559952
179 chain_200_a:178 0.000217529866272988
180 chain_200_a:179 0.000446881470735687
181 chain_200_a:180 0.000370794739244392
182 chain_200_a:181 0.00151955239314671
183 chain_200_a:182 0.000211811450560166
184 chain_200_a:183 0.00198699743053922
185 chain_200_a:184 0.00141917395665742
186 chain_200_a:185 0.00142059396264221
187 chain_200_a:186 0.0019500516450841
188 chain_200_a:187 0.000345331823348363
189 chain_200_a:188 0.000658292768595347
190 chain_200_a:189 0.00186849243273633
191 chain_200_a:190 0.000628492920591283
192 chain_200_a:191 0.000925563167878068
193 chain_200_a:192 0.00120072462465991
194 chain_200_a:193 0.000289643823477604
195 chain_200_a:194 0.00052973421774496
196 chain_200_a:195 0.00169693743608219
197 chain_200_a:196 0.00180053092824127
198 chain_200_a:197 0.000766158905032847
199 chain_200_a:198 0.00198796794506921
200 s1:CLK 0.00163847336456247

*RES
1 chain_200_a:1 drv:Q 0.0129720133366927
2 chain_200_a:2 chain_200_a:1 0.00199419718621332
3 chain_200_a:3 chain_200_a:2 0.0288580106101527
4 chain_200_a:4 chain_200_a:3 0.0194946483047766
5 chain_200_a:5 chain_200_a:4 0.0047976451750053
6 chain_200_a:6 chain_200_a:5 0.00840829095231061
7 chain_200_a:7 chain_200_a:6 0.0256115066337699
8 chain_200_a:8 chain_200_a:7 0.0268551039160636
9 chain_200_a:9 chain_200_a:8 0.0162665136381163
10 chain_200_a:10 chain_200_a:9 0.00799005011019675
11 chain_200_a:11 chain_200_a:10 0.00467319526293565
12 chain_200_a:12 chain_200_a:11 0.0024163623726417
13 chain_200_a:13 chain_200_a:12 0.00245022899077576
14 chain_200_a:14 chain_200_a:13 0.00694444116298179
15 chain_200_a:15 chain_200_a:14 0.0240791592274587
16 chain_200_a:16 chain_200_a:15 0.0126505100594714
17 chain_200_a:17 chain_200_a:16 0.00532361786873925
18 chain_200_a:18 chain_200_a:17 0.0181539313547761
19 chain_200_a:19 chain_200_a:18 0.0199210197791719
20 chain_200_a:20 chain_200_a:19 0.0159569116686789
21 chain_200_a:21 chain_200_a:20 0.00103137905271385
22 chain_200_a:22 chain_200_a:21 0.00620767407666752
23 chain_200_a:23 chain_200_a:22 0.0189717016187867
24 chain_200_a:24 chain_200_a:23 0.0129886635278727
25 chain_200_a:25 chain_200_a:24 0.00807688232008365
26 chain_200_a:26 chain_200_a:25 0.0126980177325775
27 chain_200_a:27 chain_200_a:26 0.0128010487412695
28 chain_200_a:28 chain_200_a:27 0.00888506581227758
29 chain_200_a:29 chain_200_a:28 0.00540092363602651
30 chain_200_a:30 chain_200_a:29 0.0209413822279712
31 chain_200_a:31 chain_200_a:30 0.0075729777940465
32 chain_200_a:32 chain_200_a:31 0.0155279829562893
33 chain_200_a:33 chain_200_a:32 0.0122413414459418
34 chain_200_a:34 chain_200_a:33 0.0275176840458388
35 chain_200_a:35 chain_200_a:34 0.0054513870257111
36 chain_200_a:36 chain_200_a:35 0.00538352420837436
37 chain_200_a:37 chain_200_a:36 0.0110567134652841
38 chain_200_a:38 chain_200_a:37 0.0228604233354331
39 chain_200_a:39 chain_200_a:38 0.0276624543329738
40 chain_200_a:40 chain_200_a:39 0.0166262983089427
41 chain_200_a:41 chain_200_a:40 0.0119633135390996
42 chain_200_a:42 chain_200_a:41 0.00183026600907021
43 chain_200_a:43 chain_200_a:42 0.00899904979628809
44 chain_200_a:44 chain_200_a:43 0.0149438657515387
45 chain_200_a:45 chain_200_a:44 0.00488033311855098
46 chain_200_a:46 chain_200_a:45 0.0210268270375471
47 chain_200_a:47 chain_200_a:46 0.0112064673001069
48 chain_200_a:48 chain_200_a:47 0.0180660396806049
49 chain_200_a:49 chain_200_a:48 0.014183332865897
50 chain_200_a:50 chain_200_a:49 0.0196920724680357
51 chain_200_a:51 chain_200_a:50 0.0213782186072153
52 chain_200_a:52 chain_200_a:51 0.0291676690131629
53 chain_200_a:53 chain_200_a:52 0.00405270958543381
54 chain_200_a:54 chain_200_a:53 0.0216179737766796
55 chain_200_a:55 chain_200_a:54 0.00934170258105612
56 chain_200_a:56 chain_200_a:55 0.0284571244829691
57 chain_200_a:57 chain_200_a:56 0.00322357003506215
58 chain_200_a:58 chain_200_a:57 0.0102133827928369
59 chain_200_a:59 chain_200_a:58 0.0208472727042422
60 chain_200_a:60 chain_200_a:59 0.0214056849360081
61 chain_200_a:61 chain_200_a:60 0.0225796875041777
62 chain_200_a:62 chain_200_a:61 0.0125317659572994
63 chain_200_a:63 chain_200_a:62 0.0159121081072842
64 chain_200_a:64 chain_200_a:63 0.0217469678434605
65 chain_200_a:65 chain_200_a:64 0.0034359813538402
66 chain_200_a:66 chain_200_a:65 0.0209464014099434
67 chain_200_a:67 chain_200_a:66 0.00184126335996448
68 chain_200_a:68 chain_200_a:67 0.0236446430875865
69 chain_200_a:69 chain_200_a:68 0.0226956586948805
70 chain_200_a:70 chain_200_a:69 0.0185369222565334
71 chain_200_a:71 chain_200_a:70 0.0277844258321353
72 chain_200_a:72 chain_200_a:71 0.0263198370581952
73 chain_200_a:73 chain_200_a:72 0.0297123781999642
74 chain_200_a:74 chain_200_a:73 0.0288524517774779
75 chain_200_a:75 chain_200_a:74 0.00937474665676749
76 chain_200_a:76 chain_200_a:75 0.0295007875573832
77 chain_200_a:77 chain_200_a:76 0.0190122280246803
78 chain_200_a:78 chain_200_a:77 0.00633268515957114
79 chain_200_a:79 chain_200_a:78 0.0123695539182334
80 chain_200_a:80 chain_200_a:79 0.00418413090996889
81 chain_200_a:81 chain_200_a:80 0.0117202903813922
82 chain_200_a:82 chain_200_a:81 0.0122822683534686
83 chain_200_a:83 chain_200_a:82 0.0196644462271452
84 chain_200_a:84 chain_200_a:83 0.00130185022962112
85 chain_200_a:85 chain_200_a:84 0.00809334899057177
86 chain_200_a:86 chain_200_a:85 0.014237695834922
87 chain_200_a:87 chain_200_a:86 0.0238286006052833
88 chain_200_a:88 chain_200_a:87 0.0234421426090158
89 chain_200_a:89 chain_200_a:88 0.0175722782948284
90 chain_200_a:90 chain_200_a:89 0.0119836387889799
91 chain_200_a:91 chain_200_a:90 0.00184838594891387
92 chain_200_a:92 chain_200_a:91 0.0175914644841012
93 chain_200_a:93 chain_200_a:92 0.0138235224694189
94 chain_200_a:94 chain_200_a:93 0.0227469363297519
95 chain_200_a:95 chain_200_a:94 0.00739725200140039
96 chain_200_a:96 chain_200_a:95 0.0235269249754859
97 chain_200_a:97 chain_200_a:96 0.0254157858030826
98 chain_200_a:98 chain_200_a:97 0.00513563196118468
99 chain_200_a:99 chain_200_a:98 0.0288224169869755
100 chain_200_a:100 chain_200_a:99 0.0198338148896872
101 chain_200_a:101 chain_200_a:100 0.0213809245004632
102 chain_200_a:102 chain_200_a:101 0.022224971583071
103 chain_200_a:103 chain_200_a:102 0.0125553470531776
104 chain_200_a:104 chain_200_a:103 0.0053202879133149
105 chain_200_a:105 chain_200_a:104 0.0212196810667871
106 chain_200_a:106 chain_200_a:105 0.0106376576517263
107 chain_200_a:107 chain_200_a:106 0.00911059709603657
108 chain_200_a:108 chain_200_a:107 0.0102943961047059
109 chain_200_a:109 chain_200_a:108 0.00784696543850368
110 chain_200_a:110 chain_200_a:109 0.00443080458858899
111 chain_200_a:111 chain_200_a:110 0.0143029340580998
112 chain_200_a:112 chain_200_a:111 0.0298850041765626
113 chain_200_a:113 chain_200_a:112 0.0286990276432859
114 chain_200_a:114 chain_200_a:113 0.00953882488226781
115 chain_200_a:115 chain_200_a:114 0.0239585477761935
116 chain_200_a:116 chain_200_a:115 0.0102491379678312
117 chain_200_a:117 chain_200_a:116 0.0253510580882778
118 chain_200_a:118 chain_200_a:117 0.023075567532467
119 chain_200_a:119 chain_200_a:118 0.00639160122315465
120 chain_200_a:120 chain_200_a:119 0.00861637111025168
121 chain_200_a:121 chain_200_a:120 0.00232882318976993
122 chain_200_a:122 chain_200_a:121 0.0299711551049388
123 chain_200_a:123 chain_200_a:122 0.026359527174272
124 chain_200_a:124 chain_200_a:123 0.0029048415719556
125 chain_200_a:125 chain_200_a:124 0.0290209311602328
126 chain_200_a:126 chain_200_a:125 0.0173439752236652
127 chain_200_a:127 chain_200_a:126 0.0160860088205569
128 chain_200_a:128 chain_200_a:127 0.0264891685647954
129 chain_200_a:129 chain_200_a:128 0.00369492873487698
130 chain_200_a:130 chain_200_a:129 0.0157626666323148
131 chain_200_a:131 chain_200_a:130 0.0200413983689381
132 chain_200_a:132 chain_200_a:131 0.0175909790971795
133 chain_200_a:133 chain_200_a:132 0.0157402462240393
134 chain_200_a:134 chain_200_a:133 0.0049128140853693
135 chain_200_a:135 chain_200_a:134 0.0295187364828251
136 chain_200_a:136 chain_200_a:135 0.02220481823183
137 chain_200_a:137 chain_200_a:136 0.00613789519053621
138 chain_200_a:138 chain_200_a:137 0.00181420898330537
139 chain_200_a:139 chain_200_a:138 0.0155664358160478
140 chain_200_a:140 chain_200_a:139 0.0238288385888776
141 chain_200_a:141 chain_200_a:140 0.00539366414597639
142 chain_200_a:142 chain_200_a:141 0.0025876969418125
143 chain_200_a:143 chain_200_a:142 0.00991532923721968
144 chain_200_a:144 chain_200_a:143 0.0176163503602322
145 chain_200_a:145 chain_200_a:144 0.00318644511218345
146 chain_200_a:146 chain_200_a:145 0.0122904663541084
147 chain_200_a:147 chain_200_a:146 0.0195926641462083
148 chain_200_a:148 chain_200_a:147 0.00211861291998739
149 chain_200_a:149 chain_200_a:148 0.0275843838246906
150 chain_200_a:150 chain_200_a:149 0.00328214098293379
151 chain_200_a:151 chain_200_a:150 0.0206770015728312
152 chain_200_a:152 chain_200_a:151 0.0207807917469612
153 chain_200_a:153 chain_200_a:152 0.0231417292283309
154 chain_200_a:154 chain_200_a:153 0.027724079174358
155 chain_200_a:155 chain_200_a:154 0.0234690538881384
156 chain_200_a:156 chain_200_a:155 0.0232113999585741
157 chain_200_a:157 chain_200_a:156 0.0283430079120408
158 chain_200_a:158 chain_200_a:157 0.00555670742697251
159 chain_200_a:159 chain_200_a:158 0.0284838061894047
160 chain_200_a:160 chain_200_a:159 0.0277392930135257
161 chain_200_a:161 chain_200_a:160 0.0113362127236976
162 chain_200_a:162 chain_200_a:161 0.00576590379819992
163 chain_200_a:163 chain_200_a:162 0.029768544288192
164 chain_200_a:164 chain_200_a:163 0.00560232858114508
165 chain_200_a:165 chain_200_a:164 0.0148836584180221
166 chain_200_a:166 chain_200_a:165 0.0227387924372237
167 chain_200_a:167 chain_200_a:166 0.00318009225135668
168 chain_200_a:168 chain_200_a:167 0.00238619643970795
169 chain_200_a:169 chain_200_a:168 0.0277796633410232
170 chain_200_a:170 chain_200_a:169 0.0261870738457553
171 chain_200_a:171 chain_200_a:170 0.0113734455318821
172 chain_200_a:172 chain_200_a:171 0.0265738702858893
173 chain_200_a:173 chain_200_a:172 0.0133779727175405
174 chain_200_a:174 chain_200_a:173 0.0224935005114414
175 chain_200_a:175 chain_200_a:174 0.0238887247642923
176 chain_200_a:176 chain_200_a:175 0.0195383597727618
177 chain_200_a:177 chain_200_a:176 0.00893316108010541
178 chain_200_a:178 chain_200_a:177 0.0104806836029114
179 chain_200_a:179 chain_200_a:178 0.00782988700502186
180 chain_200_a:180 chain_200_a:179 0.0028727686120509
181 chain_200_a:181 chain_200_a:180 0.0107522796945918
182 chain_200_a:182 chain_200_a:181 0.0195053367360729
183 chain_200_a:183 chain_200_a:182 0.0265491105270053
184 chain_200_a:184 chain_200_a:183 0.0183195040395606
185 chain_200_a:185 chain_200_a:184 0.0197761337260578
186 chain_200_a:186 chain_200_a:185 0.024642318921434
187 chain_200_a:187 chain_200_a:186 0.00429579001374514
188 chain_200_a:188 chain_200_a:187 0.0235083728175621
189 chain_200_a:189 chain_200_a:188 0.0220972628016922
190 chain_200_a:190 chain_200_a:189 0.0247852436930215
191 chain_200_a:191 chain_200_a:190 0.0102499120598544
192 chain_200_a:192 chain_200_a:191 0.0136195894878059
193 chain_200_a:193 chain_200_a:192 0.00461308372435876
194 chain_200_a:194 chain_200_a:193 0.0199331581987133
195 chain_200_a:195 chain_200_a:194 0.0141210532679474
196 chain_200_a:196 chain_200_a:195 0.023949255135278
197 chain_200_a:197 chain_200_a:196 0.0229546362189436
198 chain_200_a:198 chain_200_a:197 0.00148066192883103
199 s1:CLK chain_200_a:198 0.00108118417237207
*END
