*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_200_a"
*DATE "seed 1052"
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

*D_NET unbalanced_200_a 0.12999999987

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:RESET_B I *D sg13g2_dfrbp_1
*I s3:D I *D sg13g2_dfrbp_1
*I s4:CLK I *D sg13g2_dfrbp_1
*I s5:D I *D sg13g2_dfrbp_1
*I s6:CLK I *D sg13g2_dfrbp_1
*I s7:CLK I *D sg13g2_dfrbp_1
*I s8:D I *D sg13g2_dfrbp_1
*I s9:CLK I *D sg13g2_dfrbp_1
*I s10:RESET_B I *D sg13g2_dfrbp_1
*I s11:D I *D sg13g2_dfrbp_1
*I s12:D I *D sg13g2_dfrbp_1
*I s13:RESET_B I *D sg13g2_dfrbp_1
*I s14:D I *D sg13g2_dfrbp_1
*I s15:RESET_B I *D sg13g2_dfrbp_1
*I s16:D I *D sg13g2_dfrbp_1
*I s17:CLK I *D sg13g2_dfrbp_1
*I s18:RESET_B I *D sg13g2_dfrbp_1
*I s19:CLK I *D sg13g2_dfrbp_1
*I s20:D I *D sg13g2_dfrbp_1
*I s21:RESET_B I *D sg13g2_dfrbp_1
*I s22:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000406083560080347
2 unbalanced_200_a:1 0.000418965257332649
3 unbalanced_200_a:2 0.000710077942478021
4 unbalanced_200_a:3 0.000231914461145347
5 unbalanced_200_a:4 0.000522743009590193
6 unbalanced_200_a:5 0.000635148532740727
7 unbalanced_200_a:6 0.000925855969814885
8 unbalanced_200_a:7 0.000405169518699385
9 unbalanced_200_a:8 0.000335901697960051
10 unbalanced_200_a:9 0.000520154739513757
11 unbalanced_200_a:10 0.000158733062790214
12 unbalanced_200_a:11 0.000105418611524055
13 unbalanced_200_a:12 0.000455509994357412
14 unbalanced_200_a:13 0.000722860476081743
15 unbalanced_200_a:14 0.000232048005964077
16 unbalanced_200_a:15 0.000932563673550867
17 unbalanced_200_a:16 0.00117785322256132
18 unbalanced_200_a:17 0.000524661096762896
19 unbalanced_200_a:18 0.000519784690355083
20 unbalanced_200_a:19 0.000602248161893786
21 unbalanced_200_a:20 0.000479894907082919
22 unbalanced_200_a:21 0.000152239144458289
23 unbalanced_200_a:22 0.000417819839795075
24 unbalanced_200_a:23 0.00027790749279916
25 unbalanced_200_a:24 0.00045724699100088
26 unbalanced_200_a:25 0.00032990798280962
27 unbalanced_200_a:26 0.00108479625035776
28 unbalanced_200_a:27 0.000993247561166904
29 unbalanced_200_a:28 0.00120670523745191
30 unbalanced_200_a:29 0.000316149651056386
31 unbalanced_200_a:30 0.00101457523631038
32 unbalanced_200_a:31 0.000297900506935284
33 unbalanced_200_a:32 0.000953664472622119
34 unbalanced_200_a:33 5.42527955018933e-05
35 unbalanced_200_a:34 0.00113794069308504
36 unbalanced_200_a:35 0.000865003429305178
37 unbalanced_200_a:36 0.000289016099036421
38 unbalanced_200_a:37 0.00121415573858981
39 unbalanced_200_a:38 0.000114835452314437
40 unbalanced_200_a:39 0.000716552597206747
41 unbalanced_200_a:40 0.000135546272428298
42 unbalanced_200_a:41 0.000714206887868671
43 unbalanced_200_a:42 0.00113030651406209
44 unbalanced_200_a:43 0.00104243708156966
45 unbalanced_200_a:44 0.000550435975208288
46 unbalanced_200_a:45 0.000452811200273516
47 unbalanced_200_a:46 0.000157985467940227
48 unbalanced_200_a:47 0.000355696515131927
49 unbalanced_200_a:48 0.000540613888476251
50 unbalanced_200_a:49 0.0011889241545577
51 unbalanced_200_a:50 0.00119062303721165
52 unbalanced_200_a:51 0.000509029487162422
53 unbalanced_200_a:52 0.000798360330232432
54 unbalanced_200_a:53 0.000442604623338737
55 unbalanced_200_a:54 0.000556535793158188
56 unbalanced_200_a:55 0.000653580659947825
57 unbalanced_200_a:56 0.00118167812830847
58 unbalanced_200_a:57 0.00064908545245985
59 unbalanced_200_a:58 0.00108587364233471
60 unbalanced_200_a:59 0.0005343453400116
61 unbalanced_200_a:60 0.00122078482468159
62 unbalanced_200_a:61 0.000321883297385553
63 unbalanced_200_a:62 0.00120931120718157
64 unbalanced_200_a:63 0.000907732915437543
65 unbalanced_200_a:64 0.00084972345310247
66 unbalanced_200_a:65 0.000713636490107307
67 unbalanced_200_a:66 0.000279874331943085
68 unbalanced_200_a:67 0.00102405697196139
69 unbalanced_200_a:68 0.000165205889490722
70 unbalanced_200_a:69 0.00102837230098202
71 unbalanced_200_a:70 0.00121919136986226
72 unbalanced_200_a:71 3.27455146936037e-05
73 unbalanced_200_a:72 0.00081346406939719
74 unbalanced_200_a:73 0.000340788881730616
75 s1:D 0.000917848536269028
76 unbalanced_200_a:75 0.000686472508356419
77 unbalanced_200_a:76 0.0011210147328172
78 s2:RESET_B 0.000831354459992383
79 unbalanced_200_a:78 0.00120922413720655
80 unbalanced_200_a:79 0.000741781988912483
81 unbalanced_200_a:80 0.000206849757533066
82 unbalanced_200_a:81 0.000988277855349604
83 s3:D 0.000280598111320798
84 unbalanced_200_a:83 0.000911763647225196
85 unbalanced_200_a:84 0.000222323341215636
86 s4:CLK 0.000556785140124438
87 unbalanced_200_a:86 0.00121522703314182
88 unbalanced_200_a:87 0.000209119240925455
89 unbalanced_200_a:88 0.00107325064519727
90 s5:D 0.00101527093469541
91 s6:CLK 0.00110079986365113
92 s7:CLK 0.00103789166878417
93 unbalanced_200_a:92 0.00115574665560367
94 unbalanced_200_a:93 0.000686398993824073
95 unbalanced_200_a:94 0.000233454876620574
96 unbalanced_200_a:95 0.000180183442419167
97 unbalanced_200_a:96 0.000787275456212073
98 unbalanced_200_a:97 0.000493627298250414
99 unbalanced_200_a:98 0.000791591011853456
100 unbalanced_200_a:99 0.000963687186619859
101 unbalanced_200_a:100 0.000712679643434508
102 unbalanced_200_a:101 0.000153826534258348
103 unbalanced_200_a:102 0.000451616826276194
104 unbalanced_200_a:103 0.000246090286532601
105 unbalanced_200_a:104 0.000361844895585664
106 unbalanced_200_a:105 0.00016671742217211
107 unbalanced_200_a:106 0.000815464253030685
108 unbalanced_200_a:107 0.000673597966427925
109 unbalanced_200_a:108 0.000194720748074237
110 s8:D 0.000676259863895519
111 unbalanced_200_a:110 0.000998863367300591
112 unbalanced_200_a:111 0.000621368555629321
113 s9:CLK 0.000222773244296116
114 unbalanced_200_a:113 0.000453258597791132
115 unbalanced_200_a:114 0.000282365496610717
116 unbalanced_200_a:115 0.000344147434248607
117 unbalanced_200_a:116 0.000953390144045537
118 unbalanced_200_a:117 0.000341227485193442
119 s10:RESET_B 0.0011508677432755
120 unbalanced_200_a:119 0.000253227416492508
121 unbalanced_200_a:120 0.000681459544048731
122 unbalanced_200_a:121 0.000470225549510834
123 unbalanced_200_a:122 0.000552714730637131
124 unbalanced_200_a:123 0.000379636799562276
125 unbalanced_200_a:124 0.000380424653395102
126 unbalanced_200_a:125 0.0010195972896731
127 unbalanced_200_a:126 0.000497004594147783
128 unbalanced_200_a:127 0.000921936126444743
129 s11:D 0.0011441822939399
130 unbalanced_200_a:129 0.000863452653182122
131 unbalanced_200_a:130 0.00102517085105396
132 unbalanced_200_a:131 0.000759162936892814
133 unbalanced_200_a:132 0.000424765784644296
134 unbalanced_200_a:133 0.00104855708983266
135 unbalanced_200_a:134 0.000452420225552319
136 unbalanced_200_a:135 0.000812496267290649
137 unbalanced_200_a:136 0.000382884991822632
138 unbalanced_200_a:137 0.000293656297133022
139 unbalanced_200_a:138 0.000256295318914989
140 s12:D 0.00107199988732445
141 unbalanced_200_a:140 0.000731587829296196
142 unbalanced_200_a:141 0.000286283806236326
143 unbalanced_200_a:142 0.00095159017291989
144 s13:RESET_B 0.00113167213904387
145 unbalanced_200_a:144 0.00108854131999899
146 s14:D 0.000614984261140889
147 s15:RESET_B 0.000354940084737483
148 unbalanced_200_a:147 0.000315222514811833
149 unbalanced_200_a:148 0.000534127600208417
150 unbalanced_200_a:149 0.000578225577688679
151 unbalanced_200_a:150 0.000945050073697089
152 unbalanced_200_a:151 0.000282763245425697
153 unbalanced_200_a:152 0.00025513458555614
154 unbalanced_200_a:153 0.000538768951551889
155 unbalanced_200_a:154 0.000238153289314885
156 unbalanced_200_a:155 0.000989859009999004
157 s16:D 0.000277028751164996
158 s17:CLK 5.96499721601827e-05
159 s18:RESET_B 0.000472460030231561
160 unbalanced_200_a:159 0.00110334630331841
161 unbalanced_200_a:160 0.000932534992145273
162 unbalanced_200_a:161 0.0010224307785187
163 unbalanced_200_a:162 0.000915757101222167
164 unbalanced_200_a:163 0.000875731351236158
165 unbalanced_200_a:164 0.00107650395607328
166 unbalanced_200_a:165 0.000976392438912772
167 unbalanced_200_a:166 0.000928257699556962
168 unbalanced_200_a:167 0.000321160252943582
169 unbalanced_200_a:168 0.001207364646826
170 unbalanced_200_a:169 0.00106442486537954
171 unbalanced_200_a:170 0.00108648843067379
172 unbalanced_200_a:171 0.00100639671972636
173 unbalanced_200_a:172 0.000483221387113518
174 unbalanced_200_a:173 0.000235436246122043
175 unbalanced_200_a:174 7.88420002028398e-05
176 unbalanced_200_a:175 0.000425172604540427
177 unbalanced_200_a:176 0.00098557125175211
178 unbalanced_200_a:177 0.000651266263096412
179 unbalanced_200_a:178 0.000979750723557527
180 unbalanced_200_a:179 0.000542487562037177
181 unbalanced_200_a:180 0.000492248961955405
182 unbalanced_200_a:181 0.000769552622058689
183 unbalanced_200_a:182 0.000956878043430382
184 unbalanced_200_a:183 0.000423766626165471
185 unbalanced_200_a:184 0.000839057568385297
186 unbalanced_200_a:185 0.000802495082047947
187 unbalanced_200_a:186 0.000908569142960562
188 unbalanced_200_a:187 0.000142017935899466
189 unbalanced_200_a:188 0.000653845171432284
190 unbalanced_200_a:189 0.000275312425634139
191 s19:CLK 0.00105897541020108
192 unbalanced_200_a:191 8.25103667527641e-05
193 s20:D 6.77122201473923e-05
194 unbalanced_200_a:193 0.000672528726892334
195 unbalanced_200_a:194 0.000652896920258792
196 unbalanced_200_a:195 0.00101941583980999
197 unbalanced_200_a:196 0.000785574743943064
198 unbalanced_200_a:197 0.000665521661542075
199 s21:RESET_B 0.000390290395332539
200 s22:CLK 0.000751119147592613

*RES
1 unbalanced_200_a:1 drv:Q 0.0100682444644819
2 unbalanced_200_a:2 unbalanced_200_a:1 0.0107628846533183
3 unbalanced_200_a:3 unbalanced_200_a:2 0.0132833226061663
4 unbalanced_200_a:4 unbalanced_200_a:3 0.0112159135117756
5 unbalanced_200_a:5 unbalanced_200_a:4 0.0271715598573532
6 unbalanced_200_a:6 unbalanced_200_a:5 0.00855136152781122
7 unbalanced_200_a:7 unbalanced_200_a:6 0.00245783477389167
8 unbalanced_200_a:8 unbalanced_200_a:7 0.0152090923530181
9 unbalanced_200_a:9 unbalanced_200_a:8 0.00307342251890657
10 unbalanced_200_a:10 unbalanced_200_a:9 0.0091143029267353
11 unbalanced_200_a:11 unbalanced_200_a:10 0.0152742933918324
12 unbalanced_200_a:12 unbalanced_200_a:11 0.0288110775207988
13 unbalanced_200_a:13 unbalanced_200_a:12 0.00643149229744389
14 unbalanced_200_a:14 unbalanced_200_a:13 0.0230280287975738
15 unbalanced_200_a:15 unbalanced_200_a:14 0.0172730125653431
16 unbalanced_200_a:16 unbalanced_200_a:15 0.00803257604910698
17 unbalanced_200_a:17 unbalanced_200_a:16 0.0232768157569464
18 unbalanced_200_a:18 unbalanced_200_a:17 0.0169407050695372
19 unbalanced_200_a:19 unbalanced_200_a:18 0.00682614739218876
20 unbalanced_200_a:20 unbalanced_200_a:19 0.0241365144825381
21 unbalanced_200_a:21 unbalanced_200_a:20 0.0126136089379403
22 unbalanced_200_a:22 unbalanced_200_a:21 0.00605155313646129
23 unbalanced_200_a:23 unbalanced_200_a:22 0.0182364418457254
24 unbalanced_200_a:24 unbalanced_200_a:23 0.00638014989026273
25 unbalanced_200_a:25 unbalanced_200_a:24 0.0145938682477444
26 unbalanced_200_a:26 unbalanced_200_a:25 0.0176214087877432
27 unbalanced_200_a:27 unbalanced_200_a:26 0.0299766228468472
28 unbalanced_200_a:28 unbalanced_200_a:27 0.0284078687523429
29 unbalanced_200_a:29 unbalanced_200_a:28 0.00706973258801104
30 unbalanced_200_a:30 unbalanced_200_a:29 0.001500477898471
31 unbalanced_200_a:31 unbalanced_200_a:30 0.00616378567585287
32 unbalanced_200_a:32 unbalanced_200_a:31 0.0209415095890987
33 unbalanced_200_a:33 unbalanced_200_a:32 0.0176694784578779
34 unbalanced_200_a:34 unbalanced_200_a:33 0.00546915594298368
35 unbalanced_200_a:35 unbalanced_200_a:34 0.0144638376881136
36 unbalanced_200_a:36 unbalanced_200_a:35 0.0253167344877957
37 unbalanced_200_a:37 unbalanced_200_a:36 0.0053261755461355
38 unbalanced_200_a:38 unbalanced_200_a:37 0.00487809045787352
39 unbalanced_200_a:39 unbalanced_200_a:38 0.028260998812063
40 unbalanced_200_a:40 unbalanced_200_a:39 0.00540062269886159
41 unbalanced_200_a:41 unbalanced_200_a:40 0.0181805417034358
42 unbalanced_200_a:42 unbalanced_200_a:41 0.0161978537794101
43 unbalanced_200_a:43 unbalanced_200_a:42 0.021154217263391
44 unbalanced_200_a:44 unbalanced_200_a:43 0.0297442279019797
45 unbalanced_200_a:45 unbalanced_200_a:44 0.0227647725108307
46 unbalanced_200_a:46 unbalanced_200_a:45 0.00797099942837873
47 unbalanced_200_a:47 unbalanced_200_a:46 0.00959787896558139
48 unbalanced_200_a:48 unbalanced_200_a:47 0.00336078616960333
49 unbalanced_200_a:49 unbalanced_200_a:48 0.00354785369066145
50 unbalanced_200_a:50 unbalanced_200_a:49 0.0155699340335956
51 unbalanced_200_a:51 unbalanced_200_a:50 0.0256138614606025
52 unbalanced_200_a:52 unbalanced_200_a:51 0.0214526250818417
53 unbalanced_200_a:53 unbalanced_200_a:52 0.0128846437790067
54 unbalanced_200_a:54 unbalanced_200_a:53 0.00519868045406618
55 unbalanced_200_a:55 unbalanced_200_a:54 0.0055827290387565
56 unbalanced_200_a:56 unbalanced_200_a:55 0.0248346355685328
57 unbalanced_200_a:57 unbalanced_200_a:56 0.00317771320351958
58 unbalanced_200_a:58 unbalanced_200_a:57 0.0103175618739804
59 unbalanced_200_a:59 unbalanced_200_a:58 0.0236403189514364
60 unbalanced_200_a:60 unbalanced_200_a:59 0.011836315415564
61 unbalanced_200_a:61 unbalanced_200_a:60 0.0101501208860567
62 unbalanced_200_a:62 unbalanced_200_a:61 0.00594582802965447
63 unbalanced_200_a:63 unbalanced_200_a:62 0.0276780970517785
64 unbalanced_200_a:64 unbalanced_200_a:63 0.0114353543043498
65 unbalanced_200_a:65 unbalanced_200_a:64 0.0186450065365082
66 unbalanced_200_a:66 unbalanced_200_a:65 0.00191717871929772
67 unbalanced_200_a:67 unbalanced_200_a:66 0.00398488040436042
68 unbalanced_200_a:68 unbalanced_200_a:67 0.00538689052865681
69 unbalanced_200_a:69 unbalanced_200_a:68 0.0139945727177167
70 unbalanced_200_a:70 unbalanced_200_a:69 0.025172598296358
71 unbalanced_200_a:71 unbalanced_200_a:70 0.0135432723897891
72 unbalanced_200_a:72 unbalanced_200_a:71 0.027663314761059
73 unbalanced_200_a:73 unbalanced_200_a:72 0.0211355545690637
74 s1:D unbalanced_200_a:73 0.0280085743572448
75 unbalanced_200_a:75 unbalanced_200_a:69 0.0255387106392839
76 unbalanced_200_a:76 unbalanced_200_a:75 0.00348918731139421
77 s2:RESET_B unbalanced_200_a:76 0.0215950202223155
78 unbalanced_200_a:78 unbalanced_200_a:53 0.0182252401722559
79 unbalanced_200_a:79 unbalanced_200_a:78 0.018089211788664
80 unbalanced_200_a:80 unbalanced_200_a:79 0.0242602848260375
81 unbalanced_200_a:81 unbalanced_200_a:80 0.0165719621415304
82 s3:D unbalanced_200_a:81 0.0251735074342373
83 unbalanced_200_a:83 unbalanced_200_a:78 0.00999419012496769
84 unbalanced_200_a:84 unbalanced_200_a:83 0.0154637246089715
85 s4:CLK unbalanced_200_a:84 0.0270524214463664
86 unbalanced_200_a:86 unbalanced_200_a:53 0.0122239610190208
87 unbalanced_200_a:87 unbalanced_200_a:86 0.0199265793898812
88 unbalanced_200_a:88 unbalanced_200_a:87 0.0129305322878492
89 s5:D unbalanced_200_a:88 0.00391494620085301
90 s6:CLK unbalanced_200_a:87 0.0285675301910213
91 s7:CLK unbalanced_200_a:87 0.0152076960517504
92 unbalanced_200_a:92 unbalanced_200_a:37 0.0260146698174716
93 unbalanced_200_a:93 unbalanced_200_a:92 0.00974617036466084
94 unbalanced_200_a:94 unbalanced_200_a:93 0.0281878222759029
95 unbalanced_200_a:95 unbalanced_200_a:94 0.0252375137010496
96 unbalanced_200_a:96 unbalanced_200_a:95 0.0225730760072168
97 unbalanced_200_a:97 unbalanced_200_a:96 0.00692506413421843
98 unbalanced_200_a:98 unbalanced_200_a:97 0.00744676773128884
99 unbalanced_200_a:99 unbalanced_200_a:98 0.0119873765640496
100 unbalanced_200_a:100 unbalanced_200_a:99 0.00211667637502429
101 unbalanced_200_a:101 unbalanced_200_a:100 0.015974660608304
102 unbalanced_200_a:102 unbalanced_200_a:101 0.00679090578920923
103 unbalanced_200_a:103 unbalanced_200_a:102 0.0145891730962762
104 unbalanced_200_a:104 unbalanced_200_a:103 0.0155349484563543
105 unbalanced_200_a:105 unbalanced_200_a:104 0.00921471296008747
106 unbalanced_200_a:106 unbalanced_200_a:105 0.0179053072022295
107 unbalanced_200_a:107 unbalanced_200_a:106 0.0018151230895277
108 unbalanced_200_a:108 unbalanced_200_a:107 0.00209999396540005
109 s8:D unbalanced_200_a:108 0.0049792847243403
110 unbalanced_200_a:110 unbalanced_200_a:104 0.0102921206313031
111 unbalanced_200_a:111 unbalanced_200_a:110 0.015190706786423
112 s9:CLK unbalanced_200_a:111 0.0204148066872131
113 unbalanced_200_a:113 unbalanced_200_a:32 0.0227308476148924
114 unbalanced_200_a:114 unbalanced_200_a:113 0.00963212963722614
115 unbalanced_200_a:115 unbalanced_200_a:114 0.00134510038492614
116 unbalanced_200_a:116 unbalanced_200_a:115 0.0259772960007505
117 unbalanced_200_a:117 unbalanced_200_a:116 0.0275819204280078
118 s10:RESET_B unbalanced_200_a:117 0.0258036031948125
119 unbalanced_200_a:119 unbalanced_200_a:32 0.017127629732808
120 unbalanced_200_a:120 unbalanced_200_a:119 0.00952917046881828
121 unbalanced_200_a:121 unbalanced_200_a:120 0.00251006959658149
122 unbalanced_200_a:122 unbalanced_200_a:121 0.00939767052473154
123 unbalanced_200_a:123 unbalanced_200_a:122 0.0235417295781175
124 unbalanced_200_a:124 unbalanced_200_a:123 0.0133296235626718
125 unbalanced_200_a:125 unbalanced_200_a:124 0.0151008754930247
126 unbalanced_200_a:126 unbalanced_200_a:125 0.0116168815949921
127 unbalanced_200_a:127 unbalanced_200_a:126 0.00722571203928769
128 s11:D unbalanced_200_a:127 0.0116714314385688
129 unbalanced_200_a:129 unbalanced_200_a:15 0.00430972513540425
130 unbalanced_200_a:130 unbalanced_200_a:129 0.0193875883493658
131 unbalanced_200_a:131 unbalanced_200_a:130 0.0010467990646696
132 unbalanced_200_a:132 unbalanced_200_a:131 0.0287845782558298
133 unbalanced_200_a:133 unbalanced_200_a:132 0.0242297871889575
134 unbalanced_200_a:134 unbalanced_200_a:133 0.0223709974324196
135 unbalanced_200_a:135 unbalanced_200_a:134 0.0198373909470321
136 unbalanced_200_a:136 unbalanced_200_a:135 0.00187531639881844
137 unbalanced_200_a:137 unbalanced_200_a:136 0.0273801951897864
138 unbalanced_200_a:138 unbalanced_200_a:137 0.0268669415086812
139 s12:D unbalanced_200_a:138 0.0255925446890355
140 unbalanced_200_a:140 unbalanced_200_a:132 0.0252619316261127
141 unbalanced_200_a:141 unbalanced_200_a:140 0.0176589657415723
142 unbalanced_200_a:142 unbalanced_200_a:141 0.0084949440657242
143 s13:RESET_B unbalanced_200_a:142 0.0202668174153447
144 unbalanced_200_a:144 unbalanced_200_a:131 0.00673936299601352
145 s14:D unbalanced_200_a:144 0.0207505472143856
146 s15:RESET_B unbalanced_200_a:131 0.00174519648778837
147 unbalanced_200_a:147 unbalanced_200_a:15 0.0170102560986341
148 unbalanced_200_a:148 unbalanced_200_a:147 0.0213540128046469
149 unbalanced_200_a:149 unbalanced_200_a:148 0.00753848134612713
150 unbalanced_200_a:150 unbalanced_200_a:149 0.00267268224112329
151 unbalanced_200_a:151 unbalanced_200_a:150 0.00940585292388436
152 unbalanced_200_a:152 unbalanced_200_a:151 0.0110144179615676
153 unbalanced_200_a:153 unbalanced_200_a:152 0.0199648526656961
154 unbalanced_200_a:154 unbalanced_200_a:153 0.0069460227885479
155 unbalanced_200_a:155 unbalanced_200_a:154 0.0160190446321856
156 s16:D unbalanced_200_a:155 0.024993081909264
157 s17:CLK unbalanced_200_a:155 0.0076051002988332
158 s18:RESET_B unbalanced_200_a:155 0.00323937250255983
159 unbalanced_200_a:159 unbalanced_200_a:11 0.0240231091457124
160 unbalanced_200_a:160 unbalanced_200_a:159 0.029061895392191
161 unbalanced_200_a:161 unbalanced_200_a:160 0.00579442891736025
162 unbalanced_200_a:162 unbalanced_200_a:161 0.0085721162608389
163 unbalanced_200_a:163 unbalanced_200_a:162 0.0145850887270857
164 unbalanced_200_a:164 unbalanced_200_a:163 0.0270174662831641
165 unbalanced_200_a:165 unbalanced_200_a:164 0.0292050213324488
166 unbalanced_200_a:166 unbalanced_200_a:165 0.018325962035918
167 unbalanced_200_a:167 unbalanced_200_a:166 0.0201367019773304
168 unbalanced_200_a:168 unbalanced_200_a:167 0.0258338134899279
169 unbalanced_200_a:169 unbalanced_200_a:168 0.0133134167284631
170 unbalanced_200_a:170 unbalanced_200_a:169 0.021971106815525
171 unbalanced_200_a:171 unbalanced_200_a:170 0.0076685694235531
172 unbalanced_200_a:172 unbalanced_200_a:171 0.0215878521033401
173 unbalanced_200_a:173 unbalanced_200_a:172 0.00578034401934109
174 unbalanced_200_a:174 unbalanced_200_a:173 0.0220665024880298
175 unbalanced_200_a:175 unbalanced_200_a:174 0.0237796286022182
176 unbalanced_200_a:176 unbalanced_200_a:175 0.00180845664352077
177 unbalanced_200_a:177 unbalanced_200_a:176 0.00615675838751393
178 unbalanced_200_a:178 unbalanced_200_a:177 0.00985496838360741
179 unbalanced_200_a:179 unbalanced_200_a:178 0.0266780682632942
180 unbalanced_200_a:180 unbalanced_200_a:179 0.0115228876896243
181 unbalanced_200_a:181 unbalanced_200_a:180 0.0293113086054872
182 unbalanced_200_a:182 unbalanced_200_a:181 0.00538636598282595
183 unbalanced_200_a:183 unbalanced_200_a:182 0.0132186262716312
184 unbalanced_200_a:184 unbalanced_200_a:183 0.0141086952693059
185 unbalanced_200_a:185 unbalanced_200_a:184 0.0108481007103646
186 unbalanced_200_a:186 unbalanced_200_a:185 0.0169829491665352
187 unbalanced_200_a:187 unbalanced_200_a:186 0.00158886919325211
188 unbalanced_200_a:188 unbalanced_200_a:187 0.0186388346173039
189 unbalanced_200_a:189 unbalanced_200_a:188 0.01973928823653
190 s19:CLK unbalanced_200_a:189 0.00693888392948031
191 unbalanced_200_a:191 unbalanced_200_a:184 0.00238911867973317
192 s20:D unbalanced_200_a:191 0.0194222684397933
193 unbalanced_200_a:193 unbalanced_200_a:178 0.00107962501063289
194 unbalanced_200_a:194 unbalanced_200_a:193 0.0078251044526487
195 unbalanced_200_a:195 unbalanced_200_a:194 0.0113961684799457
196 unbalanced_200_a:196 unbalanced_200_a:195 0.025969831733932
197 unbalanced_200_a:197 unbalanced_200_a:196 0.0173993929011094
198 s21:RESET_B unbalanced_200_a:197 0.0147754289755337
199 s22:CLK unbalanced_200_a:194 0.00233982569188296
*END
