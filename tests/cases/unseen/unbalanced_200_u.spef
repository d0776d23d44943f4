*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_200_u"
*DATE "seed 900018"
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

*D_NET unbalanced_200_u 154.999999845

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:CLK I *D sg13g2_dfrbp_1
*I s5:RESET_B I *D sg13g2_dfrbp_1
*I s6:D I *D sg13g2_dfrbp_1
*I s7:D I *D sg13g2_dfrbp_1
*I s8:D I *D sg13g2_dfrbp_1
*I s9:CLK I *D sg13g2_dfrbp_1
*I s10:CLK I *D sg13g2_dfrbp_1
*I s11:D I *D sg13g2_dfrbp_1
*I s12:CLK I *D sg13g2_dfrbp_1
*I s13:D I *D sg13g2_dfrbp_1
*I s14:D I *D sg13g2_dfrbp_1
*I s15:RESET_B I *D sg13g2_dfrbp_1
*I s16:D I *D sg13g2_dfrbp_1
*I s17:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.866098381698425
2 unbalanced_200_u:1 0.103271528364711
3 unbalanced_200_u:2 1.10156918876113
4 unbalanced_200_u:3 1.5936339614847
5 unbalanced_200_u:4 1.0268325632948
6 unbalanced_200_u:5 1.0296075502966
7 unbalanced_200_u:6 1.13645451299971
8 unbalanced_200_u:7 0.470502633934117
9 unbalanced_200_u:8 0.473887883960299
10 unbalanced_200_u:9 0.344901888012601
11 unbalanced_200_u:10 0.0709832786954472
12 unbalanced_200_u:11 0.966772631005771
13 unbalanced_200_u:12 0.768817594345238
14 unbalanced_200_u:13 0.301862433789188
15 unbalanced_200_u:14 0.14372942029652
16 unbalanced_200_u:15 0.322533865223272
17 unbalanced_200_u:16 1.43986038395994
18 unbalanced_200_u:17 0.887299602245342
19 unbalanced_200_u:18 0.773882778025664
20 unbalanced_200_u:19 1.52121963160737
21 unbalanced_200_u:20 0.600336404497071
22 unbalanced_200_u:21 0.367048727652942
23 unbalanced_200_u:22 0.737475242131007
24 unbalanced_200_u:23 0.555007623299425
25 unbalanced_200_u:24 0.20880778800499
26 unbalanced_200_u:25 0.607954153916029
27 unbalanced_200_u:26 1.41338091169302
28 unbalanced_200_u:27 1.54894596630037
29 unbalanced_200_u:28 0.770038738572053
30 unbalanced_200_u:29 0.798757673324264
31 unbalanced_200_u:30 0.855340584552658
32 unbalanced_200_u:31 0.336314727721069
33 unbalanced_200_u:32 0.885780669359189
34 unbalanced_200_u:33 0.528418147071392
35 unbalanced_200_u:34 0.922383840813813
36 unbalanced_200_u:35 1.23040670031704
37 unbalanced_200_u:36 1.38647856032893
38 unbalanced_200_u:37 1.29297343094874
39 unbalanced_200_u:38 0.530726244849531
40 unbalanced_200_u:39 0.764502123182411
41 unbalanced_200_u:40 1.51035355615335
42 unbalanced_200_u:41 1.30840487299579
43 unbalanced_200_u:42 0.342682327336915
44 unbalanced_200_u:43 1.46507709385698
45 unbalanced_200_u:44 1.29137462282455
46 unbalanced_200_u:45 0.994374302339708
47 unbalanced_200_u:46 0.397890425030998
48 unbalanced_200_u:47 1.24344658822159
49 unbalanced_200_u:48 1.51718675387584
50 unbalanced_200_u:49 0.17695230136022
51 unbalanced_200_u:50 1.27166824375169
52 unbalanced_200_u:51 0.886713890320194
53 unbalanced_200_u:52 0.211761391531106
54 unbalanced_200_u:53 1.62192493895806
55 unbalanced_200_u:54 0.218460472550164
56 unbalanced_200_u:55 0.87669967031484
57 unbalanced_200_u:56 0.494073782318915
58 unbalanced_200_u:57 0.292927225171229
59 unbalanced_200_u:58 0.6375026393959
60 unbalanced_200_u:59 1.56139901231403
61 unbalanced_200_u:60 0.261710413273249
62 unbalanced_200_u:61 1.63329599136454
63 unbalanced_200_u:62 0.35807843959632
64 unbalanced_200_u:63 0.131857660394173
65 unbalanced_200_u:64 0.270745765929638
66 unbalanced_200_u:65 1.63180389925195
67 unbalanced_200_u:66 1.36923179757815
68 unbalanced_200_u:67 1.18489617167998
69 unbalanced_200_u:68 1.50199147529843
70 unbalanced_200_u:69 1.3410247694645
71 unbalanced_200_u:70 0.369440037206279
72 unbalanced_200_u:71 0.280755656798513
73 unbalanced_200_u:72 0.406272162866159
74 unbalanced_200_u:73 0.861915033385911
75 unbalanced_200_u:74 1.62195401850239
76 unbalanced_200_u:75 0.182863123831542
77 unbalanced_200_u:76 0.522797111650101
78 unbalanced_200_u:77 0.399648721634745
79 unbalanced_200_u:78 1.30964606719418
80 unbalanced_200_u:79 0.849087778048288
81 unbalanced_200_u:80 0.612354389977542
82 unbalanced_200_u:81 0.34369177641579
83 unbalanced_200_u:82 0.199611745014753
84 s1:CLK 0.113628904024651
85 unbalanced_200_u:84 1.26997930721919
86 s2:D 0.578371334397202
87 unbalanced_200_u:86 0.763673622541283
88 unbalanced_200_u:87 0.53969105047015
89 unbalanced_200_u:88 0.501336259431862
90 unbalanced_200_u:89 0.0969105135957956
91 unbalanced_200_u:90 0.614528095887073
92 s3:RESET_B 0.198681635027975
93 unbalanced_200_u:92 0.10494462243507
94 unbalanced_200_u:93 1.29706094642682
95 unbalanced_200_u:94 1.13477176617066
96 unbalanced_200_u:95 0.229074350488327
97 unbalanced_200_u:96 1.53548946063899
98 unbalanced_200_u:97 0.495091878904012
99 unbalanced_200_u:98 0.788350812577369
100 s4:CLK 1.19548571699866
101 unbalanced_200_u:100 0.859930343487626
102 unbalanced_200_u:101 0.432283533477787
103 unbalanced_200_u:102 1.45522028808969
104 unbalanced_200_u:103 0.525175971990168
105 unbalanced_200_u:104 0.133068430110572
106 s5:RESET_B 0.240748284751308
107 unbalanced_200_u:106 0.473268499348251
108 unbalanced_200_u:107 0.852084338375031
109 unbalanced_200_u:108 0.746165796120309
110 unbalanced_200_u:109 0.922605925643291
111 unbalanced_200_u:110 0.13052377970374
112 unbalanced_200_u:111 1.19940635741585
113 unbalanced_200_u:112 1.61030589130091
114 unbalanced_200_u:113 0.930739337130218
115 unbalanced_200_u:114 0.0439171002885716
116 unbalanced_200_u:115 1.39921187095515
117 unbalanced_200_u:116 1.26426316816033
118 s6:D 1.00105789423292
119 unbalanced_200_u:118 1.0301494552057
120 unbalanced_200_u:119 0.675075367425886
121 s7:D 1.13188996973539
122 unbalanced_200_u:121 1.03621574914243
123 unbalanced_200_u:122 0.299918088128586
124 unbalanced_200_u:123 0.550146561408755
125 unbalanced_200_u:124 1.20565201012481
126 unbalanced_200_u:125 0.412328808614133
127 unbalanced_200_u:126 1.20977567932171
128 unbalanced_200_u:127 1.25744635614049
129 unbalanced_200_u:128 1.46576356237774
130 unbalanced_200_u:129 1.44858041496781
131 unbalanced_200_u:130 0.635258974142513
132 unbalanced_200_u:131 0.0722640244455764
133 unbalanced_200_u:132 0.069211373500349
134 unbalanced_200_u:133 0.221760807285516
135 unbalanced_200_u:134 0.544654344288805
136 unbalanced_200_u:135 0.826831916199078
137 s8:D 0.459735626895382
138 s9:CLK 1.17623479787146
139 s10:CLK 1.57260454672998
140 unbalanced_200_u:139 1.18008629649031
141 unbalanced_200_u:140 0.932198892689331
142 unbalanced_200_u:141 1.01499841036812
143 unbalanced_200_u:142 0.931185709537631
144 unbalanced_200_u:143 0.838341880399645
145 unbalanced_200_u:144 1.54335807563186
146 s11:D 0.681798504000689
147 unbalanced_200_u:146 0.148717887557157
148 unbalanced_200_u:147 0.995854024567697
149 unbalanced_200_u:148 0.446916952617956
150 unbalanced_200_u:149 0.342442303055655
151 unbalanced_200_u:150 0.729276955593831
152 unbalanced_200_u:151 0.988783936558326
153 unbalanced_200_u:152 1.1565356476244
154 unbalanced_200_u:153 0.586243366374179
155 unbalanced_200_u:154 0.182727897550832
156 unbalanced_200_u:155 0.446832531827969
157 unbalanced_200_u:156 0.306001295300062
158 unbalanced_200_u:157 0.615327442120216
159 s12:CLK 0.210145175554458
160 unbalanced_200_u:159 0.644292207451751
161 unbalanced_200_u:160 0.765300608914805
162 unbalanced_200_u:161 0.975850941574332
163 unbalanced_200_u:162 0.197814073390334
164 unbalanced_200_u:163 1.43319803204604
165 unbalanced_200_u:164 1.41891778116142
166 unbalanced_200_u:165 0.314554818194385
167 unbalanced_200_u:166 0.623211721716532
168 unbalanced_200_u:167 0.605553912610855
169 unbalanced_200_u:168 0.559576547034236
170 unbalanced_200_u:169 0.597362354875784
171 unbalanced_200_u:170 0.223879079734515
172 unbalanced_200_u:171 0.0885098756363223
173 unbalanced_200_u:172 1.00264507510697
174 unbalanced_200_u:173 0.102040310482261
175 unbalanced_200_u:174 0.136447575844785
176 unbalanced_200_u:175 0.270163947101534
177 unbalanced_200_u:176 1.6197394797234
178 s13:D 0.211682260608925
179 s14:D 1.24556685578087
180 unbalanced_200_u:179 0.286610650914873
181 unbalanced_200_u:180 1.33080265564164
182 unbalanced_200_u:181 0.704410544215307
183 s15:RESET_B 0.0589013230771927
184 unbalanced_200_u:183 1.25380567144403
185 unbalanced_200_u:184 1.03482996877113
186 unbalanced_200_u:185 1.04258750115323
187 unbalanced_200_u:186 0.533461249015236
188 unbalanced_200_u:187 1.50867907138742
189 unbalanced_200_u:188 0.787885888840417
190 unbalanced_200_u:189 1.14908092823056
191 unbalanced_200_u:190 0.753109441803165
192 unbalanced_200_u:191 1.11556580806357
193 unbalanced_200_u:192 0.291658316745846
194 unbalanced_200_u:193 0.277578127125022
195 unbalanced_200_u:194 0.863119103749801
196 unbalanced_200_u:195 0.334740728926441
197 unbalanced_200_u:196 0.98222862017213
198 s16:D 1.28519881718909
199 unbalanced_200_u:198 0.702743598436104
200 s17:RESET_B 0.760027576402541

*RES
1 unbalanced_200_u:1 drv:Q 0.00923877779976305
2 unbalanced_200_u:2 unbalanced_200_u:1 0.0236178585812915
3 unbalanced_200_u:3 unbalanced_200_u:2 0.0175719536156676
4 unbalanced_200_u:4 unbalanced_200_u:3 0.028632589345017
5 unbalanced_200_u:5 unbalanced_200_u:4 0.0230023569561278
6 unbalanced_200_u:6 unbalanced_200_u:5 0.00924375792870039
7 unbalanced_200_u:7 unbalanced_200_u:6 0.0142479985136547
8 unbalanced_200_u:8 unbalanced_200_u:7 0.0115943876086833
9 unbalanced_200_u:9 unbalanced_200_u:8 0.0280794492597406
10 unbalanced_200_u:10 unbalanced_200_u:9 0.0220305908954499
11 unbalanced_200_u:11 unbalanced_200_u:10 0.0254670606727696
12 unbalanced_200_u:12 unbalanced_200_u:11 0.0280711975599502
13 unbalanced_200_u:13 unbalanced_200_u:12 0.00482670803435855
14 unbalanced_200_u:14 unbalanced_200_u:13 0.0175518109666891
15 unbalanced_200_u:15 unbalanced_200_u:14 0.0247757190072001
16 unbalanced_200_u:16 unbalanced_200_u:15 0.00480834589434839
17 unbalanced_200_u:17 unbalanced_200_u:16 0.00886421878177832
18 unbalanced_200_u:18 unbalanced_200_u:17 0.00105059669614454
19 unbalanced_200_u:19 unbalanced_200_u:18 0.00986507128363901
20 unbalanced_200_u:20 unbalanced_200_u:19 0.00578446928168765
21 unbalanced_200_u:21 unbalanced_200_u:20 0.00710129960256773
22 unbalanced_200_u:22 unbalanced_200_u:21 0.0222010009798304
23 unbalanced_200_u:23 unbalanced_200_u:22 0.0100811499351221
24 unbalanced_200_u:24 unbalanced_200_u:23 0.0018342729539427
25 unbalanced_200_u:25 unbalanced_200_u:24 0.00554441601558641
26 unbalanced_200_u:26 unbalanced_200_u:25 0.00674913194710303
27 unbalanced_200_u:27 unbalanced_200_u:26 0.0166123131515479
28 unbalanced_200_u:28 unbalanced_200_u:27 0.00521130921830848
29 unbalanced_200_u:29 unbalanced_200_u:28 0.0262310355019736
30 unbalanced_200_u:30 unbalanced_200_u:29 0.0134471717990762
31 unbalanced_200_u:31 unbalanced_200_u:30 0.00814898742682578
32 unbalanced_200_u:32 unbalanced_200_u:31 0.0107849510445844
33 unbalanced_200_u:33 unbalanced_200_u:32 0.0299556605573566
34 unbalanced_200_u:34 unbalanced_200_u:33 0.0205963747783688
35 unbalanced_200_u:35 unbalanced_200_u:34 0.0209029109274764
36 unbalanced_200_u:36 unbalanced_200_u:35 0.00444557878048852
37 unbalanced_200_u:37 unbalanced_200_u:36 0.0152478495404404
38 unbalanced_200_u:38 unbalanced_200_u:37 0.00864649185695505
39 unbalanced_200_u:39 unbalanced_200_u:38 0.0219030833365535
40 unbalanced_200_u:40 unbalanced_200_u:39 0.022751812670695
41 unbalanced_200_u:41 unbalanced_200_u:40 0.0232241099829877
42 unbalanced_200_u:42 unbalanced_200_u:41 0.00745977478260238
43 unbalanced_200_u:43 unbalanced_200_u:42 0.0215974150755065
44 unbalanced_200_u:44 unbalanced_200_u:43 0.00408293553798085
45 unbalanced_200_u:45 unbalanced_200_u:44 0.0193647198008846
46 unbalanced_200_u:46 unbalanced_200_u:45 0.00280181406528494
47 unbalanced_200_u:47 unbalanced_200_u:46 0.016432886606083
48 unbalanced_200_u:48 unbalanced_200_u:47 0.0199071099633645
49 unbalanced_200_u:49 unbalanced_200_u:48 0.00343177160408267
50 unbalanced_200_u:50 unbalanced_200_u:49 0.0259477947512614
51 unbalanced_200_u:51 unbalanced_200_u:50 0.0170066281686117
52 unbalanced_200_u:52 unbalanced_200_u:51 0.0243351710512915
53 unbalanced_200_u:53 unbalanced_200_u:52 0.0165194920444157
54 unbalanced_200_u:54 unbalanced_200_u:53 0.00487520719481926
55 unbalanced_200_u:55 unbalanced_200_u:54 0.0162734281843117
56 unbalanced_200_u:56 unbalanced_200_u:55 0.00758786976555078
57 unbalanced_200_u:57 unbalanced_200_u:56 0.00683523894040305
58 unbalanced_200_u:58 unbalanced_200_u:57 0.00651014979312778
59 unbalanced_200_u:59 unbalanced_200_u:58 0.010539603105613
60 unbalanced_200_u:60 unbalanced_200_u:59 0.0218263861312457
61 unbalanced_200_u:61 unbalanced_200_u:60 0.00315071325147225
62 unbalanced_200_u:62 unbalanced_200_u:61 0.0109476586777907
63 unbalanced_200_u:63 unbalanced_200_u:62 0.0195651315664803
64 unbalanced_200_u:64 unbalanced_200_u:63 0.00608960426072832
65 unbalanced_200_u:65 unbalanced_200_u:64 0.018544426350334
66 unbalanced_200_u:66 unbalanced_200_u:65 0.0147763378854274
67 unbalanced_200_u:67 unbalanced_200_u:66 0.0169636789293439
68 unbalanced_200_u:68 unbalanced_200_u:67 0.0192046046717628
69 unbalanced_200_u:69 unbalanced_200_u:68 0.012148741985605
70 unbalanced_200_u:70 unbalanced_200_u:69 0.0112456100815741
71 unbalanced_200_u:71 unbalanced_200_u:70 0.0249014450181344
72 unbalanced_200_u:72 unbalanced_200_u:71 0.0116113009200438
73 unbalanced_200_u:73 unbalanced_200_u:72 0.0145320817864691
74 unbalanced_200_u:74 unbalanced_200_u:73 0.0238178170515339
75 unbalanced_200_u:75 unbalanced_200_u:74 0.0113094329248644
76 unbalanced_200_u:76 unbalanced_200_u:75 0.0201420979023855
77 unbalanced_200_u:77 unbalanced_200_u:76 0.0148883841266895
78 unbalanced_200_u:78 unbalanced_200_u:77 0.00900451568152266
79 unbalanced_200_u:79 unbalanced_200_u:78 0.0163152430970595
80 unbalanced_200_u:80 unbalanced_200_u:79 0.0210461924859865
81 unbalanced_200_u:81 unbalanced_200_u:80 0.00984417770671521
82 unbalanced_200_u:82 unbalanced_200_u:81 0.0153777295589557
83 s1:CLK unbalanced_200_u:82 0.0251671799432954
84 unbalanced_200_u:84 unbalanced_200_u:82 0.0220024789990887
85 s2:D unbalanced_200_u:84 0.0291193740749442
86 unbalanced_200_u:86 unbalanced_200_u:73 0.00568837584327614
87 unbalanced_200_u:87 unbalanced_200_u:86 0.0139717413501855
88 unbalanced_200_u:88 unbalanced_200_u:87 0.00884404345678698
89 unbalanced_200_u:89 unbalanced_200_u:88 0.0205146894685629
90 unbalanced_200_u:90 unbalanced_200_u:89 0.0115830364743571
91 s3:RESET_B unbalanced_200_u:90 0.028052005155715
92 unbalanced_200_u:92 unbalanced_200_u:62 0.0281295066531135
93 unbalanced_200_u:93 unbalanced_200_u:92 0.0205327901564558
94 unbalanced_200_u:94 unbalanced_200_u:93 0.0298425351927601
95 unbalanced_200_u:95 unbalanced_200_u:94 0.0174773727926926
96 unbalanced_200_u:96 unbalanced_200_u:95 0.0175666456738863
97 unbalanced_200_u:97 unbalanced_200_u:96 0.010080307826918
98 unbalanced_200_u:98 unbalanced_200_u:97 0.0253836905296382
99 s4:CLK unbalanced_200_u:98 0.00341102818031395
100 unbalanced_200_u:100 unbalanced_200_u:62 0.0112950971987655
101 unbalanced_200_u:101 unbalanced_200_u:100 0.0299469230272824
102 unbalanced_200_u:102 unbalanced_200_u:101 0.0235791783383877
103 unbalanced_200_u:103 unbalanced_200_u:102 0.0138061733428211
104 unbalanced_200_u:104 unbalanced_200_u:103 0.00877918292734757
105 s5:RESET_B unbalanced_200_u:104 0.0165603309942651
106 unbalanced_200_u:106 unbalanced_200_u:42 0.011828056131834
107 unbalanced_200_u:107 unbalanced_200_u:106 0.00128576231163902
108 unbalanced_200_u:108 unbalanced_200_u:107 0.0289386254254914
109 unbalanced_200_u:109 unbalanced_200_u:108 0.0111647964876275
110 unbalanced_200_u:110 unbalanced_200_u:109 0.00203356263603235
111 unbalanced_200_u:111 unbalanced_200_u:110 0.0207987305971692
112 unbalanced_200_u:112 unbalanced_200_u:111 0.0252730542079496
113 unbalanced_200_u:113 unbalanced_200_u:112 0.0214506827025434
114 unbalanced_200_u:114 unbalanced_200_u:113 0.0204678218927647
115 unbalanced_200_u:115 unbalanced_200_u:114 0.00355131071135775
116 unbalanced_200_u:116 unbalanced_200_u:115 0.0187165107199889
117 s6:D unbalanced_200_u:116 0.00307771658173144
118 unbalanced_200_u:118 unbalanced_200_u:111 0.0153369687378281
119 unbalanced_200_u:119 unbalanced_200_u:118 0.0221062617964841
120 s7:D unbalanced_200_u:119 0.00882978240354148
121 unbalanced_200_u:121 unbalanced_200_u:42 0.00428663634149529
122 unbalanced_200_u:122 unbalanced_200_u:121 0.0116341607864902
123 unbalanced_200_u:123 unbalanced_200_u:122 0.00166684085048289
124 unbalanced_200_u:124 unbalanced_200_u:123 0.0274599909003388
125 unbalanced_200_u:125 unbalanced_200_u:124 0.00574294818819254
126 unbalanced_200_u:126 unbalanced_200_u:125 0.0135201815886568
127 unbalanced_200_u:127 unbalanced_200_u:126 0.0186945021501004
128 unbalanced_200_u:128 unbalanced_200_u:127 0.00245359332851069
129 unbalanced_200_u:129 unbalanced_200_u:128 0.0281369306744757
130 unbalanced_200_u:130 unbalanced_200_u:129 0.0182828376967252
131 unbalanced_200_u:131 unbalanced_200_u:130 0.0268005424064754
132 unbalanced_200_u:132 unbalanced_200_u:131 0.0176289039083639
133 unbalanced_200_u:133 unbalanced_200_u:132 0.0239933742036759
134 unbalanced_200_u:134 unbalanced_200_u:133 0.00300198732873751
135 unbalanced_200_u:135 unbalanced_200_u:134 0.00416488736962706
136 s8:D unbalanced_200_u:135 0.0104622047273079
137 s9:CLK unbalanced_200_u:131 0.0286531092033548
138 s10:CLK unbalanced_200_u:131 0.0228057552558277
139 unbalanced_200_u:139 unbalanced_200_u:36 0.0284788196520918
140 unbalanced_200_u:140 unbalanced_200_u:139 0.00741784587416555
141 unbalanced_200_u:141 unbalanced_200_u:140 0.0199825462030704
142 unbalanced_200_u:142 unbalanced_200_u:141 0.0105808048275249
143 unbalanced_200_u:143 unbalanced_200_u:142 0.00418752663461164
144 unbalanced_200_u:144 unbalanced_200_u:143 0.00676981011149058
145 s11:D unbalanced_200_u:144 0.0177999357110038
146 unbalanced_200_u:146 unbalanced_200_u:36 0.017036377251834
147 unbalanced_200_u:147 unbalanced_200_u:146 0.0194104333061746
148 unbalanced_200_u:148 unbalanced_200_u:147 0.0265532133414676
149 unbalanced_200_u:149 unbalanced_200_u:148 0.0209761990909309
150 unbalanced_200_u:150 unbalanced_200_u:149 0.0282501711093993
151 unbalanced_200_u:151 unbalanced_200_u:150 0.0243606120407409
152 unbalanced_200_u:152 unbalanced_200_u:151 0.0200368730988745
153 unbalanced_200_u:153 unbalanced_200_u:152 0.0119770627724164
154 unbalanced_200_u:154 unbalanced_200_u:153 0.0296495171362776
155 unbalanced_200_u:155 unbalanced_200_u:154 0.0113838111047387
156 unbalanced_200_u:156 unbalanced_200_u:155 0.0024839620745688
157 unbalanced_200_u:157 unbalanced_200_u:156 0.00831930817504237
158 s12:CLK unbalanced_200_u:157 0.00340244730351061
159 unbalanced_200_u:159 unbalanced_200_u:18 0.00399471104650371
160 unbalanced_200_u:160 unbalanced_200_u:159 0.00745639182692262
161 unbalanced_200_u:161 unbalanced_200_u:160 0.00311991156191242
162 unbalanced_200_u:162 unbalanced_200_u:161 0.00224557156159271
163 unbalanced_200_u:163 unbalanced_200_u:162 0.0102101338249872
164 unbalanced_200_u:164 unbalanced_200_u:163 0.0120679263430378
165 unbalanced_200_u:165 unbalanced_200_u:164 0.00515283268773682
166 unbalanced_200_u:166 unbalanced_200_u:165 0.011461879403183
167 unbalanced_200_u:167 unbalanced_200_u:166 0.0146872963411148
168 unbalanced_200_u:168 unbalanced_200_u:167 0.0166839307607469
169 unbalanced_200_u:169 unbalanced_200_u:168 0.00340245865890251
170 unbalanced_200_u:170 unbalanced_200_u:169 0.026063170540392
171 unbalanced_200_u:171 unbalanced_200_u:170 0.011460572209045
172 unbalanced_200_u:172 unbalanced_200_u:171 0.0181772966710349
173 unbalanced_200_u:173 unbalanced_200_u:172 0.00241418603588627
174 unbalanced_200_u:174 unbalanced_200_u:173 0.0284556504374363
175 unbalanced_200_u:175 unbalanced_200_u:174 0.0281907839904849
176 unbalanced_200_u:176 unbalanced_200_u:175 0.00899804256426846
177 s13:D unbalanced_200_u:176 0.0239192028175544
178 s14:D unbalanced_200_u:176 0.0292294997416997
179 unbalanced_200_u:179 unbalanced_200_u:165 0.0272943111431939
180 unbalanced_200_u:180 unbalanced_200_u:179 0.00976634954664688
181 unbalanced_200_u:181 unbalanced_200_u:180 0.0239564420355979
182 s15:RESET_B unbalanced_200_u:181 0.0105111102624161
183 unbalanced_200_u:183 unbalanced_200_u:18 0.00142398394328693
184 unbalanced_200_u:184 unbalanced_200_u:183 0.00574148833794572
185 unbalanced_200_u:185 unbalanced_200_u:184 0.0251445689807653
186 unbalanced_200_u:186 unbalanced_200_u:185 0.0195520043232568
187 unbalanced_200_u:187 unbalanced_200_u:186 0.0140375563206791
188 unbalanced_200_u:188 unbalanced_200_u:187 0.0100383100348742
189 unbalanced_200_u:189 unbalanced_200_u:188 0.0138569572289987
190 unbalanced_200_u:190 unbalanced_200_u:189 0.0230608105845397
191 unbalanced_200_u:191 unbalanced_200_u:190 0.00768844498952209
192 unbalanced_200_u:192 unbalanced_200_u:191 0.0101700112735835
193 unbalanced_200_u:193 unbalanced_200_u:192 0.0276039415221336
194 unbalanced_200_u:194 unbalanced_200_u:193 0.0227540040144034
195 unbalanced_200_u:195 unbalanced_200_u:194 0.021874661285586
196 unbalanced_200_u:196 unbalanced_200_u:195 0.0253558138301622
197 s16:D unbalanced_200_u:196 0.00219816185130977
198 unbalanced_200_u:198 unbalanced_200_u:190 0.0125794159736306
199 s17:RESET_B unbalanced_200_u:198 0.0146519505095237
*END
