*SPEF "IEEE 1481-1998"
*DESIGN "chain_100_a"
*DATE "seed 1013"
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

*D_NET chain_100_a 99.8425554808832

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.755803294115967
2 chain_100_a:1 1.64918538630854
3 chain_100_a:2 1.31066808870608
4 chain_100_a:3 0.811508684755121
5 chain_100_a:4 1.69135482318883
6 chain_100_a:5 0.825177414417271
7 chain_100_a:6 1.46023705053068
8 chain_100_a:7 0.361341388161796
9 chain_100_a:8 0.257571906674804
10 chain_100_a:9 0.534412220575408
11 chain_100_a:10 1.75074804084411
12 chain_100_a:11 1.52839040562091
13 chain_100_a:12 0.909994241018475
14 chain_100_a:13 0.716149633451888
15 chain_100_a:14 1.24297364789558
16 chain_100_a:15 1.89099768484146
17 chain_100_a:16 1.14640710470444
18 chain_100_a:17 0.211704664981996
19 chain_100_a:18 0.342693979757579
20 chain_100_a:19 0.617428737411706
21 chain_100_a:20 1.37955939624774
22 chain_100_a:21 1.18242550207476
23 chain_100_a:22 0.217848078092037
24 chain_100_a:23 1.05365843031597
25 chain_100_a:24 0.270048722370423
26 chain_100_a:25 0.446403704904398
27 chain_100_a:26 1.70149193705178
28 chain_100_a:27 1.37237381509157
29 chain_100_a:28 0.45811392648838
30 chain_100_a:29 1.24178545251587
31 chain_100_a:30 0.151196567529615
32 chain_100_a:31 1.904474748487
33 chain_100_a:32 0.449095484943091
34 chain_100_a:33 1.69707882441433
35 chain_100_a:34 1.92727335328284
36 chain_100_a:35 0.596496810726348
37 chain_100_a:36 0.806841850639394
38 chain_100_a:37 1.28243404497185
39 chain_100_a:38 1.32509886109897
40 chain_100_a:39 1.65663968344555
41 chain_100_a:40 0.806436456037544
42 chain_100_a:41 0.074806252517523
43 chain_100_a:42 1.92092522459619
44 chain_100_a:43 1.85061776750917
45 chain_100_a:44 0.675393665518991
46 chain_100_a:45 0.978897412310443
47 chain_100_a:46 1.97519562185599
48 chain_100_a:47 1.66372704623259
49 chain_100_a:48 0.472719261056505
50 chain_100_a:49 0.917170879959406
51 chain_100_a:50 0.578024845956139
52 chain_100_a:51 1.2407665628353
53 chain_100_a:52 1.19468487221528
54 chain_100_a:53 1.26055311736341
55 chain_100_a:54 0.393651979157473
56 chain_100_a:55 0.660768342256323
57 chain_100_a:56 0.54395673463519
58 chain_100_a:57 1.73787546842191
59 chain_100_a:58 0.0606864818766954
60 chain_100_a:59 1.42597322037248
61 chain_100_a:60 1.09647851572967
62 chain_100_a:61 0.361398739225752
63 chain_100_a:62 0.893963012613919
64 chain_100_a:63 0.727969085913195
65 chain_100_a:64 0.528807830577805
66 chain_100_a:65 0.156231762498318
67 chain_100_a:66 1.98503758982084
68 chain_100_a:67 1.03327724004789
69 chain_100_a:68 0.693398289202007
70 chain_100_a:69 1.77706557407119
71 chain_100_a:70 0.968042140522645
72 chain_100_a:71 0.600383460209149
73 chain_100_a:72 1.4528926403021
74 chain_100_a:73 0.434467806852153
75 chain_100_a:74 1.49668876782039
76 chain_100_a:75 1.8632738782932
77 chain_100_a:76 1.1200265154674
78 chain_100_a:77 0.127480802955422
79 chain_100_a:78 0.67916891444334
80 chain_100_a:79 1.19533738211735
81 chain_100_a:80 1.18410966255682
82 chain_100_a:81 0.862914291033229
83 chain_100_a:82 0.578197445799695
84 chain_100_a:83 1.46826523038849
85 chain_100_a:84 1.07540013532579
86 chain_100_a:85 1.12770201671623
87 chain_100_a:86 1.75163499940475
88 chain_100_a:87 0.109664371159842
89 chain_100_a:88 0.623500516837166
90 chain_100_a:89 0.0621400031916612
91 chain_100_a:90 0.964277376146395
92 chain_100_a:91 0.196187949855766
93 chain_100_a:92 0.0825153567176972
94 chain_100_a:93 1.46618068049978
95 chain_100_a:94 0.958079436887415
96 chain_100_a:95 1.88504297266386
97 chain_100_a:96 1.5077801786356
98 chain_100_a:97 1.23927388638195
99 chain_100_a:98 0.530032437018712
100 s1:D 1.41034777963948

*RES
1 chain_100_a:1 drv:Q 12.4237721366582
2 chain_100_a:2 chain_100_a:1 3.72269964127975
3 chain_100_a:3 chain_100_a:2 2.83339300277337
4 chain_100_a:4 chain_100_a:3 15.8686483941603
5 chain_100_a:5 chain_100_a:4 23.2370111024708
6 chain_100_a:6 chain_100_a:5 17.4413009983542
7 chain_100_a:7 chain_100_a:6 21.4780197180748
8 chain_100_a:8 chain_100_a:7 5.71952002307086
9 chain_100_a:9 chain_100_a:8 9.19462046801599
10 chain_100_a:10 chain_100_a:9 11.767146260178
11 chain_100_a:11 chain_100_a:10 21.3516717783159
12 chain_100_a:12 chain_100_a:11 5.58996383150769
13 chain_100_a:13 chain_100_a:12 20.5103316220055
14 chain_100_a:14 chain_100_a:13 5.86452756877561
15 chain_100_a:15 chain_100_a:14 24.298679362676
16 chain_100_a:16 chain_100_a:15 3.20479142030914
17 chain_100_a:17 chain_100_a:16 5.52581231545238
18 chain_100_a:18 chain_100_a:17 13.7020469196379
19 chain_100_a:19 chain_100_a:18 18.5162716550431
20 chain_100_a:20 chain_100_a:19 15.3873923090291
21 chain_100_a:21 chain_100_a:20 18.4498623118737
22 chain_100_a:22 chain_100_a:21 27.1329230750578
23 chain_100_a:23 chain_100_a:22 24.0071291171086
24 chain_100_a:24 chain_100_a:23 24.071449228654
25 chain_100_a:25 chain_100_a:24 13.8114498479724
26 chain_100_a:26 chain_100_a:25 5.18557516327821
27 chain_100_a:27 chain_100_a:26 10.3523496953273
28 chain_100_a:28 chain_100_a:27 19.382526846512
29 chain_100_a:29 chain_100_a:28 13.888333110034
30 chain_100_a:30 chain_100_a:29 9.23226545241659
31 chain_100_a:31 chain_100_a:30 17.5246194232992
32 chain_100_a:32 chain_100_a:31 3.4433511653232
33 chain_100_a:33 chain_100_a:32 23.1558856370279
34 chain_100_a:34 chain_100_a:33 4.99749089900557
35 chain_100_a:35 chain_100_a:34 9.57281040232869
36 chain_100_a:36 chain_100_a:35 27.2283219775806
37 chain_100_a:37 chain_100_a:36 21.3851639070946
38 chain_100_a:38 chain_100_a:37 3.69186296141246
39 chain_100_a:39 chain_100_a:38 19.4825064729199
40 chain_100_a:40 chain_100_a:39 17.2517666720114
41 chain_100_a:41 chain_100_a:40 19.5067412830682
42 chain_100_a:42 chain_100_a:41 20.2464505862127
43 chain_100_a:43 chain_100_a:42 17.5907065970797
44 chain_100_a:44 chain_100_a:43 11.5575596624824
45 chain_100_a:45 chain_100_a:44 15.2721781243808
46 chain_100_a:46 chain_100_a:45 28.3107073795527
47 chain_100_a:47 chain_100_a:46 13.4612137346002
48 chain_100_a:48 chain_100_a:47 1.62444729867113
49 chain_100_a:49 chain_100_a:48 3.2736099571545
50 chain_100_a:50 chain_100_a:49 21.2749515811553
51 chain_100_a:51 chain_100_a:50 26.7042174523813
52 chain_100_a:52 chain_100_a:51 3.24572019661908
53 chain_100_a:53 chain_100_a:52 23.0278249499618
54 chain_100_a:54 chain_100_a:53 22.5815016628543
55 chain_100_a:55 chain_100_a:54 28.6856584371981
56 chain_100_a:56 chain_100_a:55 27.6556096158581
57 chain_100_a:57 chain_100_a:56 16.8063292815295
58 chain_100_a:58 chain_100_a:57 27.9251012418305
59 chain_100_a:59 chain_100_a:58 6.08693559603808
60 chain_100_a:60 chain_100_a:59 27.1159871902679
61 chain_100_a:61 chain_100_a:60 23.9289452118176
62 chain_100_a:62 chain_100_a:61 28.7104896726897
63 chain_100_a:63 chain_100_a:62 8.26792289775027
64 chain_100_a:64 chain_100_a:63 20.7723113567236
65 chain_100_a:65 chain_100_a:64 13.836547913709
66 chain_100_a:66 chain_100_a:65 21.5727182269481
67 chain_100_a:67 chain_100_a:66 11.4125300505784
68 chain_100_a:68 chain_100_a:67 5.23057750230076
69 chain_100_a:69 chain_100_a:68 24.8488696969081
70 chain_100_a:70 chain_100_a:69 6.45507148222494
71 chain_100_a:71 chain_100_a:70 29.7855665091761
72 chain_100_a:72 chain_100_a:71 12.7661479679409
73 chain_100_a:73 chain_100_a:72 14.2745420287362
74 chain_100_a:74 chain_100_a:73 17.6405301747486
75 chain_100_a:75 chain_100_a:74 28.07276017906
76 chain_100_a:76 chain_100_a:75 23.2050689985476
77 chain_100_a:77 chain_100_a:76 26.8801128403766
78 chain_100_a:78 chain_100_a:77 15.6493836307473
79 chain_100_a:79 chain_100_a:78 10.2378639453676
80 chain_100_a:80 chain_100_a:79 10.7663219818703
81 chain_100_a:81 chain_100_a:80 17.6836188908188
82 chain_100_a:82 chain_100_a:81 9.24603815020879
83 chain_100_a:83 chain_100_a:82 12.5750698228827
84 chain_100_a:84 chain_100_a:83 7.70088739050668
85 chain_100_a:85 chain_100_a:84 9.29657267307153
86 chain_100_a:86 chain_100_a:85 12.9952773851173
87 chain_100_a:87 chain_100_a:86 22.4013867320833
88 chain_100_a:88 chain_100_a:87 26.1744306301038
89 chain_100_a:89 chain_100_a:88 7.20490654625219
90 chain_100_a:90 chain_100_a:89 27.0477649971657
91 chain_100_a:91 chain_100_a:90 2.6788898514001
92 chain_100_a:92 chain_100_a:91 4.52493184081651
93 chain_100_a:93 chain_100_a:92 16.7739514453865
94 chain_100_a:94 chain_100_a:93 28.6616730295186
95 chain_100_a:95 chain_100_a:94 4.63476683371331
96 chain_100_a:96 chain_100_a:95 24.233111309856
97 chain_100_a:97 chain_100_a:96 7.80727498728906
98 chain_100_a:98 chain_100_a:97 7.31321016775285
99 s1:D chain_100_a:98 1.70242601088867
*END
