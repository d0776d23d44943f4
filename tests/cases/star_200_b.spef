*SPEF "IEEE 1481-1998"
*DESIGN "star_200_b"
*DATE "seed 1035"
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

*D_NET star_200_b 99.9999998999999

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1
*I s2:CLK I *D sg13g2_dfrbp_1
*I s3:D I *D sg13g2_dfrbp_1
*I s4:RESET_B I *D sg13g2_dfrbp_1
*I s5:RESET_B I *D sg13g2_dfrbp_1
*I s6:CLK I *D sg13g2_dfrbp_1
*I s7:D I *D sg13g2_dfrbp_1
*I s8:D I *D sg13g2_dfrbp_1
*I s9:D I *D sg13g2_dfrbp_1
*I s10:RESET_B I *D sg13g2_dfrbp_1
*I s11:CLK I *D sg13g2_dfrbp_1
*I s12:CLK I *D sg13g2_dfrbp_1
*I s13:CLK I *D sg13g2_dfrbp_1
*I s14:CLK I *D sg13g2_dfrbp_1
*I s15:CLK I *D sg13g2_dfrbp_1
*I s16:RESET_B I *D sg13g2_dfrbp_1
*I s17:RESET_B I *D sg13g2_dfrbp_1
*I s18:D I *D sg13g2_dfrbp_1
*I s19:D I *D sg13g2_dfrbp_1
*I s20:D I *D sg13g2_dfrbp_1
*I s21:RESET_B I *D sg13g2_dfrbp_1
*I s22:CLK I *D sg13g2_dfrbp_1
*I s23:CLK I *D sg13g2_dfrbp_1
*I s24:CLK I *D sg13g2_dfrbp_1
*I s25:CLK I *D sg13g2_dfrbp_1
*I s26:D I *D sg13g2_dfrbp_1
*I s27:CLK I *D sg13g2_dfrbp_1
*I s28:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.626169695639427
2 star_200_b:1 0.310735776041262
3 star_200_b:2 0.301750040857623
4 star_200_b:3 0.532406781070402
5 star_200_b:4 0.453793768854861
6 star_200_b:5 0.906745654107435
7 star_200_b:6 0.352736688574462
8 star_200_b:7 0.25921659384824
9 star_200_b:8 0.329146501418135
10 star_200_b:9 0.893026864790532
11 s1:CLK 0.581466778046963
12 star_200_b:11 0.449120351224872
13 star_200_b:12 0.416734550262664
14 star_200_b:13 0.490868803136911
15 star_200_b:14 0.73151633495299
16 s2:CLK 0.94958337426874
17 star_200_b:16 0.954201064002207
18 star_200_b:17 0.0730459185932316
19 star_200_b:18 0.668738554444346
20 star_200_b:19 0.111997297981328
21 star_200_b:20 0.172089143252295
22 star_200_b:21 0.860714632128689
23 star_200_b:22 0.397938738310382
24 star_200_b:23 0.743329226237428
25 star_200_b:24 0.427414696239862
26 s3:D 0.291042647620654
27 star_200_b:26 0.417641494661277
28 star_200_b:27 0.360212046021184
29 star_200_b:28 0.974856945966344
30 star_200_b:29 0.240729043659853
31 star_200_b:30 0.385578745018556
32 star_200_b:31 0.156037720407283
33 s4:RESET_B 0.620976949619328
34 star_200_b:33 0.912447225059117
35 star_200_b:34 0.906485845758395
36 star_200_b:35 0.616232540059348
37 star_200_b:36 0.955527770597768
38 star_200_b:37 0.26476828730736
39 star_200_b:38 0.503607057848809
40 star_200_b:39 0.138631523538608
41 star_200_b:40 0.175184524701584
42 star_200_b:41 0.812728675679909
43 s5:RESET_B 0.980167791040497
44 star_200_b:43 0.0396612417442653
45 star_200_b:44 0.216927469418634
46 star_200_b:45 0.615513003932346
47 star_200_b:46 0.783929896919742
48 star_200_b:47 0.259496514661706
49 star_200_b:48 0.302592538298335
50 s6:CLK 0.171240621573031
51 star_200_b:50 0.511880376142809
52 star_200_b:51 0.520270101094054
53 star_200_b:52 0.560672255369891
54 star_200_b:53 0.646387910465046
55 star_200_b:54 0.891032948689636
56 star_200_b:55 0.974341786609253
57 s7:D 0.582210222906816
58 star_200_b:57 0.494291970897167
59 star_200_b:58 0.421965333747835
60 star_200_b:59 0.740185692682392
61 star_200_b:60 0.465491606950926
62 star_200_b:61 0.410712770728832
63 star_200_b:62 0.762454711195294
64 star_200_b:63 0.171954546206933
65 star_200_b:64 0.606805906738659
66 star_200_b:65 0.333669313674097
67 star_200_b:66 0.0798579641088923
68 star_200_b:67 0.0841386769925008
69 star_200_b:68 0.696560060707232
70 s8:D 0.633375348192948
71 star_200_b:70 0.84675972450264
72 star_200_b:71 0.446055660901433
73 s9:D 0.582347708251381
74 star_200_b:73 0.878001871117175
75 star_200_b:74 0.958628037860407
76 star_200_b:75 0.348265233008487
77 star_200_b:76 0.0970578400556897
78 star_200_b:77 0.909650648992987
79 star_200_b:78 0.961816771001953
80 star_200_b:79 0.436271264013104
81 star_200_b:80 0.639624853699067
82 s10:RESET_B 0.701396648409827
83 star_200_b:82 0.878955253803469
84 star_200_b:83 0.804688872915417
85 star_200_b:84 0.95379574231413
86 star_200_b:85 0.31606593054411
87 star_200_b:86 0.0265557129566734
88 star_200_b:87 0.564961318459839
89 star_200_b:88 0.354960521389566
90 star_200_b:89 0.0981369192668584
91 s11:CLK 0.820304332749397
92 star_200_b:91 0.274776945543916
93 star_200_b:92 0.084040770188091
94 star_200_b:93 0.119699429995825
95 star_200_b:94 0.6133148828026
96 star_200_b:95 0.0893128543546775
97 star_200_b:96 0.34819886668672
98 s12:CLK 0.620298174370668
99 star_200_b:98 0.35453611187424
100 star_200_b:99 0.949969065954085
101 s13:CLK 0.293391570124357
102 star_200_b:101 0.254116704308761
103 star_200_b:102 0.670373392474341
104 star_200_b:103 0.0920392548165785
105 star_200_b:104 0.650465677184619
106 star_200_b:105 0.114240898505222
107 star_200_b:106 0.347324667587316
108 star_200_b:107 0.62022443647503
109 s14:CLK 0.59577996465148
110 star_200_b:109 0.509985332849679
111 star_200_b:110 0.670917122204046
112 star_200_b:111 0.824022825427825
113 star_200_b:112 0.8049558028831
114 star_200_b:113 0.396378348093112
115 s15:CLK 0.21283517274154
116 star_200_b:115 0.901255802412971
117 star_200_b:116 0.430550451348375
118 star_200_b:117 0.29668821425696
119 star_200_b:118 0.53800335176422
120 s16:RESET_B 0.42533341723721
121 star_200_b:120 0.799128427298049
122 star_200_b:121 0.395547620959077
123 star_200_b:122 0.0285282479179421
124 s17:RESET_B 0.36159553223938
125 star_200_b:124 0.907694060133268
126 star_200_b:125 0.457860910690098
127 s18:D 0.235081320522592
128 star_200_b:127 0.444694129605747
129 star_200_b:128 0.852150068778189
130 star_200_b:129 0.165976805031205
131 star_200_b:130 0.16570588901441
132 star_200_b:131 0.84258271272423
133 s19:D 0.492616017216372
134 star_200_b:133 0.763626872273814
135 star_200_b:134 0.171520341753637
136 star_200_b:135 0.723602000071745
137 s20:D 0.61222286310677
138 star_200_b:137 0.305028521305662
139 star_200_b:138 0.102114265764706
140 star_200_b:139 0.502313521569736
141 star_200_b:140 0.773880839127959
142 star_200_b:141 0.842383839543002
143 star_200_b:142 0.60483046555046
144 s21:RESET_B 0.913412340880821
145 star_200_b:144 0.849287024703665
146 star_200_b:145 0.8832155854459
147 star_200_b:146 0.266003340190037
148 star_200_b:147 0.695006946280499
149 star_200_b:148 0.208338158341319
150 star_200_b:149 0.285569376163229
151 star_200_b:150 0.341801050545233
152 star_200_b:151 0.307411173138442
153 s22:CLK 0.766666998132904
154 star_200_b:153 0.0514341683247895
155 star_200_b:154 0.901186028592874
156 star_200_b:155 0.226170642466407
157 star_200_b:156 0.109869360912455
158 star_200_b:157 0.890169581875758
159 star_200_b:158 0.201076873038085
160 star_200_b:159 0.102713066205563
161 s23:CLK 0.741218250243013
162 star_200_b:161 0.966507856505166
163 star_200_b:162 0.596194308544749
164 star_200_b:163 0.034004765679061
165 star_200_b:164 0.040817093850464
166 star_200_b:165 0.778926590000886
167 s24:CLK 0.207818643517594
168 star_200_b:167 0.681827359828871
169 star_200_b:168 0.0623791007446875
170 star_200_b:169 0.973302899757329
171 star_200_b:170 0.460107641502523
172 star_200_b:171 0.166975571432057
173 star_200_b:172 0.523806202927173
174 s25:CLK 0.0607211715543877
175 star_200_b:174 0.746708750546769
176 star_200_b:175 0.39795032658343
177 star_200_b:176 0.193055635223782
178 star_200_b:177 0.91095983887647
179 star_200_b:178 0.470538278969193
180 star_200_b:179 0.887260314499029
181 star_200_b:180 0.509151072114227
182 star_200_b:181 0.76543407387803
183 star_200_b:182 0.978789973257655
184 s26:D 0.279156763866683
185 star_200_b:184 0.425757123350055
186 star_200_b:185 0.80284996287069
187 star_200_b:186 0.522169911304942
188 star_200_b:187 0.280836574288696
189 star_200_b:188 0.315390972642847
190 star_200_b:189 0.731276598799356
191 star_200_b:190 0.761974160119744
192 s27:CLK 0.404239515554923
193 star_200_b:192 0.293951942249956
194 star_200_b:193 0.611066424722353
195 star_200_b:194 0.175800195499973
196 star_200_b:195 0.256817622560667
197 star_200_b:196 0.281645898940431
198 star_200_b:197 0.432476146885597
199 star_200_b:198 0.161886495285123
200 s28:CLK 0.145935054753774

*RES
1 star_200_b:1 drv:Q 0.0247482203477951
2 star_200_b:2 star_200_b:1 0.0082076593998925
3 star_200_b:3 star_200_b:2 0.00784372673184913
4 star_200_b:4 star_200_b:3 0.0118757266895135
5 star_200_b:5 star_200_b:4 0.00919271550040062
6 star_200_b:6 star_200_b:5 0.00991503187520473
7 star_200_b:7 star_200_b:6 0.0106397358762405
8 star_200_b:8 star_200_b:7 0.00384777555736808
9 star_200_b:9 star_200_b:8 0.0188283226900959
10 s1:CLK star_200_b:9 0.0244515432922027
11 star_200_b:11 star_200_b:1 0.0112786715094766
12 star_200_b:12 star_200_b:11 0.0108325431694467
13 star_200_b:13 star_200_b:12 0.0135117826529923
14 star_200_b:14 star_200_b:13 0.0290215699719091
15 s2:CLK star_200_b:14 0.0286459595804604
16 star_200_b:16 star_200_b:1 0.0285752593455368
17 star_200_b:17 star_200_b:16 0.00828338795622529
18 star_200_b:18 star_200_b:17 0.0207900009418772
19 star_200_b:19 star_200_b:18 0.0250247150803001
20 star_200_b:20 star_200_b:19 0.0220002331853095
21 star_200_b:21 star_200_b:20 0.0241889423537246
22 star_200_b:22 star_200_b:21 0.0286028781804262
23 star_200_b:23 star_200_b:22 0.0205412677578165
24 star_200_b:24 star_200_b:23 0.022668152133387
25 s3:D star_200_b:24 0.00655481439433461
26 star_200_b:26 star_200_b:1 0.0188333838017778
27 star_200_b:27 star_200_b:26 0.00805023651691168
28 star_200_b:28 star_200_b:27 0.0122451902381465
29 star_200_b:29 star_200_b:28 0.00507881775200985
30 star_200_b:30 star_200_b:29 0.0237202573610695
31 star_200_b:31 star_200_b:30 0.00368464994323119
32 s4:RESET_B star_200_b:31 0.00435222519621451
33 star_200_b:33 star_200_b:1 0.0211361619546802
34 star_200_b:34 star_200_b:33 0.0144324072534155
35 star_200_b:35 star_200_b:34 0.0191481522260897
36 star_200_b:36 star_200_b:35 0.0158852734881628
37 star_200_b:37 star_200_b:36 0.011603753126679
38 star_200_b:38 star_200_b:37 0.0244815229075861
39 star_200_b:39 star_200_b:38 0.0132765407886172
40 star_200_b:40 star_200_b:39 0.0112032725853954
41 star_200_b:41 star_200_b:40 0.0120738144873896
42 s5:RESET_B star_200_b:41 0.00551528758590718
43 star_200_b:43 star_200_b:1 0.0231460871374761
44 star_200_b:44 star_200_b:43 0.0276739274200577
45 star_200_b:45 star_200_b:44 0.00168387151123638
46 star_200_b:46 star_200_b:45 0.0226439409147899
47 star_200_b:47 star_200_b:46 0.0293242376718782
48 star_200_b:48 star_200_b:47 0.00591318685631752
49 s6:CLK star_200_b:48 0.0244354667970437
50 star_200_b:50 star_200_b:1 0.0196890661561347
51 star_200_b:51 star_200_b:50 0.00871057268817455
52 star_200_b:52 star_200_b:51 0.0100420134639121
53 star_200_b:53 star_200_b:52 0.0165983894696981
54 star_200_b:54 star_200_b:53 0.0225752850558815
55 star_200_b:55 star_200_b:54 0.0149838008323367
56 s7:D star_200_b:55 0.00839715928953246
57 star_200_b:57 star_200_b:1 0.0081904674049912
58 star_200_b:58 star_200_b:57 0.0288447920198265
59 star_200_b:59 star_200_b:58 0.0249199831440222
60 star_200_b:60 star_200_b:59 0.0289487734900296
61 star_200_b:61 star_200_b:60 0.0285333252595116
62 star_200_b:62 star_200_b:61 0.0270140028456715
63 star_200_b:63 star_200_b:62 0.0266281092203885
64 star_200_b:64 star_200_b:63 0.00411868246202856
65 star_200_b:65 star_200_b:64 0.00483559641572174
66 star_200_b:66 star_200_b:65 0.00716062610315118
67 star_200_b:67 star_200_b:66 0.00377550252524427
68 star_200_b:68 star_200_b:67 0.00599387051011518
69 s8:D star_200_b:68 0.00772424125762151
70 star_200_b:70 star_200_b:1 0.0245876253286094
71 star_200_b:71 star_200_b:70 0.00142144910628193
72 s9:D star_200_b:71 0.0177910331265736
73 star_200_b:73 star_200_b:1 0.0201501176181227
74 star_200_b:74 star_200_b:73 0.0297974498315738
75 star_200_b:75 star_200_b:74 0.0129949079455262
76 star_200_b:76 star_200_b:75 0.0148014412928168
77 star_200_b:77 star_200_b:76 0.0123835427641963
78 star_200_b:78 star_200_b:77 0.00755823682979975
79 star_200_b:79 star_200_b:78 0.0204143466614642
80 star_200_b:80 star_200_b:79 0.02852486853438
81 s10:RESET_B star_200_b:80 0.0181521109146546
82 star_200_b:82 star_200_b:1 0.0212731652393725
83 star_200_b:83 star_200_b:82 0.00652498972715959
84 star_200_b:84 star_200_b:83 0.00526842925892173
85 star_200_b:85 star_200_b:84 0.0146135678956135
86 star_200_b:86 star_200_b:85 0.0267106956831983
87 star_200_b:87 star_200_b:86 0.0174199986774617
88 star_200_b:88 star_200_b:87 0.0117802031773146
89 star_200_b:89 star_200_b:88 0.00960491732785548
90 s11:CLK star_200_b:89 0.0135352990818803
91 star_200_b:91 star_200_b:1 0.0262436886890807
92 star_200_b:92 star_200_b:91 0.0208645615355593
93 star_200_b:93 star_200_b:92 0.0291792558232828
94 star_200_b:94 star_200_b:93 0.0114434595361184
95 star_200_b:95 star_200_b:94 0.0236372146969193
96 star_200_b:96 star_200_b:95 0.0188017625015716
97 s12:CLK star_200_b:96 0.0280165717056901
98 star_200_b:98 star_200_b:1 0.011618556071668
99 star_200_b:99 star_200_b:98 0.024085908968557
100 s13:CLK star_200_b:99 0.0196791155814788
101 star_200_b:101 star_200_b:1 0.0231759728793056
102 star_200_b:102 star_200_b:101 0.0252788699416794
103 star_200_b:103 star_200_b:102 0.012089122677336
104 star_200_b:104 star_200_b:103 0.0251337247663421
105 star_200_b:105 star_200_b:104 0.00725775532959733
106 star_200_b:106 star_200_b:105 0.0173452822934823
107 star_200_b:107 star_200_b:106 0.0217433834467902
108 s14:CLK star_200_b:107 0.019123969693546
109 star_200_b:109 star_200_b:1 0.0279289391931647
110 star_200_b:110 star_200_b:109 0.00578941696285545
111 star_200_b:111 star_200_b:110 0.0226139660198742
112 star_200_b:112 star_200_b:111 0.0106582235609879
113 star_200_b:113 star_200_b:112 0.0285197526365806
114 s15:CLK star_200_b:113 0.00249064114926761
115 star_200_b:115 star_200_b:1 0.0265760766525368
116 star_200_b:116 star_200_b:115 0.0212850777606104
117 star_200_b:117 star_200_b:116 0.00985272870973372
118 star_200_b:118 star_200_b:117 0.0137612800649806
119 s16:RESET_B star_200_b:118 0.0124655068746721
120 star_200_b:120 star_200_b:1 0.00428017150351419
121 star_200_b:121 star_200_b:120 0.00899872006404109
122 star_200_b:122 star_200_b:121 0.0257491310536621
123 s17:RESET_B star_200_b:122 0.0191916354513342
124 star_200_b:124 star_200_b:1 0.0241569195318978
125 star_200_b:125 star_200_b:124 0.0299028609066095
126 s18:D star_200_b:125 0.00588698883815475
127 star_200_b:127 star_200_b:1 0.0247873403296881
128 star_200_b:128 star_200_b:127 0.0242161481052715
129 star_200_b:129 star_200_b:128 0.0145768916798033
130 star_200_b:130 star_200_b:129 0.0124945482713077
131 star_200_b:131 star_200_b:130 0.0257666448695621
132 s19:D star_200_b:131 0.0203846690170709
133 star_200_b:133 star_200_b:1 0.0286848171071718
134 star_200_b:134 star_200_b:133 0.0173728593197367
135 star_200_b:135 star_200_b:134 0.00977461126923158
136 s20:D star_200_b:135 0.00733613064140034
137 star_200_b:137 star_200_b:1 0.00237479144855052
138 star_200_b:138 star_200_b:137 0.0060648651541308
139 star_200_b:139 star_200_b:138 0.00979799770722635
140 star_200_b:140 star_200_b:139 0.00506869517616897
141 star_200_b:141 star_200_b:140 0.0251607650719854
142 star_200_b:142 star_200_b:141 0.0039198077350302
143 s21:RESET_B star_200_b:142 0.0226362834154418
144 star_200_b:144 star_200_b:1 0.0135836238403054
145 star_200_b:145 star_200_b:144 0.024803042894905
146 star_200_b:146 star_200_b:145 0.00168680217660544
147 star_200_b:147 star_200_b:146 0.0270900401982819
148 star_200_b:148 star_200_b:147 0.00502686569491864
149 star_200_b:149 star_200_b:148 0.0241153313931223
150 star_200_b:150 star_200_b:149 0.00517828084075528
151 star_200_b:151 star_200_b:150 0.0108198184886092
152 s22:CLK star_200_b:151 0.00250675682437636
153 star_200_b:153 star_200_b:1 0.0121948950187939
154 star_200_b:154 star_200_b:153 0.00330500937867362
155 star_200_b:155 star_200_b:154 0.0231750166588606
156 star_200_b:156 star_200_b:155 0.0184811350292056
157 star_200_b:157 star_200_b:156 0.0283430357731114
158 star_200_b:158 star_200_b:157 0.0185887819981949
159 star_200_b:159 star_200_b:158 0.0197128415093166
160 s23:CLK star_200_b:159 0.0035237683731767
161 star_200_b:161 star_200_b:1 0.0133683865226028
162 star_200_b:162 star_200_b:161 0.0266208557442602
163 star_200_b:163 star_200_b:162 0.0252616994206567
164 star_200_b:164 star_200_b:163 0.0181618081607791
165 star_200_b:165 star_200_b:164 0.00442314431602552
166 s24:CLK star_200_b:165 0.0125960720576047
167 star_200_b:167 star_200_b:1 0.0118969231592738
168 star_200_b:168 star_200_b:167 0.0226457880414728
169 star_200_b:169 star_200_b:168 0.0161257280123691
170 star_200_b:170 star_200_b:169 0.0115260926589738
171 star_200_b:171 star_200_b:170 0.00869141433022471
172 star_200_b:172 star_200_b:171 0.026290960421747
173 s25:CLK star_200_b:172 0.0236411387924573
174 star_200_b:174 star_200_b:1 0.0193394419809639
175 star_200_b:175 star_200_b:174 0.019768096657258
176 star_200_b:176 star_200_b:175 0.0194708319348731
177 star_200_b:177 star_200_b:176 0.0290047515829873
178 star_200_b:178 star_200_b:177 0.0143302265999376
179 star_200_b:179 star_200_b:178 0.00301698394081765
180 star_200_b:180 star_200_b:179 0.0044662013126473
181 star_200_b:181 star_200_b:180 0.00573185450125065
182 star_200_b:182 star_200_b:181 0.0148060243626595
183 s26:D star_200_b:182 0.00309269908956701
184 star_200_b:184 star_200_b:1 0.0137717407495393
185 star_200_b:185 star_200_b:184 0.0289154025136902
186 star_200_b:186 star_200_b:185 0.023674539200984
187 star_200_b:187 star_200_b:186 0.0154370909366072
188 star_200_b:188 star_200_b:187 0.0228115426584867
189 star_200_b:189 star_200_b:188 0.0259683064113909
190 star_200_b:190 star_200_b:189 0.0237412052643264
191 s27:CLK star_200_b:190 0.00566432938782757
192 star_200_b:192 star_200_b:1 0.0291736805985014
193 star_200_b:193 star_200_b:192 0.0198017177050328
194 star_200_b:194 star_200_b:193 0.0264190532146156
195 star_200_b:195 star_200_b:194 0.00573030110833025
196 star_200_b:196 star_200_b:195 0.0106673042593815
197 star_200_b:197 star_200_b:196 0.00423163194989938
198 star_200_b:198 star_200_b:197 0.00751014422888245
199 s28:CLK star_200_b:198 0.00207222298647179
*END
