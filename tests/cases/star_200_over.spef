*SPEF "IEEE 1481-1998"
*DESIGN "star_200_over"
*DATE "seed 1055"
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

*D_NET star_200_over 218.776310445222

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:CLK I *D sg13g2_dfrbp_1
*I s4:CLK I *D sg13g2_dfrbp_1
*I s5:RESET_B I *D sg13g2_dfrbp_1
*I s6:RESET_B I *D sg13g2_dfrbp_1
*I s7:RESET_B I *D sg13g2_dfrbp_1
*I s8:RESET_B I *D sg13g2_dfrbp_1
*I s9:RESET_B I *D sg13g2_dfrbp_1
*I s10:RESET_B I *D sg13g2_dfrbp_1
*I s11:CLK I *D sg13g2_dfrbp_1
*I s12:RESET_B I *D sg13g2_dfrbp_1
*I s13:D I *D sg13g2_dfrbp_1
*I s14:CLK I *D sg13g2_dfrbp_1
*I s15:RESET_B I *D sg13g2_dfrbp_1
*I s16:CLK I *D sg13g2_dfrbp_1
*I s17:CLK I *D sg13g2_dfrbp_1
*I s18:D I *D sg13g2_dfrbp_1
*I s19:RESET_B I *D sg13g2_dfrbp_1
*I s20:D I *D sg13g2_dfrbp_1
*I s21:CLK I *D sg13g2_dfrbp_1
*I s22:D I *D sg13g2_dfrbp_1
*I s23:D I *D sg13g2_dfrbp_1
*I s24:CLK I *D sg13g2_dfrbp_1
*I s25:CLK I *D sg13g2_dfrbp_1
*I s26:D I *D sg13g2_dfrbp_1
*I s27:RESET_B I *D sg13g2_dfrbp_1
*I s28:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.89494199139748
2 star_200_over:1 1.14363550308296
3 star_200_over:2 1.93358880569018
4 star_200_over:3 1.30157575175619
5 star_200_over:4 1.58025748223334
6 star_200_over:5 0.172740749904185
7 s1:D 0.653967403989013
8 star_200_over:7 1.22654851683437
9 star_200_over:8 1.60273806831405
10 star_200_over:9 0.62521523393911
11 star_200_over:10 1.22233704295387
12 star_200_over:11 1.43356695112283
13 star_200_over:12 1.89311628880677
14 star_200_over:13 0.84518140944282
15 star_200_over:14 0.765457752700877
16 star_200_over:15 1.01583152837151
17 s2:D 0.844958354310095
18 star_200_over:17 0.314831820843595
19 star_200_over:18 0.422988120492972
20 star_200_over:19 1.2847427987285
21 star_200_over:20 1.11416039787935
22 star_200_over:21 0.221245346408009
23 star_200_over:22 0.339559374964024
24 s3:CLK 0.450251993074592
25 star_200_over:24 1.22868574566093
26 star_200_over:25 1.64970263809211
27 star_200_over:26 1.33319496580924
28 star_200_over:27 0.493310757119153
29 star_200_over:28 1.62653343639881
30 star_200_over:29 0.930028918432532
31 star_200_over:30 1.73946557734205
32 s4:CLK 0.169143469702075
33 star_200_over:32 0.225546546024988
34 star_200_over:33 1.79191343173333
35 star_200_over:34 0.310075467597217
36 star_200_over:35 0.772978512317382
37 star_200_over:36 1.79701126444477
38 s5:RESET_B 1.00122271867248
39 star_200_over:38 1.83936790707846
40 star_200_over:39 0.581091967358347
41 star_200_over:40 1.83430536359953
42 star_200_over:41 0.576329551286348
43 star_200_over:42 0.700269537620022
44 star_200_over:43 0.916279006023037
45 star_200_over:44 1.91585649002431
46 star_200_over:45 0.563172711127118
47 s6:RESET_B 0.359258571726887
48 star_200_over:47 1.14464206216241
49 star_200_over:48 0.529582882161794
50 star_200_over:49 1.0970530379865
51 star_200_over:50 1.60468959547431
52 s7:RESET_B 0.492239878366571
53 star_200_over:52 1.3954057910071
54 star_200_over:53 0.506504532831358
55 star_200_over:54 0.0744056311274689
56 star_200_over:55 0.765648649263848
57 star_200_over:56 1.88633778949671
58 star_200_over:57 0.430252524737045
59 star_200_over:58 1.45580340620011
60 s8:RESET_B 1.62049393428564
61 star_200_over:60 1.27638743236798
62 star_200_over:61 0.314549066994765
63 star_200_over:62 1.1062801799328
64 star_200_over:63 0.0928083329937246
65 star_200_over:64 0.484267234331298
66 star_200_over:65 1.40688871241563
67 star_200_over:66 1.57985421539829
68 star_200_over:67 1.2453472751766
69 s9:RESET_B 1.29871256096047
70 star_200_over:69 1.10050830583911
71 star_200_over:70 0.407574429449721
72 star_200_over:71 1.01243356995799
73 s10:RESET_B 1.90618322306283
74 star_200_over:73 1.06579073797807
75 star_200_over:74 0.770536340628834
76 star_200_over:75 1.39803619574153
77 star_200_over:76 1.38363210873819
78 s11:CLK 1.86437371618777
79 star_200_over:78 1.16075287050335
80 star_200_over:79 0.303911928858721
81 star_200_over:80 0.676062292738792
82 s12:RESET_B 1.83220000144934
83 star_200_over:82 1.87558395558172
84 star_200_over:83 0.871516117680648
85 star_200_over:84 1.39323916675068
86 star_200_over:85 0.988946452381178
87 star_200_over:86 1.19832623180603
88 s13:D 1.14457195580185
89 star_200_over:88 1.10637969753798
90 star_200_over:89 1.1633158794762
91 star_200_over:90 1.29918781211974
92 star_200_over:91 1.7077095003647
93 star_200_over:92 1.67349546006958
94 star_200_over:93 1.86430658611099
95 s14:CLK 0.395059436488053
96 star_200_over:95 0.982822466637485
97 star_200_over:96 0.928798704848243
98 star_200_over:97 1.83604371104891
99 star_200_over:98 1.04566923228874
100 star_200_over:99 1.91174619462428
101 star_200_over:100 1.03795121303464
102 star_200_over:101 1.33355731011444
103 s15:RESET_B 1.76825308836997
104 star_200_over:103 1.87311305736728
105 star_200_over:104 1.84818933979202
106 star_200_over:105 0.582151205573884
107 star_200_over:106 1.40784755680667
108 star_200_over:107 1.12726593012885
109 star_200_over:108 1.32886616248295
110 s16:CLK 0.909591262803995
111 star_200_over:110 1.42048549166681
112 star_200_over:111 0.600504061565614
113 star_200_over:112 1.73195159517539
114 star_200_over:113 0.484389870023473
115 star_200_over:114 0.353059688044319
116 star_200_over:115 1.13443934800465
117 star_200_over:116 1.3142405386591
118 star_200_over:117 1.14176925154368
119 s17:CLK 1.97561089901397
120 star_200_over:119 1.52168532392267
121 star_200_over:120 1.50638140162769
122 s18:D 0.483558601370328
123 star_200_over:122 1.18384669438024
124 star_200_over:123 0.820065087044049
125 star_200_over:124 0.621703940791285
126 star_200_over:125 1.20062802303166
127 star_200_over:126 1.62616160170987
128 star_200_over:127 1.4980311250376
129 s19:RESET_B 0.462555521915774
130 star_200_over:129 0.0589120423800469
131 star_200_over:130 0.658494779101071
132 star_200_over:131 0.892674331155115
133 star_200_over:132 0.0756946558964681
134 star_200_over:133 1.53623314113484
135 star_200_over:134 1.78294657472696
136 s20:D 1.64474221544498
137 star_200_over:136 1.88710106606647
138 star_200_over:137 1.2350935143163
139 s21:CLK 0.748046803408522
140 star_200_over:139 0.253823744320834
141 star_200_over:140 0.178445607189586
142 star_200_over:141 1.46674736658483
143 star_200_over:142 0.731288356760217
144 star_200_over:143 0.761764842214537
145 star_200_over:144 1.63343659975597
146 star_200_over:145 1.78427603928194
147 star_200_over:146 1.12177550493196
148 star_200_over:147 0.644605792703216
149 star_200_over:148 1.85184728519791
150 star_200_over:149 0.708573044745951
151 s22:D 0.499410381426106
152 star_200_over:151 0.927276915831872
153 star_200_over:152 0.33156832385842
154 star_200_over:153 0.957574159868843
155 star_200_over:154 1.42209064831811
156 star_200_over:155 0.0862971078545278
157 star_200_over:156 1.0939027227595
158 s23:D 0.766134875052314
159 star_200_over:158 1.70102896959733
160 star_200_over:159 0.24217976758137
161 star_200_over:160 1.29973217716998
162 star_200_over:161 0.305058145155114
163 star_200_over:162 1.73787498583277
164 s24:CLK 1.89472267944464
165 star_200_over:164 1.46835959068413
166 star_200_over:165 1.25206140542171
167 star_200_over:166 1.83985603589045
168 star_200_over:167 1.48529263733725
169 star_200_over:168 0.818321550562934
170 star_200_over:169 1.91347015181379
171 star_200_over:170 1.67625268782374
172 star_200_over:171 0.468081654623472
173 star_200_over:172 1.97071118460696
174 star_200_over:173 1.09723647588637
175 star_200_over:174 0.496938976546289
176 s25:CLK 1.16202932738973
177 star_200_over:176 1.52848739849483
178 star_200_over:177 0.160484560427002
179 star_200_over:178 0.898673997982453
180 star_200_over:179 0.25869220917209
181 star_200_over:180 1.46825254426982
182 star_200_over:181 0.733903568260447
183 star_200_over:182 1.9695590471891
184 star_200_over:183 1.50537098155321
185 s26:D 1.42742044272944
186 star_200_over:185 0.210560375250351
187 star_200_over:186 1.88461815616734
188 star_200_over:187 0.524293231673505
189 star_200_over:188 0.159653707170584
190 star_200_over:189 0.724360811272436
191 star_200_over:190 1.97292379606178
192 star_200_over:191 0.979089741921467
193 star_200_over:192 1.16237977210383
194 star_200_over:193 1.54361651172373
195 star_200_over:194 0.50849140130852
196 s27:RESET_B 1.35551121211876
197 star_200_over:196 1.80198824439342
198 star_200_over:197 1.67010885236347
199 star_200_over:198 0.906967157905751
200 s28:CLK 0.818009436194892

*RES
1 star_200_over:1 drv:Q 0.00518205785347851
2 star_200_over:2 star_200_over:1 0.0267679288038851
3 star_200_over:3 star_200_over:2 0.0102617216729467
4 star_200_over:4 star_200_over:3 0.00668196740978706
5 star_200_over:5 star_200_over:4 0.0131883543913078
6 s1:D star_200_over:5 0.0254190050871141
7 star_200_over:7 star_200_over:1 0.00173031713835222
8 star_200_over:8 star_200_over:7 0.0190562988722807
9 star_200_over:9 star_200_over:8 0.00318235799738933
10 star_200_over:10 star_200_over:9 0.0190231077640871
11 star_200_over:11 star_200_over:10 0.00336216146605434
12 star_200_over:12 star_200_over:11 0.0158539588055892
13 star_200_over:13 star_200_over:12 0.00919233221291532
14 star_200_over:14 star_200_over:13 0.0222310244224281
15 star_200_over:15 star_200_over:14 0.00584017358778999
16 s2:D star_200_over:15 0.0267773896138592
17 star_200_over:17 star_200_over:1 0.00559796422840434
18 star_200_over:18 star_200_over:17 0.00869584337096196
19 star_200_over:19 star_200_over:18 0.0167590801211017
20 star_200_over:20 star_200_over:19 0.0170517659438117
21 star_200_over:21 star_200_over:20 0.026407395985146
22 star_200_over:22 star_200_over:21 0.0290757826167191
23 s3:CLK star_200_over:22 0.0135859873282111
24 star_200_over:24 star_200_over:1 0.0261841756084038
25 star_200_over:25 star_200_over:24 0.0141690426856284
26 star_200_over:26 star_200_over:25 0.00543649603807375
27 star_200_over:27 star_200_over:26 0.0150482560335893
28 star_200_over:28 star_200_over:27 0.026410995358096
29 star_200_over:29 star_200_over:28 0.00939195702741995
30 star_200_over:30 star_200_over:29 0.0213992895198479
31 s4:CLK star_200_over:30 0.0098054805652506
32 star_200_over:32 star_200_over:1 0.0131082306398637
33 star_200_over:33 star_200_over:32 0.0180389197873905
34 star_200_over:34 star_200_over:33 0.00441158038689881
35 star_200_over:35 star_200_over:34 0.0147231980970252
36 star_200_over:36 star_200_over:35 0.0043966021214987
37 s5:RESET_B star_200_over:36 0.00497656477554464
38 star_200_over:38 star_200_over:1 0.0092902789407085
39 star_200_over:39 star_200_over:38 0.00499181597864256
40 star_200_over:40 star_200_over:39 0.0168313386518474
41 star_200_over:41 star_200_over:40 0.0294669584921609
42 star_200_over:42 star_200_over:41 0.0262627423357955
43 star_200_over:43 star_200_over:42 0.0180602569327619
44 star_200_over:44 star_200_over:43 0.0270479763685409
45 star_200_over:45 star_200_over:44 0.0164620481485772
46 s6:RESET_B star_200_over:45 0.0141393009110922
47 star_200_over:47 star_200_over:1 0.00803956776864352
48 star_200_over:48 star_200_over:47 0.029884038586941
49 star_200_over:49 star_200_over:48 0.0243518549791949
50 star_200_over:50 star_200_over:49 0.0181649769036388
51 s7:RESET_B star_200_over:50 0.00567621823776561
52 star_200_over:52 star_200_over:1 0.0168454383533884
53 star_200_over:53 star_200_over:52 0.0109001319769928
54 star_200_over:54 star_200_over:53 0.00785549657390398
55 star_200_over:55 star_200_over:54 0.00879484770800197
56 star_200_over:56 star_200_over:55 0.0155174118350773
57 star_200_over:57 star_200_over:56 0.00165607065817026
58 star_200_over:58 star_200_over:57 0.0276550513528005
59 s8:RESET_B star_200_over:58 0.0241858306073634
60 star_200_over:60 star_200_over:1 0.0104375058631182
61 star_200_over:61 star_200_over:60 0.00224475824236854
62 star_200_over:62 star_200_over:61 0.0238905694465204
63 star_200_over:63 star_200_over:62 0.00763405099649769
64 star_200_over:64 star_200_over:63 0.0216199562414073
65 star_200_over:65 star_200_over:64 0.00117070700208885
66 star_200_over:66 star_200_over:65 0.0237255538721769
67 star_200_over:67 star_200_over:66 0.00310818308138405
68 s9:RESET_B star_200_over:67 0.00423826013174637
69 star_200_over:69 star_200_over:1 0.0180714030026889
70 star_200_over:70 star_200_over:69 0.00841651459781294
71 star_200_over:71 star_200_over:70 0.0147399463283486
72 s10:RESET_B star_200_over:71 0.00841931845391742
73 star_200_over:73 star_200_over:1 0.00737756248556116
74 star_200_over:74 star_200_over:73 0.00528329768537092
75 star_200_over:75 star_200_over:74 0.00903653417984782
76 star_200_over:76 star_200_over:75 0.0163695174218862
77 s11:CLK star_200_over:76 0.0271800419678864
78 star_200_over:78 star_200_over:1 0.00474038080321822
79 star_200_over:79 star_200_over:78 0.0145428364110107
80 star_200_over:80 star_200_over:79 0.0136314214162762
81 s12:RESET_B star_200_over:80 0.017295451069469
82 star_200_over:82 star_200_over:1 0.0233217145164234
83 star_200_over:83 star_200_over:82 0.0199990113142329
84 star_200_over:84 star_200_over:83 0.0286144863324975
85 star_200_over:85 star_200_over:84 0.0031758992069536
86 star_200_over:86 star_200_over:85 0.0235540517919264
87 s13:D star_200_over:86 0.0155186900072072
88 star_200_over:88 star_200_over:1 0.00355087005690304
89 star_200_over:89 star_200_over:88 0.0213532380592854
90 star_200_over:90 star_200_over:89 0.0157597745100233
91 star_200_over:91 star_200_over:90 0.0214380751894809
92 star_200_over:92 star_200_over:91 0.00857948950691089
93 star_200_over:93 star_200_over:92 0.00888882024537368
94 s14:CLK star_200_over:93 0.0237724036718941
95 star_200_over:95 star_200_over:1 0.0263403364108799
96 star_200_over:96 star_200_over:95 0.0244624185877067
97 star_200_over:97 star_200_over:96 0.00398308543868808
98 star_200_over:98 star_200_over:97 0.0288761263578202
99 star_200_over:99 star_200_over:98 0.0291298124192315
100 star_200_over:100 star_200_over:99 0.00126790279275603
101 star_200_over:101 star_200_over:100 0.00359246206433383
102 s15:RESET_B star_200_over:101 0.0199344651078083
103 star_200_over:103 star_200_over:1 0.0240590269015637
104 star_200_over:104 star_200_over:103 0.0280265480340916
105 star_200_over:105 star_200_over:104 0.011835995235751
106 star_200_over:106 star_200_over:105 0.0265914868053668
107 star_200_over:107 star_200_over:106 0.0154980702137006
108 star_200_over:108 star_200_over:107 0.0026460713728003
109 s16:CLK star_200_over:108 0.026861051215195
110 star_200_over:110 star_200_over:1 0.0148363647606055
111 star_200_over:111 star_200_over:110 0.0181323422243436
112 star_200_over:112 star_200_over:111 0.00193547686843868
113 star_200_over:113 star_200_over:112 0.020057024505538
114 star_200_over:114 star_200_over:113 0.024989548827625
115 star_200_over:115 star_200_over:114 0.00427635055113138
116 star_200_over:116 star_200_over:115 0.00167745388594606
117 star_200_over:117 star_200_over:116 0.0184082742422972
118 s17:CLK star_200_over:117 0.024893329942191
119 star_200_over:119 star_200_over:1 0.0191177767657935
120 star_200_over:120 star_200_over:119 0.0261018190669733
121 s18:D star_200_over:120 0.011564672653731
122 star_200_over:122 star_200_over:1 0.0230096860202244
123 star_200_over:123 star_200_over:122 0.00942696637317613
124 star_200_over:124 star_200_over:123 0.0246237783603502
125 star_200_over:125 star_200_over:124 0.0202638246310086
126 star_200_over:126 star_200_over:125 0.00284977115672414
127 star_200_over:127 star_200_over:126 0.0216311450735537
128 s19:RESET_B star_200_over:127 0.021101910515721
129 star_200_over:129 star_200_over:1 0.00430080282353331
130 star_200_over:130 star_200_over:129 0.00237936297144485
131 star_200_over:131 star_200_over:130 0.013730847047094
132 star_200_over:132 star_200_over:131 0.0244353572588461
133 star_200_over:133 star_200_over:132 0.0288342781423118
134 star_200_over:134 star_200_over:133 0.0220653641112022
135 s20:D star_200_over:134 0.00144334516586432
136 star_200_over:136 star_200_over:1 0.0058817054140651
137 star_200_over:137 star_200_over:136 0.0167829851475649
138 s21:CLK star_200_over:137 0.0113813640806495
139 star_200_over:139 star_200_over:1 0.027146773852445
140 star_200_over:140 star_200_over:139 0.020896556107297
141 star_200_over:141 star_200_over:140 0.0151450896907743
142 star_200_over:142 star_200_over:141 0.0212034618022053
143 star_200_over:143 star_200_over:142 0.0124358853902428
144 star_200_over:144 star_200_over:143 0.0186390642805786
145 star_200_over:145 star_200_over:144 0.0200474144840695
146 star_200_over:146 star_200_over:145 0.0167876010533771
147 star_200_over:147 star_200_over:146 0.0204899347496071
148 star_200_over:148 star_200_over:147 0.0299116349157673
149 star_200_over:149 star_200_over:148 0.00621085104830011
150 s22:D star_200_over:149 0.0188742182843371
151 star_200_over:151 star_200_over:1 0.0059327023699171
152 star_200_over:152 star_200_over:151 0.0181161897498073
153 star_200_over:153 star_200_over:152 0.00114123458385464
154 star_200_over:154 star_200_over:153 0.012778446728077
155 star_200_over:155 star_200_over:154 0.0241151869421679
156 star_200_over:156 star_200_over:155 0.0240271963056275
157 s23:D star_200_over:156 0.0194760850241221
158 star_200_over:158 star_200_over:1 0.0241887073420931
159 star_200_over:159 star_200_over:158 0.0142225760334282
160 star_200_over:160 star_200_over:159 0.0199320190996941
161 star_200_over:161 star_200_over:160 0.0206246273589043
162 star_200_over:162 star_200_over:161 0.0124370920016512
163 s24:CLK star_200_over:162 0.0280045293264861
164 star_200_over:164 star_200_over:1 0.00850718738154679
165 star_200_over:165 star_200_over:164 0.0173594520487284
166 star_200_over:166 star_200_over:165 0.0125468558931989
167 star_200_over:167 star_200_over:166 0.00862309743939655
168 star_200_over:168 star_200_over:167 0.0192917406089961
169 star_200_over:169 star_200_over:168 0.0212786491988909
170 star_200_over:170 star_200_over:169 0.028514707907695
171 star_200_over:171 star_200_over:170 0.0140416162294229
172 star_200_over:172 star_200_over:171 0.0171199093254984
173 star_200_over:173 star_200_over:172 0.00799504072781921
174 star_200_over:174 star_200_over:173 0.0230683793818471
175 s25:CLK star_200_over:174 0.0145264459785072
176 star_200_over:176 star_200_over:1 0.0206064935176844
177 star_200_over:177 star_200_over:176 0.00270120626005508
178 star_200_over:178 star_200_over:177 0.0168538869866861
179 star_200_over:179 star_200_over:178 0.00859453353799571
180 star_200_over:180 star_200_over:179 0.0283954395366999
181 star_200_over:181 star_200_over:180 0.0253557485717809
182 star_200_over:182 star_200_over:181 0.00153776714792348
183 star_200_over:183 star_200_over:182 0.020938921850763
184 s26:D star_200_over:183 0.0173130545340009
185 star_200_over:185 star_200_over:1 0.00653282924459722
186 star_200_over:186 star_200_over:185 0.0225913550174317
187 star_200_over:187 star_200_over:186 0.00253857760693007
188 star_200_over:188 star_200_over:187 0.0225214975415139
189 star_200_over:189 star_200_over:188 0.00586970535187233
190 star_200_over:190 star_200_over:189 0.0169688780475693
191 star_200_over:191 star_200_over:190 0.0104981446988406
192 star_200_over:192 star_200_over:191 0.0237129497539577
193 star_200_over:193 star_200_over:192 0.0244056736429883
194 star_200_over:194 star_200_over:193 0.00751511176787703
195 s27:RESET_B star_200_over:194 0.00227819410020376
196 star_200_over:196 star_200_over:1 0.0101054954292076
197 star_200_over:197 star_200_over:196 0.0262310163896967
198 star_200_over:198 star_200_over:197 0.0223734600882419
199 s28:CLK star_200_over:198 0.0103739202703576
*END
