*SPEF "IEEE 1481-1998"
*DESIGN "chain_200_b"
*DATE "seed 1017"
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

*D_NET chain_200_b 213.568040637953

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 1.88476356617251
2 chain_200_b:1 1.89071844163885
3 chain_200_b:2 1.70726835090171
4 chain_200_b:3 0.367540303043478
5 chain_200_b:4 1.9874127199521
6 chain_200_b:5 0.210720313650426
7 chain_200_b:6 0.979436191987124
8 chain_200_b:7 0.0608597500817666
9 chain_200_b:8 0.470190784005178
10 chain_200_b:9 0.687471653481518
11 chain_200_b:10 0.953178278739521
12 chain_200_b:11 0.316425170180128
13 chain_200_b:12 1.62163977883033
14 chain_200_b:13 1.69831150264713
15 chain_200_b:14 1.00162644045476
16 chain_200_b:15 1.20032370038493
17 chain_200_b:16 1.14009185687855
18 chain_200_b:17 0.854509918421032
19 chain_200_b:18 0.0673894180430224
20 chain_200_b:19 1.55372304402189
21 chain_200_b:20 1.63991378965319
22 chain_200_b:21 1.74722395005029
23 chain_200_b:22 0.906935661663853
24 chain_200_b:23 1.37784749779611
25 chain_200_b:24 1.97997591005638
26 chain_200_b:25 0.348567969157579
27 chain_200_b:26 0.333658542781949
28 chain_200_b:27 0.790882944194864
29 chain_200_b:28 0.711971696035222
30 chain_200_b:29 1.19465073145729
31 chain_200_b:30 1.13644011079712
32 chain_200_b:31 0.911164774906316
33 chain_200_b:32 1.92169648675179
34 chain_200_b:33 0.779226833064158
35 chain_200_b:34 1.33407667764459
36 chain_200_b:35 1.73349829703638
37 chain_200_b:36 1.89607571456937
38 chain_200_b:37 0.448165924919994
39 chain_200_b:38 0.802885365037625
40 chain_200_b:39 0.597181500574078
41 chain_200_b:40 0.624904124678077
42 chain_200_b:41 0.695715733384164
43 chain_200_b:42 1.3602056580945
44 chain_200_b:43 1.72828109065934
45 chain_200_b:44 1.08565465014786
46 chain_200_b:45 1.58669110415552
47 chain_200_b:46 1.82143415741633
48 chain_200_b:47 0.91826951818988
49 chain_200_b:48 0.958716333674505
50 chain_200_b:49 1.90750553036013
51 chain_200_b:50 1.40001754819034
52 chain_200_b:51 1.19147827122754
53 chain_200_b:52 1.72297162473357
54 chain_200_b:53 1.59903475081887
55 chain_200_b:54 0.425055701565073
56 chain_200_b:55 1.38750269211375
57 chain_200_b:56 0.25707259556186
58 chain_200_b:57 1.20763708713898
59 chain_200_b:58 0.544141640362667
60 chain_200_b:59 0.876238384021308
61 chain_200_b:60 1.92816889386661
62 chain_200_b:61 1.88990460277293
63 chain_200_b:62 1.63782225731348
64 chain_200_b:63 0.0561580110952957
65 chain_200_b:64 1.99965341501421
66 chain_200_b:65 1.79929224336323
67 chain_200_b:66 0.649716102115641
68 chain_200_b:67 0.423147490401108
69 chain_200_b:68 0.588297587993036
70 chain_200_b:69 0.785662490230062
71 chain_200_b:70 1.95963680079242
72 chain_200_b:71 0.344321030220564
73 chain_200_b:72 0.789183829575715
74 chain_200_b:73 1.51886220421238
75 chain_200_b:74 0.21824140144263
76 chain_200_b:75 0.433737244234279
77 chain_200_b:76 1.24631471727509
78 chain_200_b:77 1.83648907704299
79 chain_200_b:78 1.27773689814306
80 chain_200_b:79 1.49379173963367
81 chain_200_b:80 1.73546970525858
82 chain_200_b:81 1.58842838247595
83 chain_200_b:82 1.78220802564871
84 chain_200_b:83 1.2028911524981
85 chain_200_b:84 0.535796008931322
86 chain_200_b:85 1.8567686805683
87 chain_200_b:86 0.478845694061842
88 chain_200_b:87 1.41152134307671
89 chain_200_b:88 0.0823084263673153
90 chain_200_b:89 1.56089601551409
91 chain_200_b:90 1.27222095867408
92 chain_200_b:91 1.91588471997358
93 chain_200_b:92 0.768765432130723
94 chain_200_b:93 0.096387042259653
95 chain_200_b:94 1.33300304471361
96 chain_200_b:95 0.0580910104552052
97 chain_200_b:96 0.910207881620273
98 chain_200_b:97 1.11765861413123
99 chain_200_b:98 1.75995909188763
100 chain_200_b:99 0.441630025595671
101 chain_200_b:100 0.395153806468367
102 chain_200_b:101 0.564304226098423
103 chain_200_b:102 0.388584441112122
104 chain_200_b:103 0.895605595423733
105 chain_200_b:104 0.452915274312911
106 chain_200_b:105 0.692709203241395
107 chain_200_b:106 0.872877131183886
108 chain_200_b:107 0.5965128120395
109 chain_200_b:108 0.212402858482062
110 chain_200_b:109 0.363263745200118
111 chain_200_b:110 0.627953742610578
112 chain_200_b:111 0.221641475697505
113 chain_200_b:112 0.366423928414968
114 chain_200_b:113 1.70509421699081
115 chain_200_b:114 1.41318741500844
116 chain_200_b:115 1.66474360215487
117 chain_200_b:116 1.16522341616586
118 chain_200_b:117 0.140503169599826
119 chain_200_b:118 0.52609774089196
120 chain_200_b:119 1.62493992487823
121 chain_200_b:120 0.557142344498964
122 chain_200_b:121 1.12789607427196
123 chain_200_b:122 1.78058114624642
124 chain_200_b:123 0.965805663311677
125 chain_200_b:124 1.42193128651587
126 chain_200_b:125 1.02284336779035
127 chain_200_b:126 1.87511325585693
128 chain_200_b:127 1.80766899315445
129 chain_200_b:128 0.762785219399069
130 chain_200_b:129 1.83763424090008
131 chain_200_b:130 1.40764295034463
132 chain_200_b:131 0.495033195443422
133 chain_200_b:132 0.11458491217299
134 chain_200_b:133 1.55430211929531
135 chain_200_b:134 1.68287947575157
136 chain_200_b:135 1.20744722415961
137 chain_200_b:136 1.62819379194848
138 chain_200_b:137 0.566932041723705
139 chain_200_b:138 1.29837071064536
140 chain_200_b:139 1.02639735467714
141 chain_200_b:140 0.219161763200399
142 chain_200_b:141 0.735108142979403
143 chain_200_b:142 1.61134012800961
144 chain_200_b:143 0.390276384189798
145 chain_200_b:144 0.64447685994133
146 chain_200_b:145 0.566428436551292
147 chain_200_b:146 0.0842591039560251
148 chain_200_b:147 0.784657819854691
149 chain_200_b:148 1.23752007885179
150 chain_200_b:149 1.70702553437347
151 chain_200_b:150 0.842193946304737
152 chain_200_b:151 0.343266570871825
153 chain_200_b:152 1.89186442576597
154 chain_200_b:153 1.50871263336143
155 chain_200_b:154 0.516873448865192
156 chain_200_b:155 0.293984568817967
157 chain_200_b:156 1.85508447754978
158 chain_200_b:157 1.66875014736008
159 chain_200_b:158 1.7960056089214
160 chain_200_b:159 0.350575609265853
161 chain_200_b:160 0.360124833240773
162 chain_200_b:161 0.433446731451786
163 chain_200_b:162 1.68962474442178
164 chain_200_b:163 0.222231727462837
165 chain_200_b:164 1.4857594115153
166 chain_200_b:165 0.70041935949998
167 chain_200_b:166 1.04194281154813
168 chain_200_b:167 1.63890391357486
169 chain_200_b:168 1.08736944342994
170 chain_200_b:169 0.211857518847195
171 chain_200_b:170 1.40649805515515
172 chain_200_b:171 0.364147992635465
173 chain_200_b:172 0.087415851953299
174 chain_200_b:173 1.00498332280889
175 chain_200_b:174 1.9880343037839
176 chain_200_b:175 0.871133421322403
177 chain_200_b:176 1.53481898249235
178 chain_200_b:177 1.75306317939517
179 chain_200_b:178 1.68181460160669
180 chain_200_b:179 0.840597820198448
181 chain_200_b:180 0.459388040764966
182 chain_200_b:181 1.83823236047607
183 chain_200_b:182 1.5724708478317
184 chain_200_b:183 1.58731252447757
185 chain_200_b:184 1.00750650742069
186 chain_200_b:185 1.96798365593224
187 chain_200_b:186 1.41250622971408
188 chain_200_b:187 1.25729311537573
189 chain_200_b:188 0.22547485314581
190 chain_200_b:189 0.680204380911965
191 chain_200_b:190 1.27789784825621
192 chain_200_b:191 1.73894212073573
193 chain_200_b:192 0.252015790938203
194 chain_200_b:193 1.07626329275856
195 chain_200_b:194 1.72219267320648
196 chain_200_b:195 1.22044262956244
197 chain_200_b:196 0.68356383510334
198 chain_200_b:197 1.05315949664324
199 chain_200_b:198 1.38611378665692
200 s1:RESET_B 1.3367507878821

*RES
1 chain_200_b:1 drv:Q 24.2954550084553
2 chain_200_b:2 chain_200_b:1 4.94655807512986
3 chain_200_b:3 chain_200_b:2 22.3566233916332
4 chain_200_b:4 chain_200_b:3 26.6897331410001
5 chain_200_b:5 chain_200_b:4 2.9640058378495
6 chain_200_b:6 chain_200_b:5 6.66616676619624
7 chain_200_b:7 chain_200_b:6 9.80037022790181
8 chain_200_b:8 chain_200_b:7 26.7046375289747
9 chain_200_b:9 chain_200_b:8 14.4361550018225
10 chain_200_b:10 chain_200_b:9 27.7492474817984
11 chain_200_b:11 chain_200_b:10 13.9513079198971
12 chain_200_b:12 chain_200_b:11 13.0311464720136
13 chain_200_b:13 chain_200_b:12 10.527355675264
14 chain_200_b:14 chain_200_b:13 4.93890155741055
15 chain_200_b:15 chain_200_b:14 20.0892034590854
16 chain_200_b:16 chain_200_b:15 4.55801248948234
17 chain_200_b:17 chain_200_b:16 27.7078069323395
18 chain_200_b:18 chain_200_b:17 29.6506421156406
19 chain_200_b:19 chain_200_b:18 10.5356247023758
20 chain_200_b:20 chain_200_b:19 22.3621380855039
21 chain_200_b:21 chain_200_b:20 2.05933863204988
22 chain_200_b:22 chain_200_b:21 10.3369047437921
23 chain_200_b:23 chain_200_b:22 19.630368710803
24 chain_200_b:24 chain_200_b:23 26.7107387273972
25 chain_200_b:25 chain_200_b:24 19.3164170604873
26 chain_200_b:26 chain_200_b:25 10.2871802138823
27 chain_200_b:27 chain_200_b:26 8.67467534468493
28 chain_200_b:28 chain_200_b:27 23.7413237570278
29 chain_200_b:29 chain_200_b:28 28.6155682003866
30 chain_200_b:30 chain_200_b:29 24.5890215606432
31 chain_200_b:31 chain_200_b:30 22.385262001453
32 chain_200_b:32 chain_200_b:31 4.57434072478346
33 chain_200_b:33 chain_200_b:32 21.2691017870058
34 chain_200_b:34 chain_200_b:33 18.3750295772377
35 chain_200_b:35 chain_200_b:34 14.7376205031495
36 chain_200_b:36 chain_200_b:35 14.0169222390363
37 chain_200_b:37 chain_200_b:36 24.2716584524756
38 chain_200_b:38 chain_200_b:37 8.93056585419019
39 chain_200_b:39 chain_200_b:38 1.91153702531964
40 chain_200_b:40 chain_200_b:39 16.8877629960184
41 chain_200_b:41 chain_200_b:40 21.3293909602697
42 chain_200_b:42 chain_200_b:41 28.7418569878178
43 chain_200_b:43 chain_200_b:42 3.41239376677088
44 chain_200_b:44 chain_200_b:43 23.4777154776556
45 chain_200_b:45 chain_200_b:44 17.744176892752
46 chain_200_b:46 chain_200_b:45 3.34266916264652
47 chain_200_b:47 chain_200_b:46 15.5951179314156
48 chain_200_b:48 chain_200_b:47 18.7237666373773
49 chain_200_b:49 chain_200_b:48 28.7196589408394
50 chain_200_b:50 chain_200_b:49 29.54899546404
51 chain_200_b:51 chain_200_b:50 11.4521033708251
52 chain_200_b:52 chain_200_b:51 6.14691726155088
53 chain_200_b:53 chain_200_b:52 7.74304637362685
54 chain_200_b:54 chain_200_b:53 29.0148346052509
55 chain_200_b:55 chain_200_b:54 23.964152234881
56 chain_200_b:56 chain_200_b:55 26.1270181855906
57 chain_200_b:57 chain_200_b:56 5.25281430681884
58 chain_200_b:58 chain_200_b:57 19.9788632512581
59 chain_200_b:59 chain_200_b:58 18.6585028849834
60 chain_200_b:60 chain_200_b:59 18.6754255195235
61 chain_200_b:61 chain_200_b:60 15.9367439613386
62 chain_200_b:62 chain_200_b:61 21.8400614490641
63 chain_200_b:63 chain_200_b:62 20.662097126738
64 chain_200_b:64 chain_200_b:63 12.5034310842487
65 chain_200_b:65 chain_200_b:64 29.2528049924225
66 chain_200_b:66 chain_200_b:65 19.1425909856094
67 chain_200_b:67 chain_200_b:66 13.3098259604321
68 chain_200_b:68 chain_200_b:67 24.1193631080017
69 chain_200_b:69 chain_200_b:68 5.89244094140556
70 chain_200_b:70 chain_200_b:69 4.60757392627125
71 chain_200_b:71 chain_200_b:70 16.8529714870519
72 chain_200_b:72 chain_200_b:71 1.23133724277969
73 chain_200_b:73 chain_200_b:72 19.6262930821959
74 chain_200_b:74 chain_200_b:73 16.4827725189904
75 chain_200_b:75 chain_200_b:74 22.0388595163968
76 chain_200_b:76 chain_200_b:75 6.100571847807
77 chain_200_b:77 chain_200_b:76 15.6149102194208
78 chain_200_b:78 chain_200_b:77 11.9789068382767
79 chain_200_b:79 chain_200_b:78 11.8317410099766
80 chain_200_b:80 chain_200_b:79 13.9786584841473
81 chain_200_b:81 chain_200_b:80 25.9641790684926
82 chain_200_b:82 chain_200_b:81 3.52940152283903
83 chain_200_b:83 chain_200_b:82 13.0141745388594
84 chain_200_b:84 chain_200_b:83 2.61771625785564
85 chain_200_b:85 chain_200_b:84 3.80210201845624
86 chain_200_b:86 chain_200_b:85 12.0765646493494
87 chain_200_b:87 chain_200_b:86 24.6954482454836
88 chain_200_b:88 chain_200_b:87 20.3750618139641
89 chain_200_b:89 chain_200_b:88 9.60268215268694
90 chain_200_b:90 chain_200_b:89 21.9743665621178
91 chain_200_b:91 chain_200_b:90 4.36362809080753
92 chain_200_b:92 chain_200_b:91 14.4577211727125
93 chain_200_b:93 chain_200_b:92 5.88233117716762
94 chain_200_b:94 chain_200_b:93 18.5588621819088
95 chain_200_b:95 chain_200_b:94 23.237374275961
96 chain_200_b:96 chain_200_b:95 6.41683382144798
97 chain_200_b:97 chain_200_b:96 25.8401087977477
98 chain_200_b:98 chain_200_b:97 2.22810067561658
99 chain_200_b:99 chain_200_b:98 10.6395852177042
100 chain_200_b:100 chain_200_b:99 4.14372213708009
101 chain_200_b:101 chain_200_b:100 28.9728317903751
102 chain_200_b:102 chain_200_b:101 14.3597527299938
103 chain_200_b:103 chain_200_b:102 23.7690084382725
104 chain_200_b:104 chain_200_b:103 13.1068217864702
105 chain_200_b:105 chain_200_b:104 25.2371738734883
106 chain_200_b:106 chain_200_b:105 21.6875618520267
107 chain_200_b:107 chain_200_b:106 1.39920668864068
108 chain_200_b:108 chain_200_b:107 19.4517464779582
109 chain_200_b:109 chain_200_b:108 4.90789306674058
110 chain_200_b:110 chain_200_b:109 11.4161559092309
111 chain_200_b:111 chain_200_b:110 26.3876220566297
112 chain_200_b:112 chain_200_b:111 10.846236613161
113 chain_200_b:113 chain_200_b:112 15.8763239041621
114 chain_200_b:114 chain_200_b:113 20.9648410347597
115 chain_200_b:115 chain_200_b:114 19.8729597285342
116 chain_200_b:116 chain_200_b:115 26.6782183184322
117 chain_200_b:117 chain_200_b:116 1.67736818540683
118 chain_200_b:118 chain_200_b:117 9.87511623459014
119 chain_200_b:119 chain_200_b:118 18.2472315743696
120 chain_200_b:120 chain_200_b:119 13.1380187939013
121 chain_200_b:121 chain_200_b:120 28.7859494673698
122 chain_200_b:122 chain_200_b:121 20.9792168979787
123 chain_200_b:123 chain_200_b:122 26.2101968935073
124 chain_200_b:124 chain_200_b:123 24.3707236413864
125 chain_200_b:125 chain_200_b:124 1.85943878217604
126 chain_200_b:126 chain_200_b:125 10.3567386247125
127 chain_200_b:127 chain_200_b:126 20.3312912115377
128 chain_200_b:128 chain_200_b:127 25.0444666893676
129 chain_200_b:129 chain_200_b:128 13.5684187506392
130 chain_200_b:130 chain_200_b:129 10.0371885915884
131 chain_200_b:131 chain_200_b:130 8.43432948044552
132 chain_200_b:132 chain_200_b:131 5.15783059179469
133 chain_200_b:133 chain_200_b:132 22.1084802195432
134 chain_200_b:134 chain_200_b:133 17.4059225329108
135 chain_200_b:135 chain_200_b:134 25.127200170502
136 chain_200_b:136 chain_200_b:135 17.2934209520501
137 chain_200_b:137 chain_200_b:136 25.7042367075324
138 chain_200_b:138 chain_200_b:137 17.2022724482478
139 chain_200_b:139 chain_200_b:138 25.7412815352063
140 chain_200_b:140 chain_200_b:139 14.6480469800602
141 chain_200_b:141 chain_200_b:140 22.2970006841934
142 chain_200_b:142 chain_200_b:141 19.7381123428159
143 chain_200_b:143 chain_200_b:142 29.1228307969614
144 chain_200_b:144 chain_200_b:143 14.8048501978115
145 chain_200_b:145 chain_200_b:144 7.53215479706589
146 chain_200_b:146 chain_200_b:145 25.2379082825559
147 chain_200_b:147 chain_200_b:146 18.4300215775407
148 chain_200_b:148 chain_200_b:147 23.1469246471105
149 chain_200_b:149 chain_200_b:148 7.91663503952994
150 chain_200_b:150 chain_200_b:149 16.3528984025502
151 chain_200_b:151 chain_200_b:150 10.7315256097791
152 chain_200_b:152 chain_200_b:151 10.5339618137345
153 chain_200_b:153 chain_200_b:152 13.832316137856
154 chain_200_b:154 chain_200_b:153 24.7287998624498
155 chain_200_b:155 chain_200_b:154 5.62889964429595
156 chain_200_b:156 chain_200_b:155 19.7034771175153
157 chain_200_b:157 chain_200_b:156 25.5346555017682
158 chain_200_b:158 chain_200_b:157 5.76565040000888
159 chain_200_b:159 chain_200_b:158 25.2989810493239
160 chain_200_b:160 chain_200_b:159 21.3118054002924
161 chain_200_b:161 chain_200_b:160 12.558790815612
162 chain_200_b:162 chain_200_b:161 19.6425913567639
163 chain_200_b:163 chain_200_b:162 5.47145250529018
164 chain_200_b:164 chain_200_b:163 4.93231646198966
165 chain_200_b:165 chain_200_b:164 22.6986744800571
166 chain_200_b:166 chain_200_b:165 1.27490933781127
167 chain_200_b:167 chain_200_b:166 22.502218843073
168 chain_200_b:168 chain_200_b:167 22.2571808316137
169 chain_200_b:169 chain_200_b:168 29.4064739941774
170 chain_200_b:170 chain_200_b:169 3.04088174342593
171 chain_200_b:171 chain_200_b:170 5.61521545841042
172 chain_200_b:172 chain_200_b:171 17.6293141754222
173 chain_200_b:173 chain_200_b:172 18.6277159829031
174 chain_200_b:174 chain_200_b:173 25.4525258945461
175 chain_200_b:175 chain_200_b:174 19.4254364219919
176 chain_200_b:176 chain_200_b:175 25.9907398751421
177 chain_200_b:177 chain_200_b:176 2.33466227839299
178 chain_200_b:178 chain_200_b:177 19.1600102324934
179 chain_200_b:179 chain_200_b:178 12.1277713798584
180 chain_200_b:180 chain_200_b:179 4.53182455357927
181 chain_200_b:181 chain_200_b:180 12.7065190635199
182 chain_200_b:182 chain_200_b:181 6.21146421419583
183 chain_200_b:183 chain_200_b:182 7.81763585611735
184 chain_200_b:184 chain_200_b:183 8.93207502543806
185 chain_200_b:185 chain_200_b:184 13.8964029493021
186 chain_200_b:186 chain_200_b:185 1.31502659160983
187 chain_200_b:187 chain_200_b:186 23.6975390249067
188 chain_200_b:188 chain_200_b:187 16.5037876678026
189 chain_200_b:189 chain_200_b:188 2.13334983218016
190 chain_200_b:190 chain_200_b:189 9.54591596121226
191 chain_200_b:191 chain_200_b:190 14.1851804907366
192 chain_200_b:192 chain_200_b:191 4.78505594833521
193 chain_200_b:193 chain_200_b:192 8.92134390552036
194 chain_200_b:194 chain_200_b:193 29.4664628798725
195 chain_200_b:195 chain_200_b:194 28.787604993124
196 chain_200_b:196 chain_200_b:195 5.74516309972528
197 chain_200_b:197 chain_200_b:196 2.50344584918795
198 chain_200_b:198 chain_200_b:197 19.4159621239508
199 s1:RESET_B chain_200_b:198 16.5458725158134
*END
