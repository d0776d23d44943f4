*SPEF "IEEE 1481-1998"
*DESIGN "chain_200_c"
*DATE "seed 1018"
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
*1 chain_200_c
*2 drv
*3 s1

*D_NET *1 0.210815342906627

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.00108183128943698
2 *1:1 0.00112223372847233
3 *1:2 0.00111275918143866
4 *1:3 0.000851202971035324
5 *1:4 0.000922945732639957
6 *1:5 0.00156179333062515
7 *1:6 0.00156891847626836
8 *1:7 0.00194119949111677
9 *1:8 0.000341320109676331
10 *1:9 0.0013831721737311
11 *1:10 0.000913459989843655
12 *1:11 0.00170893009707327
13 *1:12 0.000997988730381728
14 *1:13 0.00167640883362569
15 *1:14 0.0019866676109829
16 *1:15 0.000915683804477029
17 *1:16 0.00171034435819642
18 *1:17 0.000189822459664683
19 *1:18 0.000752703524492918
20 *1:19 0.00172237623736095
21 *1:20 0.000297959705409371
22 *1:21 0.00197403276122476
23 *1:22 0.00136280098875685
24 *1:23 0.00186724238482576
25 *1:24 0.000229360447115401
26 *1:25 0.000278584879870459
27 *1:26 0.00043127676401
28 *1:27 0.000721755969037964
29 *1:28 0.000692744443459622
30 *1:29 0.0014413279034944
31 *1:30 0.000615153991262193
32 *1:31 0.00124470889321906
33 *1:32 0.0013371380742305
34 *1:33 0.00170973096310524
35 *1:34 0.000514980656736035
36 *1:35 0.00114035915959121
37 *1:36 0.000111957627440089
38 *1:37 0.0015979936178521
39 *1:38 0.00069143509578502
40 *1:39 0.000552824817161739
41 *1:40 0.000667733128488385
42 *1:41 0.000333543385378262
43 *1:42 0.000878950639775848
44 *1:43 0.000645279323613814
45 *1:44 0.00113525810835197
46 *1:45 0.000515281931060464
47 *1:46 0.00132458050747229
48 *1:47 0.000946023647338284
49 *1:48 0.00139393981295632
50 *1:49 0.00177014831549001
51 *1:50 0.00100442498584729
52 *1:51 6.2381456652787e-05
53 *1:52 0.00158150036395433
54 *1:53 0.000864288445543415
55 *1:54 0.000259518664189056
56 *1:55 0.0013893726175652
57 *1:56 0.00041513562323522
58 *1:57 0.00127888802049492
59 *1:58 0.00155302138785432
60 *1:59 0.000649007226297956
61 *1:60 0.000485293513946145
62 *1:61 0.00173988609172414
63 *1:62 0.000668050190693428
64 *1:63 0.00168051635017875
65 *1:64 0.00141759004538838
66 *1:65 0.000834908797544543
67 *1:66 0.00157004678303153
68 *1:67 0.000176336798650499
69 *1:68 0.000801564449523217
70 *1:69 0.00173573041313969
71 *1:70 0.00169430457311517
72 *1:71 0.00132256370404723
73 *1:72 0.000937420056382518
74 *1:73 0.0011549803603111
75 *1:74 0.00173646589033782
76 *1:75 0.00104549589882402
77 *1:76 0.00168232652093671
78 *1:77 0.00041269753812097
79 *1:78 0.00100464488918688
80 *1:79 0.000250101871660923
81 *1:80 0.000810515196133504
82 *1:81 0.00178957426966628
83 *1:82 0.00127469794444626
84 *1:83 0.00161036172657617
85 *1:84 0.00189617626314117
86 *1:85 0.00144700462217815
87 *1:86 0.000948273823098817
88 *1:87 0.00115109427541454
89 *1:88 0.00116546258163601
90 *1:89 0.000568418832232268
91 *1:90 0.000733294686593594
92 *1:91 0.00180280781138004
93 *1:92 0.00154061307781276
94 *1:93 0.00192134660980899
95 *1:94 0.00134010016984109
96 *1:95 0.00100832113070307
97 *1:96 0.000780172610969505
98 *1:97 0.000276502734758703
99 *1:98 0.000580541478217842
100 *1:99 0.00165554181597145
101 *1:100 0.00107184572789574
102 *1:101 0.000194066237393225
103 *1:102 0.00147992369393888
104 *1:103 0.00138606685603052
105 *1:104 0.00161716652612947
106 *1:105 0.00123519796175458
107 *1:106 6.05739815354946e-05
108 *1:107 0.00128304737161698
109 *1:108 0.00190611550619058
110 *1:109 0.0001966405914
111 *1:110 0.00185953417007637
112 *1:111 0.00151799567569103
113 *1:112 0.00145288568909672
114 *1:113 0.00132189670142175
115 *1:114 0.000730920370131397
116 *1:115 0.00167322243707798
117 *1:116 0.0004285878156409
118 *1:117 0.00099446216954268
119 *1:118 0.000710050526762187
120 *1:119 0.000267256345816533
121 *1:120 0.00071868184687508
122 *1:121 0.00123633927271517
123 *1:122 0.00168884978153459
124 *1:123 0.00192991738601324
125 *1:124 0.00193356608622872
126 *1:125 0.00189295114766246
127 *1:126 9.940526312299e-05
128 *1:127 0.00124043145159118
129 *1:128 0.00180156862312269
130 *1:129 0.00121216563156218
131 *1:130 0.000973901623301539
132 *1:131 0.000527180162646484
133 *1:132 0.00199629705097091
134 *1:133 0.0019501397437819
135 *1:134 0.000926294633259144
136 *1:135 0.000675025848021762
137 *1:136 0.000473833901616713
138 *1:137 0.00104060536724151
139 *1:138 0.0012409956020627
140 *1:139 0.00147857174495031
141 *1:140 0.00131007696899656
142 *1:141 0.000301916992197063
143 *1:142 0.00160619967598284
144 *1:143 9.34836271228411e-05
145 *1:144 0.000433284579967402
146 *1:145 0.0017964527187826
147 *1:146 0.00178365098515535
148 *1:147 0.00100168503902437
149 *1:148 0.00047610237746047
150 *1:149 0.000307923984903632
151 *1:150 0.000990418562665283
152 *1:151 0.000728093785104722
153 *1:152 0.000303270660438635
154 *1:153 0.000863551432887263
155 *1:154 0.00024259135608902
156 *1:155 0.000498204617149926
157 *1:156 0.00174199288404604
158 *1:157 0.00187509775746212
159 *1:158 0.000471886817595695
160 *1:159 0.00138583739240034
161 *1:160 0.00162219936290683
162 *1:161 0.0010072066849382
163 *1:162 0.000922486375597275
164 *1:163 0.000948325034024423
165 *1:164 0.00198535911815821
166 *1:165 6.36588415740204e-05
167 *1:166 0.000970968029851454
168 *1:167 0.000875016858069267
169 *1:168 0.000807320374987312
170 *1:169 0.000912541893959118
171 *1:170 0.000332490572972906
172 *1:171 0.000910324028926484
173 *1:172 0.00097682037169389
174 *1:173 0.000268394290097538
175 *1:174 0.00132895346044255
176 *1:175 0.00165214742337776
177 *1:176 0.000981758498431992
178 *1:177 0.000964052956567066
179 *1:178 0.00115006072540199
180 *1:179 0.000341809164976604
181 *1:180 0.000468316741640371
182 *1:181 0.000330576795316588
183 *1:182 0.000295967409315874
184 *1:183 0.000647238371690342
185 *1:184 0.000230802994816536
186 *1:185 0.00145077715778382
187 *1:186 0.00167541005526904
188 *1:187 0.000558583566994635
189 *1:188 0.000807910280891229
190 *1:189 0.0018277954093578
191 *1:190 0.00181547755159617
192 *1:191 0.00163936105748771
193 *1:192 0.000930974679315028
194 *1:193 0.00159719167977797
195 *1:194 0.000918808614095756
196 *1:195 0.000873201222743632
197 *1:196 0.00134413459633621
198 *1:197 0.000608873026213534
199 *1:198 0.000482409381269683
200 *3:RESET_B 5.85822458921215e-05

*RES
1 *1:1 *2:Q 9.69187399473156
2 *1:2 *1:1 14.917741379889
3 *1:3 *1:2 8.90677775252889
4 *1:4 *1:3 12.4085557612129
5 *1:5 *1:4 2.36930543957496
6 *1:6 *1:5 19.8882253663729
7 *1:7 *1:6 6.36236486931966
8 *1:8 *1:7 24.7029829019392
9 *1:9 *1:8 20.0413994275359
10 *1:10 *1:9 14.6952549512689
11 *1:11 *1:10 6.2770169706967
12 *1:12 *1:11 22.9672311646214
13 *1:13 *1:12 13.495622340262
14 *1:14 *1:13 20.0843685356705
15 *1:15 *1:14 23.4291910659268
16 *1:16 *1:15 1.26875752168423
17 *1:17 *1:16 22.395658025682
18 *1:18 *1:17 20.1175997518229
19 *1:19 *1:18 19.8503018845738
20 *1:20 *1:19 22.6790679898212
21 *1:21 *1:20 19.0339624493007
22 *1:22 *1:21 28.9221136690836
23 *1:23 *1:22 10.7130129725637
24 *1:24 *1:23 9.30568494657854
25 *1:25 *1:24 6.1242109390719
26 *1:26 *1:25 9.78954276935945
27 *1:27 *1:26 5.7000352506616
28 *1:28 *1:27 5.51512748269287
29 *1:29 *1:28 26.3548310604893
30 *1:30 *1:29 24.9112357425675
31 *1:31 *1:30 2.30968368172876
32 *1:32 *1:31 3.26506582826765
33 *1:33 *1:32 5.73243991617619
34 *1:34 *1:33 12.7766479522149
35 *1:35 *1:34 8.09495642493574
36 *1:36 *1:35 7.98001544900376
37 *1:37 *1:36 3.08846225430889
38 *1:38 *1:37 15.2867198462248
39 *1:39 *1:38 9.82621099360928
40 *1:40 *1:39 13.9050289912738
41 *1:41 *1:40 20.8504919029642
42 *1:42 *1:41 29.5773144656143
43 *1:43 *1:42 28.7102248511371
44 *1:44 *1:43 19.8536162783876
45 *1:45 *1:44 15.7024806705205
46 *1:46 *1:45 15.0963930114156
47 *1:47 *1:46 16.1741414866091
48 *1:48 *1:47 6.95383982990995
49 *1:49 *1:48 23.9174699519043
50 *1:50 *1:49 22.0462478901141
51 *1:51 *1:50 29.4906863852665
52 *1:52 *1:51 5.45976792588022
53 *1:53 *1:52 9.9529220850863
54 *1:54 *1:53 19.603905442649
55 *1:55 *1:54 7.64964985482829
56 *1:56 *1:55 20.6067678648904
57 *1:57 *1:56 10.5242636841646
58 *1:58 *1:57 28.9114960714924
59 *1:59 *1:58 18.108094742799
60 *1:60 *1:59 29.6840574338624
61 *1:61 *1:60 17.8181918672998
62 *1:62 *1:61 2.55164589516735
63 *1:63 *1:62 4.21837275205872
64 *1:64 *1:63 21.8798324888306
65 *1:65 *1:64 3.23158796182461
66 *1:66 *1:65 15.9724465266438
67 *1:67 *1:66 21.154164456485
68 *1:68 *1:67 25.7905418751315
69 *1:69 *1:68 14.6999063253947
70 *1:70 *1:69 27.1179585223514
71 *1:71 *1:70 23.9743332062499
72 *1:72 *1:71 26.8794927107869
73 *1:73 *1:72 8.14438954156279
74 *1:74 *1:73 29.1612269326675
75 *1:75 *1:74 2.32286613317405
76 *1:76 *1:75 17.150086772891
77 *1:77 *1:76 12.2387842317056
78 *1:78 *1:77 16.1069553009655
79 *1:79 *1:78 12.4728355060074
80 *1:80 *1:79 28.1852127581248
81 *1:81 *1:80 17.8319071410677
82 *1:82 *1:81 24.7391080986502
83 *1:83 *1:82 15.660548197852
84 *1:84 *1:83 28.1865763554849
85 *1:85 *1:84 9.02655921482864
86 *1:86 *1:85 9.17219308781714
87 *1:87 *1:86 1.48798449278235
88 *1:88 *1:87 20.0743677850302
89 *1:89 *1:88 28.6618040020427
90 *1:90 *1:89 18.238010234332
91 *1:91 *1:90 27.3470408011918
92 *1:92 *1:91 25.9385664013015
93 *1:93 *1:92 7.09109829448233
94 *1:94 *1:93 4.53302059116176
95 *1:95 *1:94 1.80803571887724
96 *1:96 *1:95 29.2046290617238
97 *1:97 *1:96 3.93051148310936
98 *1:98 *1:97 9.97964723008491
99 *1:99 *1:98 1.08941847292085
100 *1:100 *1:99 16.395336760008
101 *1:101 *1:100 20.9748599443967
102 *1:102 *1:101 15.1579990508223
103 *1:103 *1:102 19.8831821858202
104 *1:104 *1:103 29.8370858826649
105 *1:105 *1:104 23.6855847691048
106 *1:106 *1:105 17.7304024146244
107 *1:107 *1:106 26.7928894475726
108 *1:108 *1:107 8.41031550412671
109 *1:109 *1:108 29.47109288006
110 *1:110 *1:109 9.22818444595746
111 *1:111 *1:110 21.7159188797836
112 *1:112 *1:111 10.5631252879027
113 *1:113 *1:112 25.9641307818374
114 *1:114 *1:113 15.275908149641
115 *1:115 *1:114 15.6861958427981
116 *1:116 *1:115 29.5894511771795
117 *1:117 *1:116 19.0166335871597
118 *1:118 *1:117 20.7541669336597
119 *1:119 *1:118 24.3408180921849
120 *1:120 *1:119 23.2475602600739
121 *1:121 *1:120 1.64442063387042
122 *1:122 *1:121 23.6401191046572
123 *1:123 *1:122 15.7653338560409
124 *1:124 *1:123 25.6099998232615
125 *1:125 *1:124 20.3073391421328
126 *1:126 *1:125 9.79480053526765
127 *1:127 *1:126 26.5249177575703
128 *1:128 *1:127 27.8167536076319
129 *1:129 *1:128 29.5879300811943
130 *1:130 *1:129 23.3941952627225
131 *1:131 *1:130 22.1560649864475
132 *1:132 *1:131 8.10164063297347
133 *1:133 *1:132 24.8735920002078
134 *1:134 *1:133 9.51108306152794
135 *1:135 *1:134 16.055735655404
136 *1:136 *1:135 16.4647992653782
137 *1:137 *1:136 3.87110622954862
138 *1:138 *1:137 17.671590651912
139 *1:139 *1:138 22.4872578968157
140 *1:140 *1:139 12.8317584541356
141 *1:141 *1:140 3.24089232139696
142 *1:142 *1:141 7.61478066454005
143 *1:143 *1:142 16.2440788170463
144 *1:144 *1:143 20.2939078940778
145 *1:145 *1:144 29.9859581156819
146 *1:146 *1:145 22.2269398081926
147 *1:147 *1:146 2.70898743658983
148 *1:148 *1:147 24.3259317348507
149 *1:149 *1:148 25.1769908941047
150 *1:150 *1:149 15.3470971240588
151 *1:151 *1:150 20.6953554037363
152 *1:152 *1:151 3.49042072050442
153 *1:153 *1:152 15.4444886008685
154 *1:154 *1:153 7.29679163316667
155 *1:155 *1:154 5.58662259307988
156 *1:156 *1:155 27.0450673219674
157 *1:157 *1:156 4.16539452740958
158 *1:158 *1:157 18.2837886230576
159 *1:159 *1:158 9.53079273316967
160 *1:160 *1:159 20.0008748230358
161 *1:161 *1:160 22.7470730880869
162 *1:162 *1:161 19.7516677492237
163 *1:163 *1:162 9.43835864646984
164 *1:164 *1:163 6.97896739607709
165 *1:165 *1:164 10.7141369729955
166 *1:166 *1:165 26.461373821042
167 *1:167 *1:166 27.3198596104693
168 *1:168 *1:167 8.57624374885379
169 *1:169 *1:168 6.17577288432954
170 *1:170 *1:169 28.2941819451214
171 *1:171 *1:170 18.3158618774433
172 *1:172 *1:171 1.07364556339333
173 *1:173 *1:172 24.0440232654128
174 *1:174 *1:173 25.3960101891578
175 *1:175 *1:174 11.4589775370511
176 *1:176 *1:175 10.2911445976317
177 *1:177 *1:176 6.92177101958707
178 *1:178 *1:177 2.81386902748053
179 *1:179 *1:178 22.6020793896401
180 *1:180 *1:179 21.2522868914885
181 *1:181 *1:180 3.44967595541779
182 *1:182 *1:181 15.4777864414358
183 *1:183 *1:182 4.23786119898705
184 *1:184 *1:183 4.15446992409109
185 *1:185 *1:184 15.4540482237117
186 *1:186 *1:185 19.6538972174422
187 *1:187 *1:186 23.8781481618728
188 *1:188 *1:187 27.3518470701503
189 *1:189 *1:188 15.3895702334662
190 *1:190 *1:189 16.9245836558754
191 *1:191 *1:190 10.3175761047485
192 *1:192 *1:191 2.14703543179601
193 *1:193 *1:192 12.5823813590396
194 *1:194 *1:193 3.7035536195417
195 *1:195 *1:194 21.1880155895216
196 *1:196 *1:195 10.0831272902186
197 *1:197 *1:196 2.82042308099177
198 *1:198 *1:197 10.0432743791219
199 *3:RESET_B *1:198 12.1988587999357
*END
