*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_100_b"
*DATE "seed 1050"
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

*D_NET unbalanced_100_b 0.120423137019963

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:RESET_B I *D sg13g2_dfrbp_1
*I s3:D I *D sg13g2_dfrbp_1
*I s4:RESET_B I *D sg13g2_dfrbp_1
*I s5:RESET_B I *D sg13g2_dfrbp_1
*I s6:D I *D sg13g2_dfrbp_1
*I s7:D I *D sg13g2_dfrbp_1
*I s8:RESET_B I *D sg13g2_dfrbp_1
*I s9:RESET_B I *D sg13g2_dfrbp_1
*I s10:D I *D sg13g2_dfrbp_1
*I s11:RESET_B I *D sg13g2_dfrbp_1
*I s12:CLK I *D sg13g2_dfrbp_1
*I s13:CLK I *D sg13g2_dfrbp_1
*I s14:RESET_B I *D sg13g2_dfrbp_1
*I s15:CLK I *D sg13g2_dfrbp_1
*I s16:D I *D sg13g2_dfrbp_1
*I s17:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.0018038623636946
2 unbalanced_100_b:1 0.000764920162692951
3 unbalanced_100_b:2 0.000146221771688105
4 unbalanced_100_b:3 0.00134539136421183
5 unbalanced_100_b:4 0.000270909379662365
6 unbalanced_100_b:5 0.000517092178267898
7 unbalanced_100_b:6 0.00199324994199358
8 unbalanced_100_b:7 0.00199152835478474
9 unbalanced_100_b:8 0.000463699174050517
10 unbalanced_100_b:9 0.00182038685139306
11 unbalanced_100_b:10 0.000532169224800074
12 unbalanced_100_b:11 0.00163946194965689
13 unbalanced_100_b:12 0.000534649162792751
14 unbalanced_100_b:13 0.0011750853865825
15 unbalanced_100_b:14 0.00104507490648027
16 unbalanced_100_b:15 0.00138339867062632
17 unbalanced_100_b:16 0.0016541648210748
18 unbalanced_100_b:17 0.000647365573341718
19 unbalanced_100_b:18 5.6468416292297e-05
20 unbalanced_100_b:19 0.00140654413222939
21 unbalanced_100_b:20 0.00136240155126204
22 unbalanced_100_b:21 0.00151796760317115
23 unbalanced_100_b:22 0.00104070520477547
24 unbalanced_100_b:23 0.000426976301364492
25 unbalanced_100_b:24 0.000766813731416222
26 unbalanced_100_b:25 0.000270107611530623
27 unbalanced_100_b:26 0.00168770613387092
28 unbalanced_100_b:27 0.00147117972459805
29 unbalanced_100_b:28 0.00138852832092456
30 unbalanced_100_b:29 0.000144231526798162
31 unbalanced_100_b:30 0.00104555795515396
32 unbalanced_100_b:31 0.00180893843006937
33 unbalanced_100_b:32 0.00188808655609616
34 s1:D 0.00137598464693345
35 unbalanced_100_b:34 0.00128813935403139
36 s2:RESET_B 0.00135453313702265
37 unbalanced_100_b:36 0.00115292741190029
38 unbalanced_100_b:37 0.000521784082161525
39 unbalanced_100_b:38 0.00161095144732334
40 unbalanced_100_b:39 0.000634254367596615
41 unbalanced_100_b:40 0.000974240594273338
42 s3:D 0.00153079511145901
43 unbalanced_100_b:42 0.000497671864110574
44 s4:RESET_B 0.0018199860006477
45 unbalanced_100_b:44 0.00145800151988518
46 unbalanced_100_b:45 0.00196401221157701
47 unbalanced_100_b:46 0.00038214209726276
48 unbalanced_100_b:47 0.00100283089154222
49 s5:RESET_B 0.00100041978068875
50 unbalanced_100_b:49 0.00197778557362234
51 unbalanced_100_b:50 0.00171030800120091
52 unbalanced_100_b:51 0.00105195480188554
53 unbalanced_100_b:52 0.0012584006897223
54 unbalanced_100_b:53 0.000745111018422935
55 unbalanced_100_b:54 0.0014526124882515
56 s6:D 0.00151502914017169
57 unbalanced_100_b:56 0.00196815754316563
58 unbalanced_100_b:57 0.000984611225059107
59 unbalanced_100_b:58 0.00125643213623659
60 unbalanced_100_b:59 0.0010735726943229
61 unbalanced_100_b:60 0.000837174652214262
62 unbalanced_100_b:61 0.00108796499986473
63 unbalanced_100_b:62 0.000701329058587818
64 unbalanced_100_b:63 0.00122967615709398
65 unbalanced_100_b:64 0.00152952376752455
66 unbalanced_100_b:65 0.00123545016320146
67 unbalanced_100_b:66 0.00140810716370844
68 unbalanced_100_b:67 0.00166351499541405
69 s7:D 0.00163390731741287
70 s8:RESET_B 0.00155814254877654
71 s9:RESET_B 0.000904081932244525
72 s10:D 0.00181770108874208
73 s11:RESET_B 0.00112505527198467
74 unbalanced_100_b:73 0.000218294032843832
75 unbalanced_100_b:74 0.00175353231702628
76 unbalanced_100_b:75 0.0015221251774642
77 unbalanced_100_b:76 0.00140159739015646
78 unbalanced_100_b:77 0.00105991113179706
79 unbalanced_100_b:78 0.00167757694113576
80 unbalanced_100_b:79 0.000915737795365465
81 unbalanced_100_b:80 0.00107342808348889
82 unbalanced_100_b:81 0.00060617723832305
83 unbalanced_100_b:82 0.00195869028383959
84 s12:CLK 0.00105862693750932
85 s13:CLK 0.00192280374820211
86 s14:RESET_B 0.00198264321565314
87 unbalanced_100_b:86 0.000391744789234329
88 unbalanced_100_b:87 0.000892356875094
89 unbalanced_100_b:88 0.00168241587745561
90 unbalanced_100_b:89 0.000580658195741036
91 unbalanced_100_b:90 0.0014402843989473
92 unbalanced_100_b:91 0.000183276812606552
93 unbalanced_100_b:92 0.000384992987371896
94 unbalanced_100_b:93 0.00187440146898867
95 unbalanced_100_b:94 0.00136177612133932
96 unbalanced_100_b:95 0.00181862908960147
97 unbalanced_100_b:96 0.00180968223204196
98 s15:CLK 0.000880050743057777
99 s16:D 0.00167554510430435
100 s17:CLK 0.00199105464677882

*RES
1 unbalanced_100_b:1 drv:Q 5.83486613526478
2 unbalanced_100_b:2 unbalanced_100_b:1 23.7455562472779
3 unbalanced_100_b:3 unbalanced_100_b:2 26.3730401946598
4 unbalanced_100_b:4 unbalanced_100_b:3 24.675971001901
5 unbalanced_100_b:5 unbalanced_100_b:4 23.0307554289131
6 unbalanced_100_b:6 unbalanced_100_b:5 24.0443355724713
7 unbalanced_100_b:7 unbalanced_100_b:6 29.4742070765217
8 unbalanced_100_b:8 unbalanced_100_b:7 29.387073790382
9 unbalanced_100_b:9 unbalanced_100_b:8 8.78330726516633
10 unbalanced_100_b:10 unbalanced_100_b:9 7.04649486120001
11 unbalanced_100_b:11 unbalanced_100_b:10 28.199920916887
12 unbalanced_100_b:12 unbalanced_100_b:11 13.7247300155096
13 unbalanced_100_b:13 unbalanced_100_b:12 27.9644661301809
14 unbalanced_100_b:14 unbalanced_100_b:13 12.4375334711842
15 unbalanced_100_b:15 unbalanced_100_b:14 14.6603243224166
16 unbalanced_100_b:16 unbalanced_100_b:15 13.0567570564944
17 unbalanced_100_b:17 unbalanced_100_b:16 10.2219304893798
18 unbalanced_100_b:18 unbalanced_100_b:17 2.65274541260466
19 unbalanced_100_b:19 unbalanced_100_b:18 2.5636836337279
20 unbalanced_100_b:20 unbalanced_100_b:19 6.20611099437485
21 unbalanced_100_b:21 unbalanced_100_b:20 22.1382571333809
22 unbalanced_100_b:22 unbalanced_100_b:21 26.78174261126
23 unbalanced_100_b:23 unbalanced_100_b:22 15.3950007282253
24 unbalanced_100_b:24 unbalanced_100_b:23 21.8991640877563
25 unbalanced_100_b:25 unbalanced_100_b:24 19.4326260825331
26 unbalanced_100_b:26 unbalanced_100_b:25 17.9952291037316
27 unbalanced_100_b:27 unbalanced_100_b:26 8.36178188589916
28 unbalanced_100_b:28 unbalanced_100_b:27 27.5248615897199
29 unbalanced_100_b:29 unbalanced_100_b:28 9.34389680143935
30 unbalanced_100_b:30 unbalanced_100_b:29 28.1327917663672
31 unbalanced_100_b:31 unbalanced_100_b:30 17.6094235962014
32 unbalanced_100_b:32 unbalanced_100_b:31 14.0664977554157
33 s1:D unbalanced_100_b:32 21.6881275570505
34 unbalanced_100_b:34 unbalanced_100_b:29 27.4863024754983
35 s2:RESET_B unbalanced_100_b:34 28.5133459041192
36 unbalanced_100_b:36 unbalanced_100_b:21 17.7589081381212
37 unbalanced_100_b:37 unbalanced_100_b:36 6.36304580579786
38 unbalanced_100_b:38 unbalanced_100_b:37 29.6908028202869
39 unbalanced_100_b:39 unbalanced_100_b:38 5.0098958980053
40 unbalanced_100_b:40 unbalanced_100_b:39 22.9483378154767
41 s3:D unbalanced_100_b:40 24.8684211637752
42 unbalanced_100_b:42 unbalanced_100_b:21 18.3717193193127
43 s4:RESET_B unbalanced_100_b:42 4.09977487620289
44 unbalanced_100_b:44 unbalanced_100_b:15 6.12063187273535
45 unbalanced_100_b:45 unbalanced_100_b:44 26.1057677503457
46 unbalanced_100_b:46 unbalanced_100_b:45 10.4776732348609
47 unbalanced_100_b:47 unbalanced_100_b:46 16.3896035710314
48 s5:RESET_B unbalanced_100_b:47 24.4865394141613
49 unbalanced_100_b:49 unbalanced_100_b:15 14.2594022989362
50 unbalanced_100_b:50 unbalanced_100_b:49 25.2985857063212
51 unbalanced_100_b:51 unbalanced_100_b:50 4.07457565494674
52 unbalanced_100_b:52 unbalanced_100_b:51 24.1573362332504
53 unbalanced_100_b:53 unbalanced_100_b:52 19.843471969054
54 unbalanced_100_b:54 unbalanced_100_b:53 9.00112750241739
55 s6:D unbalanced_100_b:54 16.7177540090437
56 unbalanced_100_b:56 unbalanced_100_b:5 4.9122279568041
57 unbalanced_100_b:57 unbalanced_100_b:56 10.0515206125495
58 unbalanced_100_b:58 unbalanced_100_b:57 17.9425411349101
59 unbalanced_100_b:59 unbalanced_100_b:58 24.9723674750457
60 unbalanced_100_b:60 unbalanced_100_b:59 15.7016538622891
61 unbalanced_100_b:61 unbalanced_100_b:60 10.1430319843578
62 unbalanced_100_b:62 unbalanced_100_b:61 28.6921459470067
63 unbalanced_100_b:63 unbalanced_100_b:62 27.4801764545104
64 unbalanced_100_b:64 unbalanced_100_b:63 9.80301654761669
65 unbalanced_100_b:65 unbalanced_100_b:64 8.82345163042979
66 unbalanced_100_b:66 unbalanced_100_b:65 8.68159038634061
67 unbalanced_100_b:67 unbalanced_100_b:66 23.6081476111463
68 s7:D unbalanced_100_b:67 13.2592048959338
69 s8:RESET_B unbalanced_100_b:67 24.4547793490405
70 s9:RESET_B unbalanced_100_b:67 11.3114818054538
71 s10:D unbalanced_100_b:65 16.6783677878728
72 s11:RESET_B unbalanced_100_b:65 10.2966767696076
73 unbalanced_100_b:73 unbalanced_100_b:2 5.48909575224027
74 unbalanced_100_b:74 unbalanced_100_b:73 10.3538552055677
75 unbalanced_100_b:75 unbalanced_100_b:74 28.5377747936446
76 unbalanced_100_b:76 unbalanced_100_b:75 24.42295144747
77 unbalanced_100_b:77 unbalanced_100_b:76 10.3141496820921
78 unbalanced_100_b:78 unbalanced_100_b:77 18.6389444731148
79 unbalanced_100_b:79 unbalanced_100_b:78 14.2840286183775
80 unbalanced_100_b:80 unbalanced_100_b:79 20.9704898038194
81 unbalanced_100_b:81 unbalanced_100_b:80 14.0666949089665
82 unbalanced_100_b:82 unbalanced_100_b:81 1.66852643444551
83 s12:CLK unbalanced_100_b:82 21.215349602858
84 s13:CLK unbalanced_100_b:77 14.0050818568624
85 s14:RESET_B unbalanced_100_b:77 1.43097141475858
86 unbalanced_100_b:86 unbalanced_100_b:2 29.3205279105106
87 unbalanced_100_b:87 unbalanced_100_b:86 10.5872770911759
88 unbalanced_100_b:88 unbalanced_100_b:87 9.38027208740828
89 unbalanced_100_b:89 unbalanced_100_b:88 20.9206475984248
90 unbalanced_100_b:90 unbalanced_100_b:89 27.4325621416589
91 unbalanced_100_b:91 unbalanced_100_b:90 28.8610200280812
92 unbalanced_100_b:92 unbalanced_100_b:91 8.21597295863326
93 unbalanced_100_b:93 unbalanced_100_b:92 11.3611341819941
94 unbalanced_100_b:94 unbalanced_100_b:93 16.9483180666869
95 unbalanced_100_b:95 unbalanced_100_b:94 16.8925453400674
96 unbalanced_100_b:96 unbalanced_100_b:95 27.8716602643802
97 s15:CLK unbalanced_100_b:96 22.3311007112609
98 s16:D unbalanced_100_b:94 15.2285153155619
99 s17:CLK unbalanced_100_b:94 29.0057235423594
*END
