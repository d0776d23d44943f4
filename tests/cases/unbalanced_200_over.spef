*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_200_over"
*DATE "seed 1056"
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

*D_NET unbalanced_200_over 0.198798764601586

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1
*I s2:CLK I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:CLK I *D sg13g2_dfrbp_1
*I s5:D I *D sg13g2_dfrbp_1
*I s6:CLK I *D sg13g2_dfrbp_1
*I s7:RESET_B I *D sg13g2_dfrbp_1
*I s8:D I *D sg13g2_dfrbp_1
*I s9:RESET_B I *D sg13g2_dfrbp_1
*I s10:CLK I *D sg13g2_dfrbp_1
*I s11:RESET_B I *D sg13g2_dfrbp_1
*I s12:D I *D sg13g2_dfrbp_1
*I s13:CLK I *D sg13g2_dfrbp_1
*I s14:RESET_B I *D sg13g2_dfrbp_1
*I s15:D I *D sg13g2_dfrbp_1
*I s16:CLK I *D sg13g2_dfrbp_1
*I s17:D I *D sg13g2_dfrbp_1
*I s18:D I *D sg13g2_dfrbp_1
*I s19:RESET_B I *D sg13g2_dfrbp_1
*I s20:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.00103906205085461
2 unbalanced_200_over:1 0.000774630946111902
3 unbalanced_200_over:2 0.00143199591370578
4 unbalanced_200_over:3 0.00107958546640162
5 unbalanced_200_over:4 0.000410599655362941
6 unbalanced_200_over:5 0.000235364264556518
7 unbalanced_200_over:6 0.000601852444120576
8 unbalanced_200_over:7 0.0015400398366071
9 unbalanced_200_over:8 0.000338783190274566
10 unbalanced_200_over:9 0.000435412255793137
11 unbalanced_200_over:10 0.000942014664678693
12 unbalanced_200_over:11 0.000790092427068578
13 unbalanced_200_over:12 0.00128834015894811
14 unbalanced_200_over:13 0.00015734142922946
15 unbalanced_200_over:14 0.000956179788174421
16 unbalanced_200_over:15 0.00114595356292155
17 unbalanced_200_over:16 0.000856992617603117
18 unbalanced_200_over:17 0.00177127281934568
19 unbalanced_200_over:18 0.000636812498987548
20 unbalanced_200_over:19 0.00199406530212351
21 unbalanced_200_over:20 0.00134573008894537
22 unbalanced_200_over:21 0.000925710435344464
23 unbalanced_200_over:22 0.00135023629888302
24 unbalanced_200_over:23 0.00089044112243984
25 unbalanced_200_over:24 0.000608954731709553
26 unbalanced_200_over:25 0.00053707359999501
27 unbalanced_200_over:26 0.00118172827265506
28 unbalanced_200_over:27 0.00181230775562706
29 unbalanced_200_over:28 0.000202489514256377
30 unbalanced_200_over:29 0.00175786197196509
31 unbalanced_200_over:30 0.00199127318520622
32 unbalanced_200_over:31 0.000842097141204513
33 unbalanced_200_over:32 0.00128187823103176
34 unbalanced_200_over:33 0.00112818684971861
35 unbalanced_200_over:34 0.00153391436219205
36 unbalanced_200_over:35 0.00168582810385923
37 unbalanced_200_over:36 0.000590517361122464
38 unbalanced_200_over:37 0.000805620203111876
39 unbalanced_200_over:38 0.000380021323127143
40 unbalanced_200_over:39 0.000933234347065195
41 unbalanced_200_over:40 0.000292352006970945
42 unbalanced_200_over:41 0.00179715970571067
43 unbalanced_200_over:42 0.00157324258953078
44 unbalanced_200_over:43 0.00121548572776015
45 unbalanced_200_over:44 0.000194546015778641
46 unbalanced_200_over:45 0.00172951933386951
47 unbalanced_200_over:46 0.000322803918729669
48 unbalanced_200_over:47 0.000269949883371296
49 unbalanced_200_over:48 0.000821334972891838
50 unbalanced_200_over:49 0.000108151989472321
51 unbalanced_200_over:50 0.000581062598736622
52 unbalanced_200_over:51 0.000243034762575276
53 unbalanced_200_over:52 0.00134793104182252
54 unbalanced_200_over:53 0.00181421228028912
55 unbalanced_200_over:54 0.000187542319443102
56 unbalanced_200_over:55 0.000758140853092569
57 unbalanced_200_over:56 0.00178434213050382
58 unbalanced_200_over:57 0.00101379897418894
59 unbalanced_200_over:58 0.000994627710024097
60 unbalanced_200_over:59 0.00176884354756942
61 unbalanced_200_over:60 0.00120706935642651
62 unbalanced_200_over:61 0.00171135481327989
63 unbalanced_200_over:62 0.000272496501352382
64 unbalanced_200_over:63 0.000403278217261423
65 unbalanced_200_over:64 0.000804284188175782
66 unbalanced_200_over:65 0.00106737025850631
67 unbalanced_200_over:66 6.66760928444261e-05
68 s1:RESET_B 0.00125182312955753
69 unbalanced_200_over:68 0.00128413596855599
70 unbalanced_200_over:69 0.000496100007260763
71 unbalanced_200_over:70 0.000113270703826043
72 unbalanced_200_over:71 0.000159270536823654
73 s2:CLK 0.00180109968872454
74 s3:RESET_B 0.00159817600340125
75 unbalanced_200_over:74 0.000824521213801954
76 unbalanced_200_over:75 0.00025160787650262
77 unbalanced_200_over:76 0.00198397683583721
78 unbalanced_200_over:77 0.00169501753956203
79 unbalanced_200_over:78 0.00146699860515527
80 unbalanced_200_over:79 0.00107723735580546
81 s4:CLK 0.000701934568275092
82 unbalanced_200_over:81 0.000250080122132208
83 unbalanced_200_over:82 0.000647942668688356
84 unbalanced_200_over:83 0.00129962756275796
85 unbalanced_200_over:84 0.00119070430417479
86 s5:D 0.00138428574060042
87 s6:CLK 0.000316952432560765
88 s7:RESET_B 0.00134540018035807
89 unbalanced_200_over:88 0.00190931938559846
90 unbalanced_200_over:89 0.000701025066189562
91 unbalanced_200_over:90 0.00170516273419253
92 unbalanced_200_over:91 0.000302021999068414
93 unbalanced_200_over:92 0.0016097582687657
94 s8:D 0.00136204773640194
95 unbalanced_200_over:94 0.0019530528659268
96 unbalanced_200_over:95 0.00182366534072077
97 unbalanced_200_over:96 0.00121144455345596
98 unbalanced_200_over:97 0.00148003716657913
99 s9:RESET_B 0.00159200840689686
100 unbalanced_200_over:99 0.000233686255055914
101 unbalanced_200_over:100 0.00191626394960214
102 unbalanced_200_over:101 0.00127744153544044
103 unbalanced_200_over:102 0.00196994699740712
104 unbalanced_200_over:103 0.000630558156133893
105 unbalanced_200_over:104 0.00063052898369147
106 unbalanced_200_over:105 0.00112843864828332
107 unbalanced_200_over:106 0.000274710660481242
108 unbalanced_200_over:107 0.000468736869257925
109 unbalanced_200_over:108 0.00171442792381954
110 unbalanced_200_over:109 0.00160287711243969
111 unbalanced_200_over:110 0.000632207847666373
112 unbalanced_200_over:111 0.00181008869652262
113 unbalanced_200_over:112 0.000608652643978772
114 unbalanced_200_over:113 0.0010215690318686
115 unbalanced_200_over:114 0.0017129895971189
116 unbalanced_200_over:115 0.00144161581524978
117 unbalanced_200_over:116 0.00190318625488942
118 unbalanced_200_over:117 0.000466643546802001
119 unbalanced_200_over:118 0.000593175762255342
120 unbalanced_200_over:119 0.000933652856784445
121 unbalanced_200_over:120 0.000725226920902656
122 unbalanced_200_over:121 0.00195422002149476
123 unbalanced_200_over:122 0.00174071399286891
124 unbalanced_200_over:123 0.000931175779610775
125 unbalanced_200_over:124 0.00166941828613748
126 unbalanced_200_over:125 0.000198293525600942
127 unbalanced_200_over:126 0.000389941302869307
128 unbalanced_200_over:127 0.00154031856196628
129 s10:CLK 0.000408774885769589
130 s11:RESET_B 0.000185015229032033
131 s12:D 0.00104076957128869
132 s13:CLK 0.00151494614017189
133 unbalanced_200_over:132 0.00143774540330238
134 unbalanced_200_over:133 0.000838605107829316
135 unbalanced_200_over:134 0.000374584727660852
136 s14:RESET_B 0.000588162988202992
137 unbalanced_200_over:136 0.00182698806271781
138 unbalanced_200_over:137 0.000606873982979683
139 unbalanced_200_over:138 0.000335696453380737
140 unbalanced_200_over:139 0.00110822806888624
141 unbalanced_200_over:140 6.63927236883826e-05
142 unbalanced_200_over:141 0.00189097041213042
143 unbalanced_200_over:142 0.00198002621486472
144 unbalanced_200_over:143 0.000712918650951624
145 unbalanced_200_over:144 0.00126058367309804
146 unbalanced_200_over:145 0.000114583697438096
147 unbalanced_200_over:146 0.000668262972279907
148 unbalanced_200_over:147 0.00160886600237449
149 unbalanced_200_over:148 0.00145919500322393
150 unbalanced_200_over:149 0.00036216884410439
151 unbalanced_200_over:150 0.000622351716748844
152 unbalanced_200_over:151 0.0018630186269518
153 unbalanced_200_over:152 0.00115001760820277
154 unbalanced_200_over:153 0.000228262448162714
155 unbalanced_200_over:154 0.00174856219578261
156 unbalanced_200_over:155 0.0012533396933107
157 unbalanced_200_over:156 0.000178511096469859
158 unbalanced_200_over:157 0.00112699414014759
159 unbalanced_200_over:158 0.000344517219626148
160 unbalanced_200_over:159 6.37754451550097e-05
161 unbalanced_200_over:160 0.000139617003547389
162 unbalanced_200_over:161 0.00108634767911923
163 unbalanced_200_over:162 0.000424162776189271
164 unbalanced_200_over:163 0.000775927619898039
165 unbalanced_200_over:164 0.000805994958992456
166 unbalanced_200_over:165 0.000779543976683819
167 unbalanced_200_over:166 0.000636194801447162
168 unbalanced_200_over:167 0.000716092890262899
169 unbalanced_200_over:168 7.9287922550716e-05
170 unbalanced_200_over:169 0.000418663704701971
171 unbalanced_200_over:170 0.000997855042462508
172 unbalanced_200_over:171 0.00175305598470498
173 unbalanced_200_over:172 0.000823107039943706
174 unbalanced_200_over:173 0.00156586705079664
175 unbalanced_200_over:174 0.00110394407016806
176 unbalanced_200_over:175 0.000130564089950655
177 unbalanced_200_over:176 0.00137861320929996
178 unbalanced_200_over:177 0.000211222163288405
179 unbalanced_200_over:178 0.00159231757206687
180 unbalanced_200_over:179 0.000767095602501569
181 unbalanced_200_over:180 0.00169405316836557
182 unbalanced_200_over:181 0.000305189221152785
183 s15:D 0.00051409275314912
184 s16:CLK 0.00101372465704931
185 unbalanced_200_over:184 0.000399193958152849
186 unbalanced_200_over:185 0.00125626171254462
187 s17:D 0.000173207894951167
188 unbalanced_200_over:187 0.000817311523125367
189 s18:D 0.0012126585775135
190 unbalanced_200_over:189 0.00162643677152167
191 unbalanced_200_over:190 0.00123662895617294
192 unbalanced_200_over:191 0.00170744698766789
193 unbalanced_200_over:192 0.000623396373255163
194 unbalanced_200_over:193 0.000825564202069588
195 unbalanced_200_over:194 0.00170937007686127
196 s19:RESET_B 0.00104778390963604
197 unbalanced_200_over:196 0.00117402629927903
198 unbalanced_200_over:197 0.00119952654670283
199 unbalanced_200_over:198 0.0001574990741475
200 s20:D 0.00147768568689125

*RES
1 unbalanced_200_over:1 drv:Q 0.00588870666800138
2 unbalanced_200_over:2 unbalanced_200_over:1 0.00254616795403071
3 unbalanced_200_over:3 unbalanced_200_over:2 0.0127978082730194
4 unbalanced_200_over:4 unbalanced_200_over:3 0.021620374788638
5 unbalanced_200_over:5 unbalanced_200_over:4 0.00991034204966778
6 unbalanced_200_over:6 unbalanced_200_over:5 0.00756465622034854
7 unbalanced_200_over:7 unbalanced_200_over:6 0.0231192790578648
8 unbalanced_200_over:8 unbalanced_200_over:7 0.0255538182308372
9 unbalanced_200_over:9 unbalanced_200_over:8 0.0271973799033248
10 unbalanced_200_over:10 unbalanced_200_over:9 0.0275472042724337
11 unbalanced_200_over:11 unbalanced_200_over:10 0.012607883490713
12 unbalanced_200_over:12 unbalanced_200_over:11 0.00929911230620624
13 unbalanced_200_over:13 unbalanced_200_over:12 0.00705088124999495
14 unbalanced_200_over:14 unbalanced_200_over:13 0.0238553550765186
15 unbalanced_200_over:15 unbalanced_200_over:14 0.00991270342359065
16 unbalanced_200_over:16 unbalanced_200_over:15 0.0189723646998231
17 unbalanced_200_over:17 unbalanced_200_over:16 0.00927270705613937
18 unbalanced_200_over:18 unbalanced_200_over:17 0.0110551715431997
19 unbalanced_200_over:19 unbalanced_200_over:18 0.00984420877273072
20 unbalanced_200_over:20 unbalanced_200_over:19 0.0102269967067639
21 unbalanced_200_over:21 unbalanced_200_over:20 0.0147515533674464
22 unbalanced_200_over:22 unbalanced_200_over:21 0.0255970533453239
23 unbalanced_200_over:23 unbalanced_200_over:22 0.0118810904320159
24 unbalanced_200_over:24 unbalanced_200_over:23 0.0229017150966581
25 unbalanced_200_over:25 unbalanced_200_over:24 0.00706752303953877
26 unbalanced_200_over:26 unbalanced_200_over:25 0.00896196197314114
27 unbalanced_200_over:27 unbalanced_200_over:26 0.0147346879411363
28 unbalanced_200_over:28 unbalanced_200_over:27 0.0211010753759714
29 unbalanced_200_over:29 unbalanced_200_over:28 0.0170404220294138
30 unbalanced_200_over:30 unbalanced_200_over:29 0.0116308951102179
31 unbalanced_200_over:31 unbalanced_200_over:30 0.0142632370874083
32 unbalanced_200_over:32 unbalanced_200_over:31 0.0272545090272733
33 unbalanced_200_over:33 unbalanced_200_over:32 0.00783654695749116
34 unbalanced_200_over:34 unbalanced_200_over:33 0.00678782214227592
35 unbalanced_200_over:35 unbalanced_200_over:34 0.022375102340851
36 unbalanced_200_over:36 unbalanced_200_over:35 0.0291000194212154
37 unbalanced_200_over:37 unbalanced_200_over:36 0.0277699287052771
38 unbalanced_200_over:38 unbalanced_200_over:37 0.0265545479856458
39 unbalanced_200_over:39 unbalanced_200_over:38 0.0151150875924138
40 unbalanced_200_over:40 unbalanced_200_over:39 0.00989415517696731
41 unbalanced_200_over:41 unbalanced_200_over:40 0.00509801539800634
42 unbalanced_200_over:42 unbalanced_200_over:41 0.0103980305013407
43 unbalanced_200_over:43 unbalanced_200_over:42 0.0207289294780192
44 unbalanced_200_over:44 unbalanced_200_over:43 0.00490822867919191
45 unbalanced_200_over:45 unbalanced_200_over:44 0.0164062390961143
46 unbalanced_200_over:46 unbalanced_200_over:45 0.0120615825025051
47 unbalanced_200_over:47 unbalanced_200_over:46 0.023539053700007
48 unbalanced_200_over:48 unbalanced_200_over:47 0.0126695237866233
49 unbalanced_200_over:49 unbalanced_200_over:48 0.00410203822124927
50 unbalanced_200_over:50 unbalanced_200_over:49 0.00184859318825051
51 unbalanced_200_over:51 unbalanced_200_over:50 0.0214001236473532
52 unbalanced_200_over:52 unbalanced_200_over:51 0.0287711406709272
53 unbalanced_200_over:53 unbalanced_200_over:52 0.00637021746518337
54 unbalanced_200_over:54 unbalanced_200_over:53 0.0035622108311835
55 unbalanced_200_over:55 unbalanced_200_over:54 0.00198661589866812
56 unbalanced_200_over:56 unbalanced_200_over:55 0.00201528787821283
57 unbalanced_200_over:57 unbalanced_200_over:56 0.017297113343432
58 unbalanced_200_over:58 unbalanced_200_over:57 0.0214882369730594
59 unbalanced_200_over:59 unbalanced_200_over:58 0.0210639313968206
60 unbalanced_200_over:60 unbalanced_200_over:59 0.00177040767989547
61 unbalanced_200_over:61 unbalanced_200_over:60 0.0282283016764341
62 unbalanced_200_over:62 unbalanced_200_over:61 0.0119644656177501
63 unbalanced_200_over:63 unbalanced_200_over:62 0.00950629482617894
64 unbalanced_200_over:64 unbalanced_200_over:63 0.0271800196266046
65 unbalanced_200_over:65 unbalanced_200_over:64 0.023664834624056
66 unbalanced_200_over:66 unbalanced_200_over:65 0.0268218014643846
67 s1:RESET_B unbalanced_200_over:66 0.0208455395579931
68 unbalanced_200_over:68 unbalanced_200_over:56 0.013477929568814
69 unbalanced_200_over:69 unbalanced_200_over:68 0.0206515570177533
70 unbalanced_200_over:70 unbalanced_200_over:69 0.029201462283973
71 unbalanced_200_over:71 unbalanced_200_over:70 0.0225115800085306
72 s2:CLK unbalanced_200_over:71 0.00361388259042969
73 s3:RESET_B unbalanced_200_over:71 0.0207170864559109
74 unbalanced_200_over:74 unbalanced_200_over:36 0.0242605228470316
75 unbalanced_200_over:75 unbalanced_200_over:74 0.0124581091448865
76 unbalanced_200_over:76 unbalanced_200_over:75 0.0291341712469452
77 unbalanced_200_over:77 unbalanced_200_over:76 0.0212776196564976
78 unbalanced_200_over:78 unbalanced_200_over:77 0.0273903032464276
79 unbalanced_200_over:79 unbalanced_200_over:78 0.015846921998292
80 s4:CLK unbalanced_200_over:79 0.0220516590475185
81 unbalanced_200_over:81 unbalanced_200_over:36 0.00719037526936259
82 unbalanced_200_over:82 unbalanced_200_over:81 0.0201002799490053
83 unbalanced_200_over:83 unbalanced_200_over:82 0.00211204233745523
84 unbalanced_200_over:84 unbalanced_200_over:83 0.0294474024854677
85 s5:D unbalanced_200_over:84 0.0188410496928742
86 s6:CLK unbalanced_200_over:84 0.00931083909373792
87 s7:RESET_B unbalanced_200_over:84 0.0279465270262907
88 unbalanced_200_over:88 unbalanced_200_over:29 0.010786424216487
89 unbalanced_200_over:89 unbalanced_200_over:88 0.0110550958706542
90 unbalanced_200_over:90 unbalanced_200_over:89 0.00974894037052663
91 unbalanced_200_over:91 unbalanced_200_over:90 0.00697631464658928
92 unbalanced_200_over:92 unbalanced_200_over:91 0.0242974057497504
93 s8:D unbalanced_200_over:92 0.0175055040182252
94 unbalanced_200_over:94 unbalanced_200_over:29 0.00319753148338641
95 unbalanced_200_over:95 unbalanced_200_over:94 0.0214767241778425
96 unbalanced_200_over:96 unbalanced_200_over:95 0.00534950647194074
97 unbalanced_200_over:97 unbalanced_200_over:96 0.0177621739359389
98 s9:RESET_B unbalanced_200_over:97 0.00387961876601517
99 unbalanced_200_over:99 unbalanced_200_over:19 0.0150993435575663
100 unbalanced_200_over:100 unbalanced_200_over:99 0.0107357308494114
101 unbalanced_200_over:101 unbalanced_200_over:100 0.027922462732195
102 unbalanced_200_over:102 unbalanced_200_over:101 0.0170442038821244
103 unbalanced_200_over:103 unbalanced_200_over:102 0.0268049669316529
104 unbalanced_200_over:104 unbalanced_200_over:103 0.0278261775336474
105 unbalanced_200_over:105 unbalanced_200_over:104 0.0262376357127546
106 unbalanced_200_over:106 unbalanced_200_over:105 0.0109201275084738
107 unbalanced_200_over:107 unbalanced_200_over:106 0.0260272479977754
108 unbalanced_200_over:108 unbalanced_200_over:107 0.028804882489743
109 unbalanced_200_over:109 unbalanced_200_over:108 0.0202067015071643
110 unbalanced_200_over:110 unbalanced_200_over:109 0.0252489756549433
111 unbalanced_200_over:111 unbalanced_200_over:110 0.0208759674330403
112 unbalanced_200_over:112 unbalanced_200_over:111 0.00883567678557888
113 unbalanced_200_over:113 unbalanced_200_over:112 0.0232732704596793
114 unbalanced_200_over:114 unbalanced_200_over:113 0.00486314784378577
115 unbalanced_200_over:115 unbalanced_200_over:114 0.00192285134887305
116 unbalanced_200_over:116 unbalanced_200_over:115 0.00435492301558639
117 unbalanced_200_over:117 unbalanced_200_over:116 0.0212282785800219
118 unbalanced_200_over:118 unbalanced_200_over:117 0.018653790479684
119 unbalanced_200_over:119 unbalanced_200_over:118 0.00368264464155734
120 unbalanced_200_over:120 unbalanced_200_over:119 0.00857227588936958
121 unbalanced_200_over:121 unbalanced_200_over:120 0.00507373670686564
122 unbalanced_200_over:122 unbalanced_200_over:121 0.026827188477086
123 unbalanced_200_over:123 unbalanced_200_over:122 0.0150264359636314
124 unbalanced_200_over:124 unbalanced_200_over:123 0.00147218544625487
125 unbalanced_200_over:125 unbalanced_200_over:124 0.0199846603011554
126 unbalanced_200_over:126 unbalanced_200_over:125 0.00739886840468666
127 unbalanced_200_over:127 unbalanced_200_over:126 0.0218306414803724
128 s10:CLK unbalanced_200_over:127 0.00123639028501236
129 s11:RESET_B unbalanced_200_over:127 0.0141879024568479
130 s12:D unbalanced_200_over:123 0.00914568813220562
131 s13:CLK unbalanced_200_over:123 0.0208561802639445
132 unbalanced_200_over:132 unbalanced_200_over:113 0.0290012571306368
133 unbalanced_200_over:133 unbalanced_200_over:132 0.0107103544016986
134 unbalanced_200_over:134 unbalanced_200_over:133 0.0171869880943678
135 s14:RESET_B unbalanced_200_over:134 0.00188297925302739
136 unbalanced_200_over:136 unbalanced_200_over:5 0.0223712565641506
137 unbalanced_200_over:137 unbalanced_200_over:136 0.00274148104409386
138 unbalanced_200_over:138 unbalanced_200_over:137 0.0109583000562813
139 unbalanced_200_over:139 unbalanced_200_over:138 0.0250524338831582
140 unbalanced_200_over:140 unbalanced_200_over:139 0.00402885578136603
141 unbalanced_200_over:141 unbalanced_200_over:140 0.0271910897441011
142 unbalanced_200_over:142 unbalanced_200_over:141 0.0164126839342498
143 unbalanced_200_over:143 unbalanced_200_over:142 0.0131967625282942
144 unbalanced_200_over:144 unbalanced_200_over:143 0.0241410554391664
145 unbalanced_200_over:145 unbalanced_200_over:144 0.00625059794990971
146 unbalanced_200_over:146 unbalanced_200_over:145 0.0096497153777809
147 unbalanced_200_over:147 unbalanced_200_over:146 0.0232199158058989
148 unbalanced_200_over:148 unbalanced_200_over:147 0.0205402380888921
149 unbalanced_200_over:149 unbalanced_200_over:148 0.0277670109759162
150 unbalanced_200_over:150 unbalanced_200_over:149 0.0114222165704025
151 unbalanced_200_over:151 unbalanced_200_over:150 0.00358589405380544
152 unbalanced_200_over:152 unbalanced_200_over:151 0.00482388172020731
153 unbalanced_200_over:153 unbalanced_200_over:152 0.0121233463752712
154 unbalanced_200_over:154 unbalanced_200_over:153 0.00525163082646493
155 unbalanced_200_over:155 unbalanced_200_over:154 0.0281938945973886
156 unbalanced_200_over:156 unbalanced_200_over:155 0.0252212836340988
157 unbalanced_200_over:157 unbalanced_200_over:156 0.00858405319392596
158 unbalanced_200_over:158 unbalanced_200_over:157 0.0114218046639584
159 unbalanced_200_over:159 unbalanced_200_over:158 0.0149505874644444
160 unbalanced_200_over:160 unbalanced_200_over:159 0.00325777113429634
161 unbalanced_200_over:161 unbalanced_200_over:160 0.0121457253616108
162 unbalanced_200_over:162 unbalanced_200_over:161 0.015053190831889
163 unbalanced_200_over:163 unbalanced_200_over:162 0.024201500189342
164 unbalanced_200_over:164 unbalanced_200_over:163 0.0257109645133171
165 unbalanced_200_over:165 unbalanced_200_over:164 0.0128555995946617
166 unbalanced_200_over:166 unbalanced_200_over:165 0.0122982685284155
167 unbalanced_200_over:167 unbalanced_200_over:166 0.0190470665995428
168 unbalanced_200_over:168 unbalanced_200_over:167 0.0134473937573773
169 unbalanced_200_over:169 unbalanced_200_over:168 0.00562137249827026
170 unbalanced_200_over:170 unbalanced_200_over:169 0.0243612331345364
171 unbalanced_200_over:171 unbalanced_200_over:170 0.0228960919767378
172 unbalanced_200_over:172 unbalanced_200_over:171 0.0182302565231773
173 unbalanced_200_over:173 unbalanced_200_over:172 0.0296573129849771
174 unbalanced_200_over:174 unbalanced_200_over:173 0.00407540472929128
175 unbalanced_200_over:175 unbalanced_200_over:174 0.00275050342553352
176 unbalanced_200_over:176 unbalanced_200_over:175 0.00793026564644315
177 unbalanced_200_over:177 unbalanced_200_over:176 0.0165184509776295
178 unbalanced_200_over:178 unbalanced_200_over:177 0.0216581826701586
179 unbalanced_200_over:179 unbalanced_200_over:178 0.0232403174269359
180 unbalanced_200_over:180 unbalanced_200_over:179 0.0235746662493413
181 unbalanced_200_over:181 unbalanced_200_over:180 0.00651646234545999
182 s15:D unbalanced_200_over:181 0.0150773844676023
183 s16:CLK unbalanced_200_over:181 0.0194366431660115
184 unbalanced_200_over:184 unbalanced_200_over:163 0.0231191014857646
185 unbalanced_200_over:185 unbalanced_200_over:184 0.00257805568522794
186 s17:D unbalanced_200_over:185 0.00501016761075885
187 unbalanced_200_over:187 unbalanced_200_over:163 0.00873374207659858
188 s18:D unbalanced_200_over:187 0.0200501591515535
189 unbalanced_200_over:189 unbalanced_200_over:153 0.00510536634422223
190 unbalanced_200_over:190 unbalanced_200_over:189 0.00986594050695515
191 unbalanced_200_over:191 unbalanced_200_over:190 0.00583432606050414
192 unbalanced_200_over:192 unbalanced_200_over:191 0.018418804000771
193 unbalanced_200_over:193 unbalanced_200_over:192 0.0249269042362527
194 unbalanced_200_over:194 unbalanced_200_over:193 0.0127567344437094
195 s19:RESET_B unbalanced_200_over:194 0.0155286207637896
196 unbalanced_200_over:196 unbalanced_200_over:153 0.0250511785141714
197 unbalanced_200_over:197 unbalanced_200_over:196 0.014122901046891
198 unbalanced_200_over:198 unbalanced_200_over:197 0.0283313137472821
199 s20:D unbalanced_200_over:198 0.0198952617716415
*END
