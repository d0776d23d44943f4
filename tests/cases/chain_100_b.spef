*SPEF "IEEE 1481-1998"
*DESIGN "chain_100_b"
*DATE "seed 1014"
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

*D_NET chain_100_b 0.101335796889279

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.00152164273718531
2 chain_100_b:1 0.000413325775659561
3 chain_100_b:2 0.00128139753475298
4 chain_100_b:3 0.000150509624342109
5 chain_100_b:4 0.00196860728367492
6 chain_100_b:5 0.00198270035997339
7 chain_100_b:6 0.000676916488643817
8 chain_100_b:7 0.000476272101823883
9 chain_100_b:8 0.00142229841846963
10 chain_100_b:9 0.00196971346119197
11 chain_100_b:10 0.00182556545646279
12 chain_100_b:11 0.0012766661001692
13 chain_100_b:12 0.00149765263402552
14 chain_100_b:13 0.00127625913620854
15 chain_100_b:14 0.000159339736320372
16 chain_100_b:15 0.000522200513230598
17 chain_100_b:16 0.00182670574532535
18 chain_100_b:17 0.00157156621482159
19 chain_100_b:18 0.00131974677741332
20 chain_100_b:19 0.00144029671563814
21 chain_100_b:20 0.000769820413376325
22 chain_100_b:21 0.000175584675819353
23 chain_100_b:22 0.00191418293317544
24 chain_100_b:23 0.000865251033698069
25 chain_100_b:24 0.000849918159413631
26 chain_100_b:25 0.00166734728031462
27 chain_100_b:26 0.000215539746105432
28 chain_100_b:27 0.00177694154033049
29 chain_100_b:28 0.000894282687162038
30 chain_100_b:29 0.000790683628742245
31 chain_100_b:30 0.00135767489194004
32 chain_100_b:31 0.00121824651509289
33 chain_100_b:32 0.00188543141417959
34 chain_100_b:33 0.00107165736754482
35 chain_100_b:34 0.000302017922975365
36 chain_100_b:35 0.000871204009048499
37 chain_100_b:36 0.00016764727375593
38 chain_100_b:37 0.00125992282384926
39 chain_100_b:38 0.000433030466598722
40 chain_100_b:39 0.00189596152608189
41 chain_100_b:40 0.00132516405619847
42 chain_100_b:41 0.000603335900778111
43 chain_100_b:42 0.000676033017381718
44 chain_100_b:43 0.00169275219804756
45 chain_100_b:44 0.000841123307033243
46 chain_100_b:45 0.00112339900982807
47 chain_100_b:46 0.000951086885846617
48 chain_100_b:47 0.00105759374689495
49 chain_100_b:48 0.00161532398409852
50 chain_100_b:49 0.00182268465651318
51 chain_100_b:50 0.000984160441803143
52 chain_100_b:51 0.000102873729524561
53 chain_100_b:52 0.00163269534621891
54 chain_100_b:53 0.000179544324377769
55 chain_100_b:54 0.000826845281861268
56 chain_100_b:55 0.00191339086720896
57 chain_100_b:56 0.000700317122774492
58 chain_100_b:57 0.00144771744537884
59 chain_100_b:58 0.00139466021771939
60 chain_100_b:59 0.000600823189478248
61 chain_100_b:60 0.0011157438110955
62 chain_100_b:61 0.00107075565162439
63 chain_100_b:62 0.00116298842313049
64 chain_100_b:63 9.41348112825837e-05
65 chain_100_b:64 0.000232161938579636
66 chain_100_b:65 0.00178921248677577
67 chain_100_b:66 0.000286434280419773
68 chain_100_b:67 0.000105440088599444
69 chain_100_b:68 5.13314420306846e-05
70 chain_100_b:69 0.000844883698377573
71 chain_100_b:70 0.000372206130256938
72 chain_100_b:71 0.00180842345935205
73 chain_100_b:72 0.00150707085659229
74 chain_100_b:73 0.000477127315899963
75 chain_100_b:74 0.000917759452781649
76 chain_100_b:75 0.0017095983356984
77 chain_100_b:76 0.000509920090539842
78 chain_100_b:77 0.00159318009841485
79 chain_100_b:78 0.000121798360522935
80 chain_100_b:79 0.000787382050653239
81 chain_100_b:80 0.00148026780675727
82 chain_100_b:81 0.000603413054180438
83 chain_100_b:82 0.00168639439547674
84 chain_100_b:83 0.000796281883049454
85 chain_100_b:84 6.7113686807101e-05
86 chain_100_b:85 0.00110146162446669
87 chain_100_b:86 0.0016974711586891
88 chain_100_b:87 0.000941314283635238
89 chain_100_b:88 0.00129386432802008
90 chain_100_b:89 0.000143125902431648
91 chain_100_b:90 0.000457953274810345
92 chain_100_b:91 0.000877764366579015
93 chain_100_b:92 0.00185905281522431
94 chain_100_b:93 0.00083949290375552
95 chain_100_b:94 0.000682615819686758
96 chain_100_b:95 0.00105066710703836
97 chain_100_b:96 0.00141280730251543
98 chain_100_b:97 0.000718509942913123
99 chain_100_b:98 0.000275676780793132
100 s1:RESET_B 0.000339741816317772

*RES
1 chain_100_b:1 drv:Q 25.0577123386082
2 chain_100_b:2 chain_100_b:1 11.0404373664324
3 chain_100_b:3 chain_100_b:2 21.0701806013977
4 chain_100_b:4 chain_100_b:3 4.56642421741277
5 chain_100_b:5 chain_100_b:4 12.947143750221
6 chain_100_b:6 chain_100_b:5 18.9508082193611
7 chain_100_b:7 chain_100_b:6 2.61458492455518
8 chain_100_b:8 chain_100_b:7 1.52173117068776
9 chain_100_b:9 chain_100_b:8 20.4434474068757
10 chain_100_b:10 chain_100_b:9 25.4154371799338
11 chain_100_b:11 chain_100_b:10 5.06170310765922
12 chain_100_b:12 chain_100_b:11 19.5250650961646
13 chain_100_b:13 chain_100_b:12 9.25174074763374
14 chain_100_b:14 chain_100_b:13 17.4178347308615
15 chain_100_b:15 chain_100_b:14 25.8254739162652
16 chain_100_b:16 chain_100_b:15 11.3195186768041
17 chain_100_b:17 chain_100_b:16 8.48585713672174
18 chain_100_b:18 chain_100_b:17 25.8420515453959
19 chain_100_b:19 chain_100_b:18 2.02530245410037
20 chain_100_b:20 chain_100_b:19 7.79612851060919
21 chain_100_b:21 chain_100_b:20 28.6689621284654
22 chain_100_b:22 chain_100_b:21 21.2757060849736
23 chain_100_b:23 chain_100_b:22 20.8494215765456
24 chain_100_b:24 chain_100_b:23 25.078493978291
25 chain_100_b:25 chain_100_b:24 21.3684676920847
26 chain_100_b:26 chain_100_b:25 2.25824709922723
27 chain_100_b:27 chain_100_b:26 5.20631365211613
28 chain_100_b:28 chain_100_b:27 10.4904751380967
29 chain_100_b:29 chain_100_b:28 16.7802734567415
30 chain_100_b:30 chain_100_b:29 8.85441075141146
31 chain_100_b:31 chain_100_b:30 21.7119042579746
32 chain_100_b:32 chain_100_b:31 23.0911186898572
33 chain_100_b:33 chain_100_b:32 9.55269246394144
34 chain_100_b:34 chain_100_b:33 15.5630613194727
35 chain_100_b:35 chain_100_b:34 19.6325923237696
36 chain_100_b:36 chain_100_b:35 28.4241460804062
37 chain_100_b:37 chain_100_b:36 28.4615024640992
38 chain_100_b:38 chain_100_b:37 5.82377338521218
39 chain_100_b:39 chain_100_b:38 9.00199087407992
40 chain_100_b:40 chain_100_b:39 12.7052657579553
41 chain_100_b:41 chain_100_b:40 22.3256367441075
42 chain_100_b:42 chain_100_b:41 18.7368055947799
43 chain_100_b:43 chain_100_b:42 16.417486840387
44 chain_100_b:44 chain_100_b:43 14.7136564702663
45 chain_100_b:45 chain_100_b:44 25.6682563955023
46 chain_100_b:46 chain_100_b:45 13.2469419619379
47 chain_100_b:47 chain_100_b:46 8.56607728764074
48 chain_100_b:48 chain_100_b:47 21.5805933068042
49 chain_100_b:49 chain_100_b:48 6.92628822480174
50 chain_100_b:50 chain_100_b:49 11.2120265296722
51 chain_100_b:51 chain_100_b:50 20.8173783405982
52 chain_100_b:52 chain_100_b:51 27.8915764228365
53 chain_100_b:53 chain_100_b:52 24.4420524990491
54 chain_100_b:54 chain_100_b:53 27.2031547674341
55 chain_100_b:55 chain_100_b:54 19.3560819391248
56 chain_100_b:56 chain_100_b:55 2.70014799033754
57 chain_100_b:57 chain_100_b:56 3.64570548797195
58 chain_100_b:58 chain_100_b:57 24.0238588510974
59 chain_100_b:59 chain_100_b:58 3.2341768837115
60 chain_100_b:60 chain_100_b:59 19.6149052482899
61 chain_100_b:61 chain_100_b:60 20.9125213879851
62 chain_100_b:62 chain_100_b:61 11.7541323212747
63 chain_100_b:63 chain_100_b:62 2.29349299617012
64 chain_100_b:64 chain_100_b:63 26.1139059208357
65 chain_100_b:65 chain_100_b:64 25.5695543215275
66 chain_100_b:66 chain_100_b:65 20.8074195327051
67 chain_100_b:67 chain_100_b:66 18.5629296947644
68 chain_100_b:68 chain_100_b:67 4.18728783619787
69 chain_100_b:69 chain_100_b:68 1.94931343963176
70 chain_100_b:70 chain_100_b:69 22.1639140755063
71 chain_100_b:71 chain_100_b:70 18.9214823727631
72 chain_100_b:72 chain_100_b:71 5.84524269009578
73 chain_100_b:73 chain_100_b:72 13.6955513357795
74 chain_100_b:74 chain_100_b:73 9.11452140873246
75 chain_100_b:75 chain_100_b:74 29.997190245998
76 chain_100_b:76 chain_100_b:75 10.7051252410777
77 chain_100_b:77 chain_100_b:76 19.6912184412692
78 chain_100_b:78 chain_100_b:77 24.9885912351965
79 chain_100_b:79 chain_100_b:78 21.4691182454458
80 chain_100_b:80 chain_100_b:79 8.09384346297695
81 chain_100_b:81 chain_100_b:80 3.25212424003694
82 chain_100_b:82 chain_100_b:81 12.6631856109257
83 chain_100_b:83 chain_100_b:82 15.9521998019584
84 chain_100_b:84 chain_100_b:83 16.1399008142327
85 chain_100_b:85 chain_100_b:84 26.6624384208004
86 chain_100_b:86 chain_100_b:85 29.7365301159624
87 chain_100_b:87 chain_100_b:86 2.54443580938019
88 chain_100_b:88 chain_100_b:87 4.35062528517695
89 chain_100_b:89 chain_100_b:88 25.3765600517803
90 chain_100_b:90 chain_100_b:89 21.3742039955095
91 chain_100_b:91 chain_100_b:90 21.9927331049217
92 chain_100_b:92 chain_100_b:91 2.02024099265506
93 chain_100_b:93 chain_100_b:92 10.5244751563798
94 chain_100_b:94 chain_100_b:93 7.1401842609371
95 chain_100_b:95 chain_100_b:94 10.8131524564782
96 chain_100_b:96 chain_100_b:95 16.2968317554047
97 chain_100_b:97 chain_100_b:96 18.8040493502262
98 chain_100_b:98 chain_100_b:97 19.5703122703302
99 s1:RESET_B chain_100_b:98 10.42783445115
*END
