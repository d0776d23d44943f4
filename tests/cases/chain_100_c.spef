*SPEF "IEEE 1481-1998"
*DESIGN "chain_100_c"
*DATE "seed 1015"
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

*NAME_MAP
*1 chain_100_c
*2 drv
*3 s1

*D_NET *1 104.330243377797

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 1.70741235397062
2 *1:1 1.06648097246948
3 *1:2 1.13116443586168
4 *1:3 0.0530351538133986
5 *1:4 1.22399509324564
6 *1:5 1.70151102778597
7 *1:6 1.56462939565379
8 *1:7 0.41651289169661
9 *1:8 1.34745344487944
10 *1:9 0.615679110855532
11 *1:10 0.840300597924393
12 *1:11 0.79558973145024
13 *1:12 1.68033699244962
14 *1:13 1.50355960126006
15 *1:14 1.34825626179634
16 *1:15 1.18960923938902
17 *1:16 0.682221108647754
18 *1:17 0.735528066055158
19 *1:18 0.869896959664573
20 *1:19 0.809966305948892
21 *1:20 1.52632757656587
22 *1:21 0.362474471804832
23 *1:22 1.36211726560714
24 *1:23 1.13094603993799
25 *1:24 1.50783420973671
26 *1:25 1.30974444166169
27 *1:26 1.52434996405051
28 *1:27 0.739825595496823
29 *1:28 0.642500514116057
30 *1:29 0.0934544479219927
31 *1:30 0.0574052989896691
32 *1:31 1.83870677747958
33 *1:32 1.67578917217465
34 *1:33 0.58792774118901
35 *1:34 0.297636099628391
36 *1:35 1.58932475607824
37 *1:36 1.6084605972069
38 *1:37 1.78123568044777
39 *1:38 1.8556753663139
40 *1:39 1.55054058432705
41 *1:40 0.417345405386638
42 *1:41 0.674048788931977
43 *1:42 1.57083839674357
44 *1:43 1.48133973530642
45 *1:44 0.158976905322432
46 *1:45 1.00380101519975
47 *1:46 1.76530778824009
48 *1:47 0.856804919388034
49 *1:48 1.30043194728688
50 *1:49 0.163016481301137
51 *1:50 0.728576011587847
52 *1:51 0.266091532988611
53 *1:52 0.751468910931174
54 *1:53 0.811253853428668
55 *1:54 1.1842715908894
56 *1:55 1.81706824850722
57 *1:56 0.377835020967204
58 *1:57 0.947658938825746
59 *1:58 1.41749074250653
60 *1:59 1.85410695644969
61 *1:60 1.01555669240801
62 *1:61 1.59569531039791
63 *1:62 0.12302854632884
64 *1:63 1.30719690415184
65 *1:64 0.13852923856278
66 *1:65 1.61360978119406
67 *1:66 1.29567934869227
68 *1:67 0.600541267759511
69 *1:68 0.240406083562251
70 *1:69 1.60115483016994
71 *1:70 0.848534974122465
72 *1:71 0.903175554115754
73 *1:72 1.08398402748787
74 *1:73 1.77880800306439
75 *1:74 1.80581340164296
76 *1:75 0.0685958030739565
77 *1:76 0.185041725338622
78 *1:77 0.675138106283796
79 *1:78 0.839677233444551
80 *1:79 0.825377973225658
81 *1:80 0.731673061093749
82 *1:81 0.884105163992533
83 *1:82 1.36725071507372
84 *1:83 1.4892097221404
85 *1:84 1.95908716839312
86 *1:85 0.991749336357204
87 *1:86 0.492037507058331
88 *1:87 0.779744388818899
89 *1:88 0.906523601160621
90 *1:89 1.87502518984556
91 *1:90 0.126643172460568
92 *1:91 0.72199333181688
93 *1:92 1.2354343566889
94 *1:93 1.57746758232058
95 *1:94 1.70248851847155
96 *1:95 0.902420927416921
97 *1:96 0.591094300909757
98 *1:97 1.72619242189358
99 *1:98 1.17239231895867
100 *3:RESET_B 0.679017252155758

*RES
1 *1:1 *2:Q 0.0190583683420531
2 *1:2 *1:1 0.0175936746421536
3 *1:3 *1:2 0.00462261650846625
4 *1:4 *1:3 0.00800482352271509
5 *1:5 *1:4 0.00735320826064301
6 *1:6 *1:5 0.0282396550568404
7 *1:7 *1:6 0.00200562341658022
8 *1:8 *1:7 0.010901629474959
9 *1:9 *1:8 0.0115681428572489
10 *1:10 *1:9 0.0165085618003935
11 *1:11 *1:10 0.0169026071390346
12 *1:12 *1:11 0.0108530295768183
13 *1:13 *1:12 0.00819527549666823
14 *1:14 *1:13 0.00789423124398374
15 *1:15 *1:14 0.00830072676779534
16 *1:16 *1:15 0.00834900631670525
17 *1:17 *1:16 0.0251103956396697
18 *1:18 *1:17 0.0056390891844176
19 *1:19 *1:18 0.0202912614746649
20 *1:20 *1:19 0.0297920585672972
21 *1:21 *1:20 0.0131933172912113
22 *1:22 *1:21 0.0112234511437036
23 *1:23 *1:22 0.00224214805353816
24 *1:24 *1:23 0.0104426252422689
25 *1:25 *1:24 0.00317111374808002
26 *1:26 *1:25 0.0173272288109423
27 *1:27 *1:26 0.0279087059783163
28 *1:28 *1:27 0.0239850603393195
29 *1:29 *1:28 0.0207623854194515
30 *1:30 *1:29 0.0288586434768501
31 *1:31 *1:30 0.0180779143290905
32 *1:32 *1:31 0.0155940319873791
33 *1:33 *1:32 0.0239202119285883
34 *1:34 *1:33 0.0260957689198457
35 *1:35 *1:34 0.00965350257012916
36 *1:36 *1:35 0.0258124096900889
37 *1:37 *1:36 0.00521331068252902
38 *1:38 *1:37 0.00412620943398801
39 *1:39 *1:38 0.00929685527398645
40 *1:40 *1:39 0.00884401633124697
41 *1:41 *1:40 0.00986632413094878
42 *1:42 *1:41 0.0261051345111617
43 *1:43 *1:42 0.00183845269962895
44 *1:44 *1:43 0.0293389174820794
45 *1:45 *1:44 0.00718272608059214
46 *1:46 *1:45 0.0174616206081269
47 *1:47 *1:46 0.0209861528927072
48 *1:48 *1:47 0.0277738731668768
49 *1:49 *1:48 0.0147495579458546
50 *1:50 *1:49 0.027332058469883
51 *1:51 *1:50 0.0166216517186912
52 *1:52 *1:51 0.013999218655144
53 *1:53 *1:52 0.0273749181065991
54 *1:54 *1:53 0.0222230933925716
55 *1:55 *1:54 0.0260898776241296
56 *1:56 *1:55 0.0129690599515018
57 *1:57 *1:56 0.00412929538323768
58 *1:58 *1:57 0.0207627597405837
59 *1:59 *1:58 0.0190238596741639
60 *1:60 *1:59 0.0235039266349607
61 *1:61 *1:60 0.00442133248523154
62 *1:62 *1:61 0.00443795146141246
63 *1:63 *1:62 0.016916964717287
64 *1:64 *1:63 0.0291506704543364
65 *1:65 *1:64 0.0274061436703898
66 *1:66 *1:65 0.0198544142272097
67 *1:67 *1:66 0.0194139701527221
68 *1:68 *1:67 0.0194269100734445
69 *1:69 *1:68 0.0167726713036023
70 *1:70 *1:69 0.0216404846167759
71 *1:71 *1:70 0.0279793671125922
72 *1:72 *1:71 0.0191678837258651
73 *1:73 *1:72 0.00927568868767582
74 *1:74 *1:73 0.0185841078383354
75 *1:75 *1:74 0.0298961630655914
76 *1:76 *1:75 0.0175624313931605
77 *1:77 *1:76 0.0238503256591826
78 *1:78 *1:77 0.00968244169655593
79 *1:79 *1:78 0.0278176336010297
80 *1:80 *1:79 0.0232491182774485
81 *1:81 *1:80 0.0140931638868388
82 *1:82 *1:81 0.00977668114730384
83 *1:83 *1:82 0.013217199257773
84 *1:84 *1:83 0.0214546142693091
85 *1:85 *1:84 0.01823535262948
86 *1:86 *1:85 0.0026271589257062
87 *1:87 *1:86 0.00465388148068815
88 *1:88 *1:87 0.0115972155813176
89 *1:89 *1:88 0.00944054180891338
90 *1:90 *1:89 0.0193207163888993
91 *1:91 *1:90 0.0222260089593327
92 *1:92 *1:91 0.0156534218344017
93 *1:93 *1:92 0.00183907589568375
94 *1:94 *1:93 0.0205523580548675
95 *1:95 *1:94 0.00507645054857481
96 *1:96 *1:95 0.00264803342663555
97 *1:97 *1:96 0.0210398613049885
98 *1:98 *1:97 0.00412661691076214
99 *3:RESET_B *1:98 0.0151263199953812
*END
