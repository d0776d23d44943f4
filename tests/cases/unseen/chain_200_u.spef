*SPEF "IEEE 1481-1998"
*DESIGN "chain_200_u"
*DATE "seed 900006"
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

*D_NET chain_200_u 210.878082778278

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.353187739693267
2 chain_200_u:1 1.86531125897506
3 chain_200_u:2 1.79599458332519
4 chain_200_u:3 1.85356063160574
5 chain_200_u:4 0.789147595561376
6 chain_200_u:5 1.70885579923427
7 chain_200_u:6 0.849033381042145
8 chain_200_u:7 1.13915500785292
9 chain_200_u:8 1.58818280373942
10 chain_200_u:9 1.68913169140524
11 chain_200_u:10 1.34835613141679
12 chain_200_u:11 1.86419085933707
13 chain_200_u:12 1.77305878007465
14 chain_200_u:13 0.635952532637749
15 chain_200_u:14 0.669873482319131
16 chain_200_u:15 0.859861741069326
17 chain_200_u:16 1.71014717020876
18 chain_200_u:17 1.73263773355136
19 chain_200_u:18 1.55958040337854
20 chain_200_u:19 1.94464800237617
21 chain_200_u:20 0.585284223065492
22 chain_200_u:21 1.50417955630499
23 chain_200_u:22 0.275386721317648
24 chain_200_u:23 0.529553079699367
25 chain_200_u:24 0.838301224366081
26 chain_200_u:25 1.38495887465762
27 chain_200_u:26 1.73327112286282
28 chain_200_u:27 0.170354316644996
29 chain_200_u:28 1.89390970499257
30 chain_200_u:29 1.61809081821748
31 chain_200_u:30 1.74151268526024
32 chain_200_u:31 1.38388123698142
33 chain_200_u:32 0.1679939229949
34 chain_200_u:33 0.96489598921081
35 chain_200_u:34 0.17927908148789
36 chain_200_u:35 0.383161434268163
37 chain_200_u:36 1.11971366447634
38 chain_200_u:37 1.42716891316069
39 chain_200_u:38 1.99151315755795
40 chain_200_u:39 1.37255339603352
41 chain_200_u:40 1.85726888608902
42 chain_200_u:41 1.32790045581207
43 chain_200_u:42 0.44118760230104
44 chain_200_u:43 1.5804935144762
45 chain_200_u:44 0.191643284442599
46 chain_200_u:45 1.35402751256015
47 chain_200_u:46 0.775092210821998
48 chain_200_u:47 1.06799105473006
49 chain_200_u:48 0.183053715433538
50 chain_200_u:49 1.90702691263996
51 chain_200_u:50 0.848102283308197
52 chain_200_u:51 0.389575608461924
53 chain_200_u:52 1.63060727812028
54 chain_200_u:53 0.871691348908833
55 chain_200_u:54 0.743122425197031
56 chain_200_u:55 0.330931047070205
57 chain_200_u:56 1.94714336075466
58 chain_200_u:57 0.295567374317786
59 chain_200_u:58 1.10976466297581
60 chain_200_u:59 0.299238922923356
61 chain_200_u:60 0.993271090459278
62 chain_200_u:61 1.68603427429316
63 chain_200_u:62 0.288728660518195
64 chain_200_u:63 0.480909776203249
65 chain_200_u:64 1.92142748561492
66 chain_200_u:65 0.874474746862953
67 chain_200_u:66 1.89358395563355
68 chain_200_u:67 0.416388300166566
69 chain_200_u:68 0.779660310472271
70 chain_200_u:69 1.62832109071588
71 chain_200_u:70 1.36077460671479
72 chain_200_u:71 0.709378177443852
73 chain_200_u:72 0.627617883488626
74 chain_200_u:73 1.33357124495087
75 chain_200_u:74 1.73931135293101
76 chain_200_u:75 1.63323404482401
77 chain_200_u:76 1.64747622364218
78 chain_200_u:77 1.86998984394828
79 chain_200_u:78 0.0611945799229073
80 chain_200_u:79 1.32103043470449
81 chain_200_u:80 1.20835293015471
82 chain_200_u:81 1.50252521084038
83 chain_200_u:82 1.1670400574182
84 chain_200_u:83 0.659588945943985
85 chain_200_u:84 0.663907785089804
86 chain_200_u:85 0.317146997642122
87 chain_200_u:86 1.59375061972589
88 chain_200_u:87 0.433737837106533
89 chain_200_u:88 1.59053801204385
90 chain_200_u:89 0.664396469459796
91 chain_200_u:90 1.11669205941991
92 chain_200_u:91 0.248075799776047
93 chain_200_u:92 0.195046665395116
94 chain_200_u:93 0.870500107996962
95 chain_200_u:94 0.39573215054728
96 chain_200_u:95 1.95599694174404
97 chain_200_u:96 1.27268653721274
98 chain_200_u:97 1.23841164618507
99 chain_200_u:98 0.599761124767434
100 chain_200_u:99 1.87003132419194
101 chain_200_u:100 0.10526504735926
102 chain_200_u:101 0.112451028988056
103 chain_200_u:102 0.517147159660335
104 chain_200_u:103 1.82187133783799
105 chain_200_u:104 1.29802831823294
106 chain_200_u:105 0.37490302459452
107 chain_200_u:106 0.856806435800448
108 chain_200_u:107 1.64176051712627
109 chain_200_u:108 1.40828334197252
110 chain_200_u:109 1.8434969130395
111 chain_200_u:110 1.6987121180186
112 chain_200_u:111 0.713436674965264
113 chain_200_u:112 1.92875358289526
114 chain_200_u:113 1.90690615331739
115 chain_200_u:114 0.990710042216718
116 chain_200_u:115 1.62407490632932
117 chain_200_u:116 0.80510270207882
118 chain_200_u:117 0.577928602037406
119 chain_200_u:118 1.33042100836331
120 chain_200_u:119 1.50586135004521
121 chain_200_u:120 0.300978744291639
122 chain_200_u:121 0.865891119500409
123 chain_200_u:122 0.787663313172519
124 chain_200_u:123 0.809533282026455
125 chain_200_u:124 1.64144107503202
126 chain_200_u:125 0.403658156199306
127 chain_200_u:126 1.14779839116425
128 chain_200_u:127 0.217685661629105
129 chain_200_u:128 1.04718774976591
130 chain_200_u:129 0.634153601342955
131 chain_200_u:130 1.69362365395546
132 chain_200_u:131 0.644733374018237
133 chain_200_u:132 0.357528091559341
134 chain_200_u:133 1.53749207235413
135 chain_200_u:134 0.102385565119897
136 chain_200_u:135 1.10649307238329
137 chain_200_u:136 1.63130309491562
138 chain_200_u:137 0.691691091653452
139 chain_200_u:138 1.98933876822223
140 chain_200_u:139 0.141143476340366
141 chain_200_u:140 1.20855148478548
142 chain_200_u:141 1.36904739068081
143 chain_200_u:142 1.27273149924815
144 chain_200_u:143 0.35143845920902
145 chain_200_u:144 0.348561295635448
146 chain_200_u:145 1.82615495527813
147 chain_200_u:146 0.448359022570751
148 chain_200_u:147 0.825966977522813
149 chain_200_u:148 0.437253831220396
150 chain_200_u:149 0.905883697758872
151 chain_200_u:150 1.09086209749795
152 chain_200_u:151 1.39107474841727
153 chain_200_u:152 0.668753459128074
154 chain_200_u:153 0.79484088485757
155 chain_200_u:154 0.472947159647902
156 chain_200_u:155 1.12039064749576
157 chain_200_u:156 0.669326206075091
158 chain_200_u:157 0.294551362619316
159 chain_200_u:158 0.370601826923065
160 chain_200_u:159 1.72651043799084
161 chain_200_u:160 0.697890453042985
162 chain_200_u:161 0.774050491823311
163 chain_200_u:162 0.171119860595346
164 chain_200_u:163 1.88270140250685
165 chain_200_u:164 0.538765115978446
166 chain_200_u:165 0.717370830108435
167 chain_200_u:166 0.177750722875949
168 chain_200_u:167 1.2762693531538
169 chain_200_u:168 0.418300135987532
170 chain_200_u:169 1.25204562400868
171 chain_200_u:170 0.480383063254452
172 chain_200_u:171 0.271916491309864
173 chain_200_u:172 0.345521049834255
174 chain_200_u:173 1.52292056678435
175 chain_200_u:174 1.8755822155761
176 chain_200_u:175 1.96767460195772
177 chain_200_u:176 0.806222737303956
178 chain_200_u:177 1.3943741691462
179 chain_200_u:178 0.575378986943415
180 chain_200_u:179 0.739569834829976
181 chain_200_u:180 0.160385666717202
182 chain_200_u:181 1.87098345676023
183 chain_200_u:182 1.35763231800911
184 chain_200_u:183 1.50293734110779
185 chain_200_u:184 1.50521739443308
186 chain_200_u:185 1.4896165441321
187 chain_200_u:186 1.79809143730857
188 chain_200_u:187 1.93091222619953
189 chain_200_u:188 0.904082333378469
190 chain_200_u:189 0.441167827310321
191 chain_200_u:190 0.89305914678358
192 chain_200_u:191 0.950997761953162
193 chain_200_u:192 0.644763759391847
194 chain_200_u:193 1.81288945150601
195 chain_200_u:194 1.29301473799338
196 chain_200_u:195 1.0773548323812
197 chain_200_u:196 1.34634651769389
198 chain_200_u:197 1.26667925127189
199 chain_200_u:198 1.13182619318531
200 s1:RESET_B 0.230308589768495

*RES
1 chain_200_u:1 drv:Q 0.00964420712907282
2 chain_200_u:2 chain_200_u:1 0.0254108864024934
3 chain_200_u:3 chain_200_u:2 0.0279852588077306
4 chain_200_u:4 chain_200_u:3 0.0256909671520927
5 chain_200_u:5 chain_200_u:4 0.0166613993307393
6 chain_200_u:6 chain_200_u:5 0.0268512224533117
7 chain_200_u:7 chain_200_u:6 0.026326942575215
8 chain_200_u:8 chain_200_u:7 0.023141965074901
9 chain_200_u:9 chain_200_u:8 0.0206404128283654
10 chain_200_u:10 chain_200_u:9 0.00617385829778637
11 chain_200_u:11 chain_200_u:10 0.0271563862469994
12 chain_200_u:12 chain_200_u:11 0.00582710857553974
13 chain_200_u:13 chain_200_u:12 0.00573597707636503
14 chain_200_u:14 chain_200_u:13 0.029747837867133
15 chain_200_u:15 chain_200_u:14 0.0171410892819381
16 chain_200_u:16 chain_200_u:15 0.0259753728288463
17 chain_200_u:17 chain_200_u:16 0.0145157422239469
18 chain_200_u:18 chain_200_u:17 0.00674839419029806
19 chain_200_u:19 chain_200_u:18 0.0127241744317342
20 chain_200_u:20 chain_200_u:19 0.0041671080568243
21 chain_200_u:21 chain_200_u:20 0.00960037198687763
22 chain_200_u:22 chain_200_u:21 0.0231781918422197
23 chain_200_u:23 chain_200_u:22 0.0143237270601433
24 chain_200_u:24 chain_200_u:23 0.00126542552147795
25 chain_200_u:25 chain_200_u:24 0.00564986120427929
26 chain_200_u:26 chain_200_u:25 0.0270016288738629
27 chain_200_u:27 chain_200_u:26 0.00174270307071315
28 chain_200_u:28 chain_200_u:27 0.00634678617121924
29 chain_200_u:29 chain_200_u:28 0.0057776894609909
30 chain_200_u:30 chain_200_u:29 0.0101300039020948
31 chain_200_u:31 chain_200_u:30 0.0229110416379344
32 chain_200_u:32 chain_200_u:31 0.0271116574667612
33 chain_200_u:33 chain_200_u:32 0.0294596966512949
34 chain_200_u:34 chain_200_u:33 0.014863955058979
35 chain_200_u:35 chain_200_u:34 0.0118910586069012
36 chain_200_u:36 chain_200_u:35 0.0281931074493775
37 chain_200_u:37 chain_200_u:36 0.00828254311249613
38 chain_200_u:38 chain_200_u:37 0.0156629722263515
39 chain_200_u:39 chain_200_u:38 0.0175489224334259
40 chain_200_u:40 chain_200_u:39 0.0107806713769854
41 chain_200_u:41 chain_200_u:40 0.0243683947475817
42 chain_200_u:42 chain_200_u:41 0.0184270410530872
43 chain_200_u:43 chain_200_u:42 0.00276541371349013
44 chain_200_u:44 chain_200_u:43 0.0280978937171478
45 chain_200_u:45 chain_200_u:44 0.00447300419839642
46 chain_200_u:46 chain_200_u:45 0.0106228498615954
47 chain_200_u:47 chain_200_u:46 0.0204713677250647
48 chain_200_u:48 chain_200_u:47 0.00789158725859137
49 chain_200_u:49 chain_200_u:48 0.0171268887572043
50 chain_200_u:50 chain_200_u:49 0.029909103096448
51 chain_200_u:51 chain_200_u:50 0.00952030958678292
52 chain_200_u:52 chain_200_u:51 0.0135607760346646
53 chain_200_u:53 chain_200_u:52 0.00443238319266873
54 chain_200_u:54 chain_200_u:53 0.0275018966320941
55 chain_200_u:55 chain_200_u:54 0.00585005638208617
56 chain_200_u:56 chain_200_u:55 0.0177876912182514
57 chain_200_u:57 chain_200_u:56 0.0133260386048402
58 chain_200_u:58 chain_200_u:57 0.00659154129990977
59 chain_200_u:59 chain_200_u:58 0.0215594791319696
60 chain_200_u:60 chain_200_u:59 0.00974897938256284
61 chain_200_u:61 chain_200_u:60 0.00182498099518298
62 chain_200_u:62 chain_200_u:61 0.0102144069276835
63 chain_200_u:63 chain_200_u:62 0.00139881552623931
64 chain_200_u:64 chain_200_u:63 0.0187910883410784
65 chain_200_u:65 chain_200_u:64 0.0288242405575022
66 chain_200_u:66 chain_200_u:65 0.00208068666319215
67 chain_200_u:67 chain_200_u:66 0.0260002675473639
68 chain_200_u:68 chain_200_u:67 0.0214196462505349
69 chain_200_u:69 chain_200_u:68 0.00662370554112889
70 chain_200_u:70 chain_200_u:69 0.00276499639996879
71 chain_200_u:71 chain_200_u:70 0.0237179595199235
72 chain_200_u:72 chain_200_u:71 0.00857607878876156
73 chain_200_u:73 chain_200_u:72 0.0102246573895858
74 chain_200_u:74 chain_200_u:73 0.0257734165843782
75 chain_200_u:75 chain_200_u:74 0.00613267400956985
76 chain_200_u:76 chain_200_u:75 0.0208075538832536
77 chain_200_u:77 chain_200_u:76 0.00775814738223019
78 chain_200_u:78 chain_200_u:77 0.00589396081782633
79 chain_200_u:79 chain_200_u:78 0.0219346182660997
80 chain_200_u:80 chain_200_u:79 0.00549828240756865
81 chain_200_u:81 chain_200_u:80 0.0118614890330125
82 chain_200_u:82 chain_200_u:81 0.00658741807287433
83 chain_200_u:83 chain_200_u:82 0.0252524157389004
84 chain_200_u:84 chain_200_u:83 0.0250809907652044
85 chain_200_u:85 chain_200_u:84 0.0170854209753886
86 chain_200_u:86 chain_200_u:85 0.00267170182656433
87 chain_200_u:87 chain_200_u:86 0.0194914246277516
88 chain_200_u:88 chain_200_u:87 0.0216308712992243
89 chain_200_u:89 chain_200_u:88 0.00564723083163988
90 chain_200_u:90 chain_200_u:89 0.0281150224355777
91 chain_200_u:91 chain_200_u:90 0.027899110522588
92 chain_200_u:92 chain_200_u:91 0.0119372267445421
93 chain_200_u:93 chain_200_u:92 0.0294691302909811
94 chain_200_u:94 chain_200_u:93 0.0012996816839549
95 chain_200_u:95 chain_200_u:94 0.0299752624264649
96 chain_200_u:96 chain_200_u:95 0.00492690083025263
97 chain_200_u:97 chain_200_u:96 0.0117984285941766
98 chain_200_u:98 chain_200_u:97 0.0127145531538713
99 chain_200_u:99 chain_200_u:98 0.0216337054070535
100 chain_200_u:100 chain_200_u:99 0.0230260102365152
101 chain_200_u:101 chain_200_u:100 0.0255975537882961
102 chain_200_u:102 chain_200_u:101 0.0108156508893954
103 chain_200_u:103 chain_200_u:102 0.0105354844069644
104 chain_200_u:104 chain_200_u:103 0.00913836512540885
105 chain_200_u:105 chain_200_u:104 0.0209216663092077
106 chain_200_u:106 chain_200_u:105 0.0124469143844194
107 chain_200_u:107 chain_200_u:106 0.00814909075560312
108 chain_200_u:108 chain_200_u:107 0.00862350502720345
109 chain_200_u:109 chain_200_u:108 0.0279740265218418
110 chain_200_u:110 chain_200_u:109 0.00860479840008502
111 chain_200_u:111 chain_200_u:110 0.0222284501220836
112 chain_200_u:112 chain_200_u:111 0.00979253868380991
113 chain_200_u:113 chain_200_u:112 0.0199529227782965
114 chain_200_u:114 chain_200_u:113 0.0186051555935247
115 chain_200_u:115 chain_200_u:114 0.026204961826438
116 chain_200_u:116 chain_200_u:115 0.0131139814530177
117 chain_200_u:117 chain_200_u:116 0.0220139649136338
118 chain_200_u:118 chain_200_u:117 0.0249992231695761
119 chain_200_u:119 chain_200_u:118 0.0188590214722212
120 chain_200_u:120 chain_200_u:119 0.0100155810515992
121 chain_200_u:121 chain_200_u:120 0.0164256935347715
122 chain_200_u:122 chain_200_u:121 0.02102369149513
123 chain_200_u:123 chain_200_u:122 0.01505164172883
124 chain_200_u:124 chain_200_u:123 0.0150458983372735
125 chain_200_u:125 chain_200_u:124 0.00785646467234033
126 chain_200_u:126 chain_200_u:125 0.0280719017956017
127 chain_200_u:127 chain_200_u:126 0.0275610604325964
128 chain_200_u:128 chain_200_u:127 0.0232954936985272
129 chain_200_u:129 chain_200_u:128 0.0206021494140794
130 chain_200_u:130 chain_200_u:129 0.0163965101012696
131 chain_200_u:131 chain_200_u:130 0.0129434552422686
132 chain_200_u:132 chain_200_u:131 0.0254890635885988
133 chain_200_u:133 chain_200_u:132 0.0216622444786419
134 chain_200_u:134 chain_200_u:133 0.0260979120931993
135 chain_200_u:135 chain_200_u:134 0.00904529805306486
136 chain_200_u:136 chain_200_u:135 0.0299219163397971
137 chain_200_u:137 chain_200_u:136 0.0160626340745483
138 chain_200_u:138 chain_200_u:137 0.00495053249547717
139 chain_200_u:139 chain_200_u:138 0.0176825323331925
140 chain_200_u:140 chain_200_u:139 0.0208033247907108
141 chain_200_u:141 chain_200_u:140 0.00523507994774094
142 chain_200_u:142 chain_200_u:141 0.0291387396985754
143 chain_200_u:143 chain_200_u:142 0.00432328482240161
144 chain_200_u:144 chain_200_u:143 0.0145831282731846
145 chain_200_u:145 chain_200_u:144 0.02815794348059
146 chain_200_u:146 chain_200_u:145 0.00224541100428409
147 chain_200_u:147 chain_200_u:146 0.022767392492688
148 chain_200_u:148 chain_200_u:147 0.00839645350299583
149 chain_200_u:149 chain_200_u:148 0.00594624527951025
150 chain_200_u:150 chain_200_u:149 0.0135188224218428
151 chain_200_u:151 chain_200_u:150 0.00223091843260328
152 chain_200_u:152 chain_200_u:151 0.0152667591359997
153 chain_200_u:153 chain_200_u:152 0.017912990982638
154 chain_200_u:154 chain_200_u:153 0.0266812177320618
155 chain_200_u:155 chain_200_u:154 0.0184494838880324
156 chain_200_u:156 chain_200_u:155 0.0244189964404316
157 chain_200_u:157 chain_200_u:156 0.0171192589126853
158 chain_200_u:158 chain_200_u:157 0.0254481403857813
159 chain_200_u:159 chain_200_u:158 0.0231337597502106
160 chain_200_u:160 chain_200_u:159 0.00254990079095069
161 chain_200_u:161 chain_200_u:160 0.0257732165756613
162 chain_200_u:162 chain_200_u:161 0.0239081652146727
163 chain_200_u:163 chain_200_u:162 0.028819107512229
164 chain_200_u:164 chain_200_u:163 0.0279809491498543
165 chain_200_u:165 chain_200_u:164 0.022725814900624
166 chain_200_u:166 chain_200_u:165 0.0277094614114156
167 chain_200_u:167 chain_200_u:166 0.0238551278037817
168 chain_200_u:168 chain_200_u:167 0.0261475797267003
169 chain_200_u:169 chain_200_u:168 0.0246916350665248
170 chain_200_u:170 chain_200_u:169 0.0249402631305784
171 chain_200_u:171 chain_200_u:170 0.00642174603683239
172 chain_200_u:172 chain_200_u:171 0.0162523925532036
173 chain_200_u:173 chain_200_u:172 0.0271418458230263
174 chain_200_u:174 chain_200_u:173 0.00295383607400234
175 chain_200_u:175 chain_200_u:174 0.00117327344027824
176 chain_200_u:176 chain_200_u:175 0.00451613229832496
177 chain_200_u:177 chain_200_u:176 0.0269303105433739
178 chain_200_u:178 chain_200_u:177 0.0182469545976598
179 chain_200_u:179 chain_200_u:178 0.0174796967089981
180 chain_200_u:180 chain_200_u:179 0.00385085666724909
181 chain_200_u:181 chain_200_u:180 0.028845481166029
182 chain_200_u:182 chain_200_u:181 0.0149090920208699
183 chain_200_u:183 chain_200_u:182 0.0131208451092613
184 chain_200_u:184 chain_200_u:183 0.00169432931275686
185 chain_200_u:185 chain_200_u:184 0.0290988644978191
186 chain_200_u:186 chain_200_u:185 0.00165869708092786
187 chain_200_u:187 chain_200_u:186 0.00917370647646322
188 chain_200_u:188 chain_200_u:187 0.022391734217626
189 chain_200_u:189 chain_200_u:188 0.020553237854221
190 chain_200_u:190 chain_200_u:189 0.0112965973797344
191 chain_200_u:191 chain_200_u:190 0.0286798992806783
192 chain_200_u:192 chain_200_u:191 0.0292948579969689
193 chain_200_u:193 chain_200_u:192 0.0146321267610171
194 chain_200_u:194 chain_200_u:193 0.0129010663921778
195 chain_200_u:195 chain_200_u:194 0.00464811769793705
196 chain_200_u:196 chain_200_u:195 0.0253050517353979
197 chain_200_u:197 chain_200_u:196 0.0246095441120372
198 chain_200_u:198 chain_200_u:197 0.0193467271369955
199 s1:RESET_B chain_200_u:198 0.00902464634620947
*END
