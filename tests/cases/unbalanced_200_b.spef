*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_200_b"
*DATE "seed 1053"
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

*D_NET unbalanced_200_b 144.999999855

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1
*I s2:CLK I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:CLK I *D sg13g2_dfrbp_1
*I s5:RESET_B I *D sg13g2_dfrbp_1
*I s6:RESET_B I *D sg13g2_dfrbp_1
*I s7:RESET_B I *D sg13g2_dfrbp_1
*I s8:CLK I *D sg13g2_dfrbp_1
*I s9:D I *D sg13g2_dfrbp_1
*I s10:D I *D sg13g2_dfrbp_1
*I s11:CLK I *D sg13g2_dfrbp_1
*I s12:RESET_B I *D sg13g2_dfrbp_1
*I s13:RESET_B I *D sg13g2_dfrbp_1
*I s14:RESET_B I *D sg13g2_dfrbp_1
*I s15:RESET_B I *D sg13g2_dfrbp_1
*I s16:CLK I *D sg13g2_dfrbp_1
*I s17:CLK I *D sg13g2_dfrbp_1
*I s18:CLK I *D sg13g2_dfrbp_1
*I s19:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.442472125551627
2 unbalanced_200_b:1 0.648513302719017
3 unbalanced_200_b:2 0.372791969983963
4 unbalanced_200_b:3 1.33438921575536
5 unbalanced_200_b:4 1.02480511380846
6 unbalanced_200_b:5 0.686561887719879
7 unbalanced_200_b:6 0.780512215452118
8 unbalanced_200_b:7 0.0918602407945455
9 unbalanced_200_b:8 0.562228135482031
10 unbalanced_200_b:9 1.32138970816568
11 unbalanced_200_b:10 0.375237860604267
12 unbalanced_200_b:11 0.267395613971814
13 unbalanced_200_b:12 0.524955633696183
14 unbalanced_200_b:13 1.4212502086371
15 unbalanced_200_b:14 0.276668026673243
16 unbalanced_200_b:15 0.529184501488528
17 unbalanced_200_b:16 1.13565594902703
18 unbalanced_200_b:17 1.07606611652112
19 unbalanced_200_b:18 0.216018725422931
20 unbalanced_200_b:19 0.871293346597025
21 unbalanced_200_b:20 0.778698453017473
22 unbalanced_200_b:21 0.268573237230296
23 unbalanced_200_b:22 1.40043251085683
24 unbalanced_200_b:23 1.0888421490705
25 unbalanced_200_b:24 1.31385337754831
26 unbalanced_200_b:25 0.861477271013799
27 unbalanced_200_b:26 1.43312604515038
28 unbalanced_200_b:27 0.124648940705568
29 unbalanced_200_b:28 0.500234678427265
30 unbalanced_200_b:29 1.28213776414286
31 unbalanced_200_b:30 1.27610033942886
32 unbalanced_200_b:31 0.436932781718847
33 unbalanced_200_b:32 0.766381651132723
34 unbalanced_200_b:33 0.2005114586836
35 unbalanced_200_b:34 1.20533448177398
36 unbalanced_200_b:35 1.38052435536351
37 unbalanced_200_b:36 0.73167745010635
38 unbalanced_200_b:37 0.158901141640131
39 unbalanced_200_b:38 0.869742156458334
40 unbalanced_200_b:39 0.569173815115645
41 unbalanced_200_b:40 1.00145313652156
42 unbalanced_200_b:41 0.150761621311887
43 unbalanced_200_b:42 0.23367489308013
44 unbalanced_200_b:43 1.10884924989333
45 unbalanced_200_b:44 0.652833782240453
46 unbalanced_200_b:45 0.863406043197896
47 unbalanced_200_b:46 0.915264028596792
48 unbalanced_200_b:47 0.597631120752106
49 unbalanced_200_b:48 0.159253947652705
50 unbalanced_200_b:49 1.0365073327671
51 unbalanced_200_b:50 0.724526493815304
52 unbalanced_200_b:51 1.11843450286567
53 unbalanced_200_b:52 0.288209357736995
54 unbalanced_200_b:53 0.748853049863628
55 unbalanced_200_b:54 0.884672812368124
56 unbalanced_200_b:55 1.42578293717584
57 unbalanced_200_b:56 0.255378757047641
58 unbalanced_200_b:57 0.882227752020974
59 unbalanced_200_b:58 0.528985678258705
60 unbalanced_200_b:59 0.126676629733554
61 unbalanced_200_b:60 1.02191797988165
62 unbalanced_200_b:61 0.764609983805393
63 unbalanced_200_b:62 0.0627305450056065
64 unbalanced_200_b:63 0.964126987949551
65 unbalanced_200_b:64 0.580804246589482
66 unbalanced_200_b:65 0.978295575777269
67 unbalanced_200_b:66 0.298311699391695
68 unbalanced_200_b:67 0.620168395510537
69 unbalanced_200_b:68 0.120338221335841
70 unbalanced_200_b:69 0.556875001744248
71 unbalanced_200_b:70 0.232579299679457
72 unbalanced_200_b:71 0.680369658354601
73 unbalanced_200_b:72 0.501868217845385
74 unbalanced_200_b:73 1.41323587243878
75 unbalanced_200_b:74 1.20234362167939
76 unbalanced_200_b:75 0.685033175046829
77 unbalanced_200_b:76 0.456291069565248
78 unbalanced_200_b:77 1.20826994594964
79 unbalanced_200_b:78 1.23397410332338
80 unbalanced_200_b:79 0.351365997455017
81 unbalanced_200_b:80 0.656936855339815
82 unbalanced_200_b:81 0.421122566896218
83 unbalanced_200_b:82 0.0454590196067488
84 unbalanced_200_b:83 0.571485563818028
85 unbalanced_200_b:84 0.679601175881425
86 unbalanced_200_b:85 0.0415875557531065
87 unbalanced_200_b:86 0.73296184877955
88 unbalanced_200_b:87 1.44520223942228
89 unbalanced_200_b:88 0.468115377610432
90 unbalanced_200_b:89 0.183371299264336
91 unbalanced_200_b:90 0.75663564459974
92 s1:CLK 0.56383969273171
93 unbalanced_200_b:92 0.156570838640157
94 s2:CLK 0.491792901330806
95 unbalanced_200_b:94 0.421669511291298
96 s3:RESET_B 0.797038773944578
97 unbalanced_200_b:96 0.337662737158274
98 unbalanced_200_b:97 0.0416170305105331
99 unbalanced_200_b:98 0.392178914700992
100 unbalanced_200_b:99 1.03848374926209
101 s4:CLK 1.37481290601508
102 s5:RESET_B 0.715518489063067
103 unbalanced_200_b:102 1.41813283503904
104 unbalanced_200_b:103 0.818140947550297
105 unbalanced_200_b:104 1.21604878990806
106 unbalanced_200_b:105 1.01042742528014
107 s6:RESET_B 0.677084344681931
108 unbalanced_200_b:107 0.373757987931325
109 unbalanced_200_b:108 0.810433416482698
110 unbalanced_200_b:109 0.482784614755669
111 unbalanced_200_b:110 0.198277927900546
112 s7:RESET_B 0.124964755693902
113 s8:CLK 1.33500656911309
114 unbalanced_200_b:113 0.109914862228345
115 unbalanced_200_b:114 0.0469613442635856
116 unbalanced_200_b:115 0.776633860952193
117 unbalanced_200_b:116 1.10319267415131
118 unbalanced_200_b:117 1.26521002947598
119 unbalanced_200_b:118 0.581139830630192
120 s9:D 0.564831611741258
121 unbalanced_200_b:120 0.149428284544557
122 unbalanced_200_b:121 1.00258829543212
123 unbalanced_200_b:122 0.707434647009265
124 unbalanced_200_b:123 0.665551220522461
125 unbalanced_200_b:124 0.380277048491598
126 unbalanced_200_b:125 0.647839889260763
127 s10:D 0.598158137764571
128 unbalanced_200_b:127 0.261795073715867
129 unbalanced_200_b:128 1.07666406578243
130 unbalanced_200_b:129 1.34093484757304
131 unbalanced_200_b:130 0.557172083253664
132 unbalanced_200_b:131 0.306161591642953
133 unbalanced_200_b:132 0.366124146936263
134 unbalanced_200_b:133 0.141778135613227
135 unbalanced_200_b:134 0.110395427327282
136 unbalanced_200_b:135 0.661984361827164
137 unbalanced_200_b:136 0.788350941961204
138 unbalanced_200_b:137 0.882414239912833
139 unbalanced_200_b:138 0.216532250962453
140 unbalanced_200_b:139 0.505569054574659
141 unbalanced_200_b:140 1.39274841927924
142 s11:CLK 0.956902952929204
143 unbalanced_200_b:142 0.846177615951167
144 s12:RESET_B 0.344241516311446
145 s13:RESET_B 0.730045763148169
146 unbalanced_200_b:145 0.554550149484875
147 unbalanced_200_b:146 1.21175655906713
148 unbalanced_200_b:147 1.271266529625
149 unbalanced_200_b:148 0.677281513927639
150 unbalanced_200_b:149 1.38540635037641
151 unbalanced_200_b:150 0.184861639738937
152 unbalanced_200_b:151 1.44373373325217
153 unbalanced_200_b:152 1.11423486983423
154 unbalanced_200_b:153 0.267680646936916
155 unbalanced_200_b:154 0.122835401308947
156 unbalanced_200_b:155 0.925674461897896
157 s14:RESET_B 1.00779557215352
158 unbalanced_200_b:157 1.04809791111028
159 unbalanced_200_b:158 1.38990855298897
160 unbalanced_200_b:159 0.313568799500006
161 unbalanced_200_b:160 0.741883857107494
162 unbalanced_200_b:161 0.883986182626891
163 unbalanced_200_b:162 0.496165466747719
164 unbalanced_200_b:163 0.799009280915623
165 unbalanced_200_b:164 1.13141485265427
166 unbalanced_200_b:165 1.15173425374014
167 unbalanced_200_b:166 1.19193291377269
168 unbalanced_200_b:167 0.419039922328848
169 unbalanced_200_b:168 1.35750934549486
170 unbalanced_200_b:169 1.29965658459056
171 unbalanced_200_b:170 0.971210957412621
172 unbalanced_200_b:171 1.41749044331165
173 unbalanced_200_b:172 0.49256874359978
174 unbalanced_200_b:173 0.446174068091205
175 unbalanced_200_b:174 1.24181444153462
176 unbalanced_200_b:175 1.18827743398103
177 unbalanced_200_b:176 0.999748095670321
178 unbalanced_200_b:177 1.05051764605945
179 unbalanced_200_b:178 0.949546179448421
180 unbalanced_200_b:179 0.5701781574906
181 unbalanced_200_b:180 0.68565906935804
182 unbalanced_200_b:181 0.405782151649254
183 unbalanced_200_b:182 1.40904150593315
184 unbalanced_200_b:183 0.645097749475975
185 unbalanced_200_b:184 0.711255500691421
186 s15:RESET_B 0.437475709676273
187 unbalanced_200_b:186 0.992018205371899
188 s16:CLK 0.0487957987204548
189 s17:CLK 0.59499798306878
190 unbalanced_200_b:189 0.274103238508536
191 unbalanced_200_b:190 0.478964161441837
192 unbalanced_200_b:191 0.624794537810579
193 unbalanced_200_b:192 0.695938985791886
194 unbalanced_200_b:193 1.32321540013096
195 s18:CLK 0.693954482971983
196 unbalanced_200_b:195 0.282856597827139
197 unbalanced_200_b:196 1.40789632316191
198 unbalanced_200_b:197 1.07339690376836
199 unbalanced_200_b:198 0.154716352810492
200 s19:CLK 1.21420246603535

*RES
1 unbalanced_200_b:1 drv:Q 25.2204155640555
2 unbalanced_200_b:2 unbalanced_200_b:1 17.0971895505139
3 unbalanced_200_b:3 unbalanced_200_b:2 23.2730451124937
4 unbalanced_200_b:4 unbalanced_200_b:3 10.0082898137757
5 unbalanced_200_b:5 unbalanced_200_b:4 21.6294308533475
6 unbalanced_200_b:6 unbalanced_200_b:5 14.4387422843729
7 unbalanced_200_b:7 unbalanced_200_b:6 7.79608263433563
8 unbalanced_200_b:8 unbalanced_200_b:7 15.3388300940685
9 unbalanced_200_b:9 unbalanced_200_b:8 1.51194187562381
10 unbalanced_200_b:10 unbalanced_200_b:9 4.41688660683978
11 unbalanced_200_b:11 unbalanced_200_b:10 28.509258768195
12 unbalanced_200_b:12 unbalanced_200_b:11 2.86545021847373
13 unbalanced_200_b:13 unbalanced_200_b:12 22.6113086820766
14 unbalanced_200_b:14 unbalanced_200_b:13 18.5537294901876
15 unbalanced_200_b:15 unbalanced_200_b:14 13.7123122587014
16 unbalanced_200_b:16 unbalanced_200_b:15 29.3658343009327
17 unbalanced_200_b:17 unbalanced_200_b:16 29.524755498817
18 unbalanced_200_b:18 unbalanced_200_b:17 17.4186813195903
19 unbalanced_200_b:19 unbalanced_200_b:18 21.6937265763962
20 unbalanced_200_b:20 unbalanced_200_b:19 15.5258879235313
21 unbalanced_200_b:21 unbalanced_200_b:20 2.46398815164114
22 unbalanced_200_b:22 unbalanced_200_b:21 28.0729680076371
23 unbalanced_200_b:23 unbalanced_200_b:22 18.1507719055889
24 unbalanced_200_b:24 unbalanced_200_b:23 27.7168158545349
25 unbalanced_200_b:25 unbalanced_200_b:24 26.4606847427814
26 unbalanced_200_b:26 unbalanced_200_b:25 29.4400763692349
27 unbalanced_200_b:27 unbalanced_200_b:26 25.3553883824947
28 unbalanced_200_b:28 unbalanced_200_b:27 4.25313301903989
29 unbalanced_200_b:29 unbalanced_200_b:28 24.2116046760008
30 unbalanced_200_b:30 unbalanced_200_b:29 10.5123985277795
31 unbalanced_200_b:31 unbalanced_200_b:30 20.5381108072806
32 unbalanced_200_b:32 unbalanced_200_b:31 4.22279333090598
33 unbalanced_200_b:33 unbalanced_200_b:32 2.16089646579716
34 unbalanced_200_b:34 unbalanced_200_b:33 2.80117808996377
35 unbalanced_200_b:35 unbalanced_200_b:34 18.3894220971871
36 unbalanced_200_b:36 unbalanced_200_b:35 6.74410379588247
37 unbalanced_200_b:37 unbalanced_200_b:36 14.8223772540407
38 unbalanced_200_b:38 unbalanced_200_b:37 13.7618211501445
39 unbalanced_200_b:39 unbalanced_200_b:38 29.9156609103877
40 unbalanced_200_b:40 unbalanced_200_b:39 26.5548952184277
41 unbalanced_200_b:41 unbalanced_200_b:40 29.2426767981998
42 unbalanced_200_b:42 unbalanced_200_b:41 10.1616474071301
43 unbalanced_200_b:43 unbalanced_200_b:42 20.2341374220231
44 unbalanced_200_b:44 unbalanced_200_b:43 16.8772417073149
45 unbalanced_200_b:45 unbalanced_200_b:44 29.3323173033339
46 unbalanced_200_b:46 unbalanced_200_b:45 23.9667027378466
47 unbalanced_200_b:47 unbalanced_200_b:46 13.2903887739147
48 unbalanced_200_b:48 unbalanced_200_b:47 1.0302836393512
49 unbalanced_200_b:49 unbalanced_200_b:48 14.8741504497231
50 unbalanced_200_b:50 unbalanced_200_b:49 4.49187725042243
51 unbalanced_200_b:51 unbalanced_200_b:50 28.1607899693981
52 unbalanced_200_b:52 unbalanced_200_b:51 28.4652513053581
53 unbalanced_200_b:53 unbalanced_200_b:52 21.474637876802
54 unbalanced_200_b:54 unbalanced_200_b:53 16.4578306821455
55 unbalanced_200_b:55 unbalanced_200_b:54 27.5088546633963
56 unbalanced_200_b:56 unbalanced_200_b:55 27.4993911148188
57 unbalanced_200_b:57 unbalanced_200_b:56 3.93557040513269
58 unbalanced_200_b:58 unbalanced_200_b:57 11.8492364145292
59 unbalanced_200_b:59 unbalanced_200_b:58 24.5539924086386
60 unbalanced_200_b:60 unbalanced_200_b:59 20.1935356548717
61 unbalanced_200_b:61 unbalanced_200_b:60 2.45526238637754
62 unbalanced_200_b:62 unbalanced_200_b:61 7.88847642578272
63 unbalanced_200_b:63 unbalanced_200_b:62 9.16220161982938
64 unbalanced_200_b:64 unbalanced_200_b:63 9.40181551848352
65 unbalanced_200_b:65 unbalanced_200_b:64 25.375647616012
66 unbalanced_200_b:66 unbalanced_200_b:65 4.4304492331391
67 unbalanced_200_b:67 unbalanced_200_b:66 22.9809437542166
68 unbalanced_200_b:68 unbalanced_200_b:67 10.5957575844434
69 unbalanced_200_b:69 unbalanced_200_b:68 10.8479657853781
70 unbalanced_200_b:70 unbalanced_200_b:69 25.8172341592244
71 unbalanced_200_b:71 unbalanced_200_b:70 2.61304820428143
72 unbalanced_200_b:72 unbalanced_200_b:71 7.61296700802581
73 unbalanced_200_b:73 unbalanced_200_b:72 3.21396218979348
74 unbalanced_200_b:74 unbalanced_200_b:73 3.61677593874874
75 unbalanced_200_b:75 unbalanced_200_b:74 22.214713257096
76 unbalanced_200_b:76 unbalanced_200_b:75 4.40323748521611
77 unbalanced_200_b:77 unbalanced_200_b:76 13.3653869301977
78 unbalanced_200_b:78 unbalanced_200_b:77 10.0739892790502
79 unbalanced_200_b:79 unbalanced_200_b:78 21.7486755796136
80 unbalanced_200_b:80 unbalanced_200_b:79 9.82886488952724
81 unbalanced_200_b:81 unbalanced_200_b:80 1.77303154697979
82 unbalanced_200_b:82 unbalanced_200_b:81 28.8130993775777
83 unbalanced_200_b:83 unbalanced_200_b:82 14.1337883914467
84 unbalanced_200_b:84 unbalanced_200_b:83 4.80752846421244
85 unbalanced_200_b:85 unbalanced_200_b:84 5.97908450299513
86 unbalanced_200_b:86 unbalanced_200_b:85 6.74271560671651
87 unbalanced_200_b:87 unbalanced_200_b:86 13.4921850387399
88 unbalanced_200_b:88 unbalanced_200_b:87 8.32761273848326
89 unbalanced_200_b:89 unbalanced_200_b:88 21.4137306869007
90 unbalanced_200_b:90 unbalanced_200_b:89 28.1648666157953
91 s1:CLK unbalanced_200_b:90 20.2405074613911
92 unbalanced_200_b:92 unbalanced_200_b:86 9.81645563851202
93 s2:CLK unbalanced_200_b:92 20.3798291505809
94 unbalanced_200_b:94 unbalanced_200_b:86 15.9952971795216
95 s3:RESET_B unbalanced_200_b:94 7.52662003131556
96 unbalanced_200_b:96 unbalanced_200_b:77 18.6277407217237
97 unbalanced_200_b:97 unbalanced_200_b:96 19.3348518365153
98 unbalanced_200_b:98 unbalanced_200_b:97 3.09087206551353
99 unbalanced_200_b:99 unbalanced_200_b:98 29.9097012202673
100 s4:CLK unbalanced_200_b:99 18.1371829817686
101 s5:RESET_B unbalanced_200_b:77 2.15395795447054
102 unbalanced_200_b:102 unbalanced_200_b:72 28.2683149965568
103 unbalanced_200_b:103 unbalanced_200_b:102 16.1861302901966
104 unbalanced_200_b:104 unbalanced_200_b:103 8.01967005303049
105 unbalanced_200_b:105 unbalanced_200_b:104 17.4304278039669
106 s6:RESET_B unbalanced_200_b:105 11.7156008685108
107 unbalanced_200_b:107 unbalanced_200_b:72 15.926347080269
108 unbalanced_200_b:108 unbalanced_200_b:107 11.7189486725156
109 unbalanced_200_b:109 unbalanced_200_b:108 22.0833932468062
110 unbalanced_200_b:110 unbalanced_200_b:109 18.8274377745287
111 s7:RESET_B unbalanced_200_b:110 22.4440436183607
112 s8:CLK unbalanced_200_b:110 28.7876772575567
113 unbalanced_200_b:113 unbalanced_200_b:55 7.5232795047336
114 unbalanced_200_b:114 unbalanced_200_b:113 1.36553142394458
115 unbalanced_200_b:115 unbalanced_200_b:114 7.14556411071085
116 unbalanced_200_b:116 unbalanced_200_b:115 15.0163767025788
117 unbalanced_200_b:117 unbalanced_200_b:116 11.1071811345332
118 unbalanced_200_b:118 unbalanced_200_b:117 19.4092888513945
119 s9:D unbalanced_200_b:118 20.5581223856674
120 unbalanced_200_b:120 unbalanced_200_b:55 12.054283345492
121 unbalanced_200_b:121 unbalanced_200_b:120 14.7955392822691
122 unbalanced_200_b:122 unbalanced_200_b:121 15.6121093771195
123 unbalanced_200_b:123 unbalanced_200_b:122 25.9791028951174
124 unbalanced_200_b:124 unbalanced_200_b:123 28.7892832228405
125 unbalanced_200_b:125 unbalanced_200_b:124 2.88908306717235
126 s10:D unbalanced_200_b:125 12.5651138084456
127 unbalanced_200_b:127 unbalanced_200_b:35 29.8435333919551
128 unbalanced_200_b:128 unbalanced_200_b:127 7.96207409622828
129 unbalanced_200_b:129 unbalanced_200_b:128 13.9549179672672
130 unbalanced_200_b:130 unbalanced_200_b:129 14.7201799603457
131 unbalanced_200_b:131 unbalanced_200_b:130 19.7325747894432
132 unbalanced_200_b:132 unbalanced_200_b:131 25.9542241746413
133 unbalanced_200_b:133 unbalanced_200_b:132 11.4645314232728
134 unbalanced_200_b:134 unbalanced_200_b:133 11.9188082092955
135 unbalanced_200_b:135 unbalanced_200_b:134 29.9656565413164
136 unbalanced_200_b:136 unbalanced_200_b:135 29.4807572974923
137 unbalanced_200_b:137 unbalanced_200_b:136 5.27029823597004
138 unbalanced_200_b:138 unbalanced_200_b:137 13.6636727064246
139 unbalanced_200_b:139 unbalanced_200_b:138 21.2925216938912
140 unbalanced_200_b:140 unbalanced_200_b:139 16.8124814006636
141 s11:CLK unbalanced_200_b:140 20.0692681224999
142 unbalanced_200_b:142 unbalanced_200_b:138 24.7007400571041
143 s12:RESET_B unbalanced_200_b:142 17.6804362933653
144 s13:RESET_B unbalanced_200_b:138 2.68845983725108
145 unbalanced_200_b:145 unbalanced_200_b:35 2.6824313776648
146 unbalanced_200_b:146 unbalanced_200_b:145 4.4622335636787
147 unbalanced_200_b:147 unbalanced_200_b:146 19.9859957917418
148 unbalanced_200_b:148 unbalanced_200_b:147 6.27699466510383
149 unbalanced_200_b:149 unbalanced_200_b:148 14.1731564685407
150 unbalanced_200_b:150 unbalanced_200_b:149 17.9084233484433
151 unbalanced_200_b:151 unbalanced_200_b:150 24.7083248999964
152 unbalanced_200_b:152 unbalanced_200_b:151 24.320493515135
153 unbalanced_200_b:153 unbalanced_200_b:152 22.5417476486685
154 unbalanced_200_b:154 unbalanced_200_b:153 20.503115503527
155 unbalanced_200_b:155 unbalanced_200_b:154 12.4192859890654
156 s14:RESET_B unbalanced_200_b:155 23.8688445388344
157 unbalanced_200_b:157 unbalanced_200_b:18 21.9557249362101
158 unbalanced_200_b:158 unbalanced_200_b:157 1.21595127650401
159 unbalanced_200_b:159 unbalanced_200_b:158 4.17869528224704
160 unbalanced_200_b:160 unbalanced_200_b:159 2.47444837390865
161 unbalanced_200_b:161 unbalanced_200_b:160 4.31913136646232
162 unbalanced_200_b:162 unbalanced_200_b:161 19.2157197503476
163 unbalanced_200_b:163 unbalanced_200_b:162 2.72258417713308
164 unbalanced_200_b:164 unbalanced_200_b:163 1.92698655388103
165 unbalanced_200_b:165 unbalanced_200_b:164 11.7382818436062
166 unbalanced_200_b:166 unbalanced_200_b:165 17.9673648240907
167 unbalanced_200_b:167 unbalanced_200_b:166 20.9589750743594
168 unbalanced_200_b:168 unbalanced_200_b:167 10.8241440228006
169 unbalanced_200_b:169 unbalanced_200_b:168 4.77857694927068
170 unbalanced_200_b:170 unbalanced_200_b:169 17.617666694558
171 unbalanced_200_b:171 unbalanced_200_b:170 26.5169473551249
172 unbalanced_200_b:172 unbalanced_200_b:171 28.3597005032385
173 unbalanced_200_b:173 unbalanced_200_b:172 17.5848510201849
174 unbalanced_200_b:174 unbalanced_200_b:173 16.5268872832554
175 unbalanced_200_b:175 unbalanced_200_b:174 3.50828403919868
176 unbalanced_200_b:176 unbalanced_200_b:175 3.03693601599584
177 unbalanced_200_b:177 unbalanced_200_b:176 15.0922016779026
178 unbalanced_200_b:178 unbalanced_200_b:177 14.3667493912878
179 unbalanced_200_b:179 unbalanced_200_b:178 6.05444518010868
180 unbalanced_200_b:180 unbalanced_200_b:179 9.81683233431819
181 unbalanced_200_b:181 unbalanced_200_b:180 8.91673004131275
182 unbalanced_200_b:182 unbalanced_200_b:181 23.5794640988729
183 unbalanced_200_b:183 unbalanced_200_b:182 13.9074621100608
184 unbalanced_200_b:184 unbalanced_200_b:183 5.90187887679337
185 s15:RESET_B unbalanced_200_b:184 14.1241011882869
186 unbalanced_200_b:186 unbalanced_200_b:172 15.7203009326846
187 s16:CLK unbalanced_200_b:186 18.187710347681
188 s17:CLK unbalanced_200_b:172 29.0797441176047
189 unbalanced_200_b:189 unbalanced_200_b:167 18.7913345069172
190 unbalanced_200_b:190 unbalanced_200_b:189 19.4482050823789
191 unbalanced_200_b:191 unbalanced_200_b:190 22.4642687653638
192 unbalanced_200_b:192 unbalanced_200_b:191 21.3639797202412
193 unbalanced_200_b:193 unbalanced_200_b:192 29.9498940764187
194 s18:CLK unbalanced_200_b:193 17.4929517233317
195 unbalanced_200_b:195 unbalanced_200_b:167 2.93814293009774
196 unbalanced_200_b:196 unbalanced_200_b:195 22.7254222377864
197 unbalanced_200_b:197 unbalanced_200_b:196 9.04188140296335
198 unbalanced_200_b:198 unbalanced_200_b:197 2.330972383923
199 s19:CLK unbalanced_200_b:198 10.6415250895245
*END
