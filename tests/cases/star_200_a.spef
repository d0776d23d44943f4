*SPEF "IEEE 1481-1998"
*DESIGN "star_200_a"
*DATE "seed 1034"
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

*D_NET star_200_a 0.0999999999

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:CLK I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:RESET_B I *D sg13g2_dfrbp_1
*I s5:D I *D sg13g2_dfrbp_1
*I s6:D I *D sg13g2_dfrbp_1
*I s7:CLK I *D sg13g2_dfrbp_1
*I s8:CLK I *D sg13g2_dfrbp_1
*I s9:D I *D sg13g2_dfrbp_1
*I s10:RESET_B I *D sg13g2_dfrbp_1
*I s11:CLK I *D sg13g2_dfrbp_1
*I s12:RESET_B I *D sg13g2_dfrbp_1
*I s13:RESET_B I *D sg13g2_dfrbp_1
*I s14:D I *D sg13g2_dfrbp_1
*I s15:RESET_B I *D sg13g2_dfrbp_1
*I s16:RESET_B I *D sg13g2_dfrbp_1
*I s17:RESET_B I *D sg13g2_dfrbp_1
*I s18:RESET_B I *D sg13g2_dfrbp_1
*I s19:D I *D sg13g2_dfrbp_1
*I s20:D I *D sg13g2_dfrbp_1
*I s21:D I *D sg13g2_dfrbp_1
*I s22:RESET_B I *D sg13g2_dfrbp_1
*I s23:CLK I *D sg13g2_dfrbp_1
*I s24:D I *D sg13g2_dfrbp_1
*I s25:D I *D sg13g2_dfrbp_1
*I s26:RESET_B I *D sg13g2_dfrbp_1
*I s27:CLK I *D sg13g2_dfrbp_1
*I s28:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000714933484242103
2 star_200_a:1 0.000888306289701928
3 star_200_a:2 0.000790453491841376
4 s1:D 0.000884514977657706
5 star_200_a:4 0.00041029369766263
6 star_200_a:5 0.000245467326747212
7 star_200_a:6 0.000805554274498282
8 s2:CLK 0.000279181698195337
9 star_200_a:8 0.000419057597326028
10 star_200_a:9 0.000932926959125371
11 star_200_a:10 0.000920774885801284
12 star_200_a:11 0.000244341571164383
13 star_200_a:12 0.000910478507415354
14 star_200_a:13 0.000941511370382031
15 star_200_a:14 0.000375503856368812
16 star_200_a:15 0.00043926133571421
17 s3:RESET_B 0.00064335096919212
18 star_200_a:17 0.00040120956312156
19 star_200_a:18 0.00093883227292956
20 star_200_a:19 0.000250824714614654
21 star_200_a:20 0.000130959548582375
22 star_200_a:21 9.28082836258432e-05
23 star_200_a:22 0.000674241843550347
24 star_200_a:23 0.000137424041328665
25 star_200_a:24 0.000282071575029437
26 star_200_a:25 0.0007714656778751
27 s4:RESET_B 0.000157212130574887
28 star_200_a:27 0.000139225683708757
29 star_200_a:28 0.000321861689324789
30 star_200_a:29 0.000502885891650652
31 star_200_a:30 0.000900121555466525
32 star_200_a:31 0.000730194907099534
33 star_200_a:32 0.000144497927927463
34 star_200_a:33 0.000664547590209548
35 s5:D 9.90570955492924e-05
36 star_200_a:35 0.000710129275368831
37 star_200_a:36 0.000129975334264393
38 star_200_a:37 0.000634143379306335
39 star_200_a:38 0.000417873788196276
40 s6:D 0.000185733614882652
41 star_200_a:40 0.000671081835962298
42 star_200_a:41 0.000333109429593662
43 star_200_a:42 0.000864380395310424
44 star_200_a:43 0.00086665518509565
45 star_200_a:44 0.000825554636550761
46 star_200_a:45 0.000421173559639918
47 s7:CLK 0.000706721729139985
48 star_200_a:47 0.000180053564530431
49 star_200_a:48 0.000954063758234624
50 star_200_a:49 0.000389697322451585
51 star_200_a:50 0.000193629629422167
52 star_200_a:51 0.000204219476051316
53 star_200_a:52 0.000952056178998257
54 star_200_a:53 0.000915346351930339
55 star_200_a:54 0.00025876438439809
56 star_200_a:55 0.000334028003105378
57 star_200_a:56 0.000768844902757612
58 star_200_a:57 0.000765386749793778
59 s8:CLK 0.000925312744674595
60 star_200_a:59 0.000256724292273947
61 star_200_a:60 5.15386293368516e-05
62 star_200_a:61 0.00055986051282907
63 star_200_a:62 0.000801119076774165
64 star_200_a:63 0.000114308055726047
65 s9:D 0.000507748324203429
66 star_200_a:65 0.000409216442940954
67 star_200_a:66 0.000519781090238375
68 star_200_a:67 0.000110032820182764
69 star_200_a:68 0.000619942817964276
70 star_200_a:69 0.000367540423210839
71 s10:RESET_B 0.000257015496181259
72 star_200_a:71 0.000525055499807812
73 star_200_a:72 0.000800315191809791
74 star_200_a:73 0.000393314542799078
75 star_200_a:74 0.000165873367416231
76 star_200_a:75 0.000694750081422823
77 s11:CLK 0.000727383318964754
78 star_200_a:77 0.000428195212936869
79 star_200_a:78 0.000433332379139003
80 star_200_a:79 0.000927979044937692
81 star_200_a:80 0.000343726891786475
82 star_200_a:81 0.000804536499701203
83 star_200_a:82 0.000731947584411601
84 star_200_a:83 0.000295543068539166
85 s12:RESET_B 0.000338534812598915
86 star_200_a:85 0.000445445864674244
87 star_200_a:86 0.000784088593272144
88 star_200_a:87 0.000894748041517813
89 star_200_a:88 6.88500796887143e-05
90 star_200_a:89 0.00058222066789358
91 star_200_a:90 0.000772672461107952
92 star_200_a:91 0.000256791879624132
93 star_200_a:92 0.000539882525751183
94 star_200_a:93 0.000365272719100426
95 s13:RESET_B 0.000174413433297505
96 star_200_a:95 0.000814221018490359
97 star_200_a:96 0.000748922577474541
98 star_200_a:97 0.000187833245425226
99 star_200_a:98 0.000696598651533203
100 star_200_a:99 0.000380302674956768
101 star_200_a:100 0.000630811539948647
102 s14:D 0.000689698979555529
103 star_200_a:102 0.000408484612928644
104 star_200_a:103 0.00015800663854692
105 star_200_a:104 5.74600098895864e-05
106 s15:RESET_B 0.000368114603199005
107 star_200_a:106 0.000541309439018825
108 star_200_a:107 0.000797666061121321
109 star_200_a:108 0.000784811491085516
110 star_200_a:109 0.000159369766314689
111 star_200_a:110 0.000674062893992868
112 star_200_a:111 4.09373463691962e-05
113 s16:RESET_B 0.00025629146599354
114 star_200_a:113 0.000814828419077328
115 star_200_a:114 0.000939848436721833
116 star_200_a:115 0.000488649756573222
117 star_200_a:116 0.000847770239633171
118 s17:RESET_B 0.000214648927164299
119 star_200_a:118 4.84380933402185e-05
120 star_200_a:119 0.000521509571829532
121 star_200_a:120 0.000773251891839709
122 star_200_a:121 0.000306662817548356
123 star_200_a:122 0.000169599888116729
124 s18:RESET_B 0.000702857578972177
125 star_200_a:124 6.30335070061065e-05
126 star_200_a:125 0.000203529615230879
127 star_200_a:126 0.000908623557342385
128 star_200_a:127 0.000718474521357875
129 star_200_a:128 6.03566938661792e-05
130 star_200_a:129 0.000177357903940175
131 s19:D 0.00049229033025333
132 star_200_a:131 0.000152047460176526
133 star_200_a:132 0.00047481181741608
134 star_200_a:133 0.000912017388372508
135 star_200_a:134 0.000200357116878373
136 star_200_a:135 0.000799910134069365
137 star_200_a:136 0.000369540954935549
138 star_200_a:137 0.00070694584280373
139 s20:D 0.000873804950040926
140 star_200_a:139 0.000528348697784736
141 star_200_a:140 0.000954718650426428
142 star_200_a:141 0.000716895214441014
143 star_200_a:142 0.000475677895714536
144 star_200_a:143 0.000287484116966969
145 star_200_a:144 0.000813521819019951
146 star_200_a:145 0.000584667831503116
147 star_200_a:146 0.000276273806482451
148 star_200_a:147 0.000513033217860054
149 star_200_a:148 0.00012042927084165
150 star_200_a:149 0.000938481254386178
151 star_200_a:150 0.000368111834031145
152 s21:D 0.000694130412656035
153 star_200_a:152 0.00049292039618474
154 star_200_a:153 0.000180177858778553
155 star_200_a:154 0.000549535151704248
156 s22:RESET_B 0.000313523701660053
157 star_200_a:156 0.000174072874336433
158 star_200_a:157 0.000647279484966002
159 star_200_a:158 0.000816643251302049
160 star_200_a:159 0.000490341065013826
161 star_200_a:160 0.00070595600641703
162 s23:CLK 0.000120590004114571
163 star_200_a:162 0.000264569333111291
164 star_200_a:163 0.000249219200530369
165 star_200_a:164 0.000804795786457201
166 star_200_a:165 0.00012351123485497
167 star_200_a:166 0.000897086720864847
168 star_200_a:167 0.000959646388052139
169 star_200_a:168 0.000206671913425851
170 star_200_a:169 0.000470550625683934
171 star_200_a:170 0.00011047687982842
172 star_200_a:171 0.000937248318840549
173 s24:D 0.000643432464435431
174 star_200_a:173 0.000658487404414804
175 star_200_a:174 0.000899243750891992
176 star_200_a:175 0.000665714254639213
177 star_200_a:176 0.000891823120361647
178 star_200_a:177 6.87120183198154e-05
179 star_200_a:178 0.000564687372939145
180 star_200_a:179 0.000339324051588663
181 star_200_a:180 0.000501330950051738
182 star_200_a:181 0.00033999460907897
183 s25:D 0.00019468148174352
184 star_200_a:183 9.62008650727057e-05
185 star_200_a:184 0.000297544658145411
186 star_200_a:185 0.000565045335897958
187 star_200_a:186 0.000483253393664693
188 star_200_a:187 0.00025379892130668
189 star_200_a:188 4.21819549149808e-05
190 star_200_a:189 0.000689070139657782
191 s26:RESET_B 0.000900123792225199
192 star_200_a:191 0.000639540598175197
193 star_200_a:192 0.000519852070389255
194 star_200_a:193 0.000929985875654092
195 star_200_a:194 4.95870533062597e-05
196 star_200_a:195 0.000611800214754721
197 s27:CLK 0.000236965909674831
198 star_200_a:197 0.000391675888910891
199 star_200_a:198 7.2592885256655e-05
200 s28:CLK 0.000467696957009872

*RES
1 star_200_a:1 drv:Q 10.2531076903191
2 star_200_a:2 star_200_a:1 23.4254681760165
3 s1:D star_200_a:2 17.3364947428225
4 star_200_a:4 star_200_a:1 13.1489140809066
5 star_200_a:5 star_200_a:4 18.2837271176922
6 star_200_a:6 star_200_a:5 27.7949106557082
7 s2:CLK star_200_a:6 5.27513890178989
8 star_200_a:8 star_200_a:1 23.4505319981908
9 star_200_a:9 star_200_a:8 11.8890882373968
10 star_200_a:10 star_200_a:9 19.3973194889686
11 star_200_a:11 star_200_a:10 23.7084600969095
12 star_200_a:12 star_200_a:11 24.3476410153163
13 star_200_a:13 star_200_a:12 27.2561465708293
14 star_200_a:14 star_200_a:13 13.6027921799956
15 star_200_a:15 star_200_a:14 27.0593522786287
16 s3:RESET_B star_200_a:15 1.11958701570662
17 star_200_a:17 star_200_a:1 12.0527027571363
18 star_200_a:18 star_200_a:17 21.2439245350679
19 star_200_a:19 star_200_a:18 16.5055791315657
20 star_200_a:20 star_200_a:19 2.03725059410377
21 star_200_a:21 star_200_a:20 15.5200079420253
22 star_200_a:22 star_200_a:21 1.64472416180494
23 star_200_a:23 star_200_a:22 13.4587712468559
24 star_200_a:24 star_200_a:23 12.14391061965
25 star_200_a:25 star_200_a:24 3.40778064304754
26 s4:RESET_B star_200_a:25 16.6227826342952
27 star_200_a:27 star_200_a:1 20.3045604464638
28 star_200_a:28 star_200_a:27 13.7774085518165
29 star_200_a:29 star_200_a:28 22.8331126257842
30 star_200_a:30 star_200_a:29 22.2143373030929
31 star_200_a:31 star_200_a:30 6.83907460958578
32 star_200_a:32 star_200_a:31 13.6532941766457
33 star_200_a:33 star_200_a:32 11.1249396089936
34 s5:D star_200_a:33 26.0082044374017
35 star_200_a:35 star_200_a:1 19.5187261379532
36 star_200_a:36 star_200_a:35 11.4507164162336
37 star_200_a:37 star_200_a:36 25.5093719842428
38 star_200_a:38 star_200_a:37 23.0120099446612
39 s6:D star_200_a:38 27.1774181459228
40 star_200_a:40 star_200_a:1 15.3527954350392
41 star_200_a:41 star_200_a:40 2.52014957036859
42 star_200_a:42 star_200_a:41 15.7646056241555
43 star_200_a:43 star_200_a:42 13.8854960456441
44 star_200_a:44 star_200_a:43 14.1738684127136
45 star_200_a:45 star_200_a:44 10.7173596749902
46 s7:CLK star_200_a:45 24.2913431044915
47 star_200_a:47 star_200_a:1 21.0656874619033
48 star_200_a:48 star_200_a:47 21.9164473307148
49 star_200_a:49 star_200_a:48 11.4374338967037
50 star_200_a:50 star_200_a:49 27.9818922144186
51 star_200_a:51 star_200_a:50 9.89316190180226
52 star_200_a:52 star_200_a:51 25.1278687999667
53 star_200_a:53 star_200_a:52 26.8566401092433
54 star_200_a:54 star_200_a:53 22.6616127852709
55 star_200_a:55 star_200_a:54 22.9565316258055
56 star_200_a:56 star_200_a:55 10.4943835587926
57 star_200_a:57 star_200_a:56 20.36665450788
58 s8:CLK star_200_a:57 7.2080022159913
59 star_200_a:59 star_200_a:1 17.0096101414787
60 star_200_a:60 star_200_a:59 24.7901374970549
61 star_200_a:61 star_200_a:60 6.68321637610329
62 star_200_a:62 star_200_a:61 26.169671158204
63 star_200_a:63 star_200_a:62 16.4052142554387
64 s9:D star_200_a:63 7.53136456842248
65 star_200_a:65 star_200_a:1 23.9494060999393
66 star_200_a:66 star_200_a:65 14.1787138591701
67 star_200_a:67 star_200_a:66 2.45850463849162
68 star_200_a:68 star_200_a:67 19.9264277544298
69 star_200_a:69 star_200_a:68 21.2827984902606
70 s10:RESET_B star_200_a:69 28.8039687041014
71 star_200_a:71 star_200_a:1 19.8493563299485
72 star_200_a:72 star_200_a:71 25.138756499993
73 star_200_a:73 star_200_a:72 22.3841920515003
74 star_200_a:74 star_200_a:73 1.2754560968399
75 star_200_a:75 star_200_a:74 27.2498137988062
76 s11:CLK star_200_a:75 29.0106634377143
77 star_200_a:77 star_200_a:1 16.3500056849245
78 star_200_a:78 star_200_a:77 6.58098105477747
79 star_200_a:79 star_200_a:78 11.684619335144
80 star_200_a:80 star_200_a:79 3.47791981699627
81 star_200_a:81 star_200_a:80 20.1913525261917
82 star_200_a:82 star_200_a:81 27.1664729559685
83 star_200_a:83 star_200_a:82 8.25196107820921
84 s12:RESET_B star_200_a:83 27.8245186606148
85 star_200_a:85 star_200_a:1 14.2468548423773
86 star_200_a:86 star_200_a:85 5.15472166084771
87 star_200_a:87 star_200_a:86 29.7522988886693
88 star_200_a:88 star_200_a:87 6.33379575022408
89 star_200_a:89 star_200_a:88 27.1663790823392
90 star_200_a:90 star_200_a:89 5.76906384043271
91 star_200_a:91 star_200_a:90 27.477085297526
92 star_200_a:92 star_200_a:91 19.2794738452002
93 star_200_a:93 star_200_a:92 14.6946979573615
94 s13:RESET_B star_200_a:93 9.95668652675113
95 star_200_a:95 star_200_a:1 10.4451738572747
96 star_200_a:96 star_200_a:95 12.2118305865686
97 star_200_a:97 star_200_a:96 13.0323934539222
98 star_200_a:98 star_200_a:97 16.2004540787543
99 star_200_a:99 star_200_a:98 29.0062782794714
100 star_200_a:100 star_200_a:99 1.19595681147739
101 s14:D star_200_a:100 22.1901557250629
102 star_200_a:102 star_200_a:1 8.73702154247478
103 star_200_a:103 star_200_a:102 25.8223379365819
104 star_200_a:104 star_200_a:103 12.3426536012507
105 s15:RESET_B star_200_a:104 3.58767517202363
106 star_200_a:106 star_200_a:1 18.8145737666796
107 star_200_a:107 star_200_a:106 8.73428904128498
108 star_200_a:108 star_200_a:107 3.73163017801266
109 star_200_a:109 star_200_a:108 10.880673902919
110 star_200_a:110 star_200_a:109 24.2525791733697
111 star_200_a:111 star_200_a:110 27.4839018501596
112 s16:RESET_B star_200_a:111 29.2830643803807
113 star_200_a:113 star_200_a:1 10.4621324102175
114 star_200_a:114 star_200_a:113 2.28103410782682
115 star_200_a:115 star_200_a:114 15.3115014831051
116 star_200_a:116 star_200_a:115 22.1006114870054
117 s17:RESET_B star_200_a:116 16.3720445728204
118 star_200_a:118 star_200_a:1 15.7337099391812
119 star_200_a:119 star_200_a:118 29.5735388417328
120 star_200_a:120 star_200_a:119 19.1465980299962
121 star_200_a:121 star_200_a:120 28.3965998047715
122 star_200_a:122 star_200_a:121 1.79975736246069
123 s18:RESET_B star_200_a:122 25.4736862128917
124 star_200_a:124 star_200_a:1 24.3976735169875
125 star_200_a:125 star_200_a:124 9.85545615375879
126 star_200_a:126 star_200_a:125 6.98177014884703
127 star_200_a:127 star_200_a:126 27.4251311440962
128 star_200_a:128 star_200_a:127 9.35483146747618
129 star_200_a:129 star_200_a:128 27.1200416275191
130 s19:D star_200_a:129 14.7297885565289
131 star_200_a:131 star_200_a:1 13.8914830806397
132 star_200_a:132 star_200_a:131 15.9673305290187
133 star_200_a:133 star_200_a:132 24.6107605696069
134 star_200_a:134 star_200_a:133 16.9227466041514
135 star_200_a:135 star_200_a:134 5.96765442619862
136 star_200_a:136 star_200_a:135 20.1187055659838
137 star_200_a:137 star_200_a:136 20.6054294740332
138 s20:D star_200_a:137 26.531963950042
139 star_200_a:139 star_200_a:1 7.34409556236038
140 star_200_a:140 star_200_a:139 6.06056715705454
141 star_200_a:141 star_200_a:140 9.47753047525568
142 star_200_a:142 star_200_a:141 16.0780406956171
143 star_200_a:143 star_200_a:142 4.57238188849453
144 star_200_a:144 star_200_a:143 22.5665010399944
145 star_200_a:145 star_200_a:144 9.95524743512561
146 star_200_a:146 star_200_a:145 18.6279581349181
147 star_200_a:147 star_200_a:146 14.061890074731
148 star_200_a:148 star_200_a:147 16.1988020614842
149 star_200_a:149 star_200_a:148 2.21642876135725
150 star_200_a:150 star_200_a:149 9.11164872692559
151 s21:D star_200_a:150 8.00928775538094
152 star_200_a:152 star_200_a:1 22.1660367890912
153 star_200_a:153 star_200_a:152 16.518969213669
154 star_200_a:154 star_200_a:153 20.0728956358263
155 s22:RESET_B star_200_a:154 19.49265509634
156 star_200_a:156 star_200_a:1 23.4037748159021
157 star_200_a:157 star_200_a:156 9.916209951506
158 star_200_a:158 star_200_a:157 23.2324036926318
159 star_200_a:159 star_200_a:158 5.30468111292977
160 star_200_a:160 star_200_a:159 6.0381483755547
161 s23:CLK star_200_a:160 17.4353060716957
162 star_200_a:162 star_200_a:1 8.87550164718357
163 star_200_a:163 star_200_a:162 16.156522700852
164 star_200_a:164 star_200_a:163 4.47205015413494
165 star_200_a:165 star_200_a:164 23.0489835820931
166 star_200_a:166 star_200_a:165 22.6734951478676
167 star_200_a:167 star_200_a:166 13.4058490186538
168 star_200_a:168 star_200_a:167 11.7730846210501
169 star_200_a:169 star_200_a:168 15.3457109276463
170 star_200_a:170 star_200_a:169 9.08797511842804
171 star_200_a:171 star_200_a:170 12.3434830910641
172 s24:D star_200_a:171 25.7510962829386
173 star_200_a:173 star_200_a:1 12.2896282937733
174 star_200_a:174 star_200_a:173 28.696645956605
175 star_200_a:175 star_200_a:174 19.7012445422976
176 star_200_a:176 star_200_a:175 14.7033100000315
177 star_200_a:177 star_200_a:176 24.2402605111369
178 star_200_a:178 star_200_a:177 1.93154746336797
179 star_200_a:179 star_200_a:178 17.994692472515
180 star_200_a:180 star_200_a:179 12.1424176904564
181 star_200_a:181 star_200_a:180 19.0158334722268
182 s25:D star_200_a:181 25.0226082152331
183 star_200_a:183 star_200_a:1 21.2671846750156
184 star_200_a:184 star_200_a:183 1.48333722078899
185 star_200_a:185 star_200_a:184 8.59432881197994
186 star_200_a:186 star_200_a:185 5.47924403644878
187 star_200_a:187 star_200_a:186 19.8496116988584
188 star_200_a:188 star_200_a:187 14.2146040772621
189 star_200_a:189 star_200_a:188 13.1964159519315
190 s26:RESET_B star_200_a:189 1.303890037915
191 star_200_a:191 star_200_a:1 9.27452411447229
192 star_200_a:192 star_200_a:191 4.3023561602058
193 star_200_a:193 star_200_a:192 3.59842043773194
194 star_200_a:194 star_200_a:193 5.85551808989685
195 star_200_a:195 star_200_a:194 12.4373921014345
196 s27:CLK star_200_a:195 24.1235459060974
197 star_200_a:197 star_200_a:1 2.71334956820591
198 star_200_a:198 star_200_a:197 21.3408492488868
199 s28:CLK star_200_a:198 5.55940057271885
*END
