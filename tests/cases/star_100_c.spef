*SPEF "IEEE 1481-1998"
*DESIGN "star_100_c"
*DATE "seed 1033"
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

*NAME_MAP
*1 star_100_c
*2 drv
*3 s1
*4 s2
*5 s3
*6 s4
*7 s5
*8 s6
*9 s7
*10 s8
*11 s9
*12 s10
*13 s11
*14 s12
*15 s13
*16 s14
*17 s15
*18 s16
*19 s17
*20 s18
*21 s19
*22 s20

*D_NET *1 104.703648372718

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:CLK I *D sg13g2_dfrbp_1
*I *4:RESET_B I *D sg13g2_dfrbp_1
*I *5:RESET_B I *D sg13g2_dfrbp_1
*I *6:CLK I *D sg13g2_dfrbp_1
*I *7:D I *D sg13g2_dfrbp_1
*I *8:D I *D sg13g2_dfrbp_1
*I *9:CLK I *D sg13g2_dfrbp_1
*I *10:CLK I *D sg13g2_dfrbp_1
*I *11:CLK I *D sg13g2_dfrbp_1
*I *12:D I *D sg13g2_dfrbp_1
*I *13:RESET_B I *D sg13g2_dfrbp_1
*I *14:CLK I *D sg13g2_dfrbp_1
*I *15:D I *D sg13g2_dfrbp_1
*I *16:D I *D sg13g2_dfrbp_1
*I *17:RESET_B I *D sg13g2_dfrbp_1
*I *18:CLK I *D sg13g2_dfrbp_1
*I *19:RESET_B I *D sg13g2_dfrbp_1
*I *20:RESET_B I *D sg13g2_dfrbp_1
*I *21:CLK I *D sg13g2_dfrbp_1
*I *22:D I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 1.991953376663
2 *1:1 0.435664023329235
3 *1:2 1.89303223599649
4 *1:3 1.73656010787302
5 *1:4 1.673544650625
6 *1:5 1.35373264051237
7 *1:6 1.97672398469789
8 *1:7 0.615241130667406
9 *3:CLK 0.660181832994296
10 *1:9 1.81207258453315
11 *1:10 0.87087829487406
12 *4:RESET_B 0.700737225527316
13 *1:12 1.31763018569482
14 *1:13 0.149326465835834
15 *5:RESET_B 1.56928918474641
16 *1:15 1.85516879656907
17 *1:16 0.895993480176752
18 *1:17 1.21113078991603
19 *6:CLK 1.4821750510804
20 *1:19 1.86552675140859
21 *1:20 1.14574228425852
22 *1:21 0.896683464110992
23 *1:22 1.74219136102203
24 *1:23 0.253224887695729
25 *1:24 1.6829594043733
26 *1:25 1.16019715314605
27 *1:26 1.37485258651803
28 *1:27 1.9041835261672
29 *7:D 0.87092236393292
30 *1:29 1.02803028286426
31 *1:30 0.334402386812013
32 *1:31 1.12221172457421
33 *1:32 1.8524223366621
34 *8:D 1.53911868047513
35 *1:34 1.81194981052304
36 *1:35 1.84986847630577
37 *9:CLK 1.2122713686195
38 *1:37 0.35386871129865
39 *1:38 0.475955601156814
40 *1:39 1.89881788628565
41 *1:40 1.29247445370667
42 *1:41 0.128729304744194
43 *1:42 0.071079978555
44 *10:CLK 0.920623026387025
45 *1:44 1.14751828652822
46 *1:45 0.130331415812186
47 *1:46 1.04334489585175
48 *1:47 0.502544317726041
49 *11:CLK 1.63735788007123
50 *1:49 1.67102245684218
51 *1:50 1.26692268283506
52 *1:51 0.71517476122038
53 *12:D 0.814268140122081
54 *1:53 0.806154053067924
55 *1:54 1.09643863158093
56 *1:55 0.692777759426464
57 *1:56 0.940060924265391
58 *1:57 0.389890051787976
59 *13:RESET_B 0.85065388067188
60 *1:59 0.256687324196767
61 *1:60 1.94296043141471
62 *1:61 0.380387945815342
63 *1:62 0.850401553347014
64 *1:63 0.788556348816177
65 *14:CLK 0.385669339981176
66 *1:65 1.36411274627862
67 *1:66 1.95548122330217
68 *1:67 1.21720098583898
69 *1:68 0.192667999366181
70 *1:69 1.39423238799592
71 *15:D 1.86729492440114
72 *1:71 1.35866892462184
73 *16:D 0.321380067852657
74 *1:73 0.511205534702111
75 *1:74 0.433609165761679
76 *1:75 1.66966400721047
77 *17:RESET_B 0.457140549133477
78 *1:77 0.985192070684649
79 *1:78 0.925734251297318
80 *18:CLK 1.58448954798565
81 *1:80 1.69244028205276
82 *19:RESET_B 0.157903191066611
83 *1:82 0.051484834214256
84 *1:83 1.40699332267008
85 *1:84 0.824486936180205
86 *1:85 1.11971737186404
87 *1:86 1.1281706753043
88 *1:87 0.7352965703217
89 *20:RESET_B 1.47030994883604
90 *1:89 0.306817191965859
91 *1:90 1.10347880565964
92 *1:91 0.683020740427041
93 *1:92 0.152474730383785
94 *1:93 0.860452608152151
95 *1:94 0.644305961343523
96 *21:CLK 1.97332732243555
97 *1:96 0.235468436402928
98 *1:97 0.75350325725925
99 *1:98 1.05001315987867
100 *22:D 0.817441704569551

*RES
1 *1:1 *2:Q 9.08056098842726
2 *1:2 *1:1 27.208358559887
3 *1:3 *1:2 2.54779547356765
4 *1:4 *1:3 10.6387968194676
5 *1:5 *1:4 20.652013650055
6 *1:6 *1:5 9.54688903676275
7 *1:7 *1:6 23.5726552396797
8 *3:CLK *1:7 1.96869635408799
9 *1:9 *1:1 3.26594030861792
10 *1:10 *1:9 29.0068131278245
11 *4:RESET_B *1:10 18.3929573883801
12 *1:12 *1:1 12.7653962127949
13 *1:13 *1:12 27.0678250024359
14 *5:RESET_B *1:13 12.5780361729669
15 *1:15 *1:1 1.43713485471028
16 *1:16 *1:15 7.68775826812772
17 *1:17 *1:16 1.41529636756702
18 *6:CLK *1:17 3.75208454231219
19 *1:19 *1:1 19.4473480675982
20 *1:20 *1:19 25.7227189646897
21 *1:21 *1:20 19.5605862145402
22 *1:22 *1:21 25.917013256553
23 *1:23 *1:22 13.9427012379997
24 *1:24 *1:23 26.7181706641997
25 *1:25 *1:24 5.70128976817694
26 *1:26 *1:25 13.7200431411511
27 *1:27 *1:26 2.62105208547459
28 *7:D *1:27 3.31415464434739
29 *1:29 *1:1 29.0738640242846
30 *1:30 *1:29 16.0224087910019
31 *1:31 *1:30 20.9627040871472
32 *1:32 *1:31 10.2986905520929
33 *8:D *1:32 5.93581007419848
34 *1:34 *1:1 29.9192653003478
35 *1:35 *1:34 5.40073910495246
36 *9:CLK *1:35 9.98000646787684
37 *1:37 *1:1 4.25397367616945
38 *1:38 *1:37 7.25740070726953
39 *1:39 *1:38 25.5910308842664
40 *1:40 *1:39 3.11755257163881
41 *1:41 *1:40 22.663568763199
42 *1:42 *1:41 8.45244814291856
43 *10:CLK *1:42 20.1785231590176
44 *1:44 *1:1 28.7038624371851
45 *1:45 *1:44 5.83317488234063
46 *1:46 *1:45 6.40893401093774
47 *1:47 *1:46 22.0959560286576
48 *11:CLK *1:47 18.7615256388333
49 *1:49 *1:1 15.9398232926824
50 *1:50 *1:49 13.9428273494464
51 *1:51 *1:50 12.7545123630594
52 *12:D *1:51 20.7416341786795
53 *1:53 *1:1 10.0226785442616
54 *1:54 *1:53 3.00419426848194
55 *1:55 *1:54 19.3986690771784
56 *1:56 *1:55 9.96682368308865
57 *1:57 *1:56 4.68610771888409
58 *13:RESET_B *1:57 12.9785244150917
59 *1:59 *1:1 1.06395549266303
60 *1:60 *1:59 3.87277978628036
61 *1:61 *1:60 11.0848099051561
62 *1:62 *1:61 28.9038574039515
63 *1:63 *1:62 8.43439339137493
64 *14:CLK *1:63 16.1331653899796
65 *1:65 *1:1 28.8998349954153
66 *1:66 *1:65 20.7444762593963
67 *1:67 *1:66 11.3710262620187
68 *1:68 *1:67 15.6910240026953
69 *1:69 *1:68 5.39298625547273
70 *15:D *1:69 22.7161159673557
71 *1:71 *1:1 10.3640389233642
72 *16:D *1:71 20.5315348866776
73 *1:73 *1:1 7.47538489636446
74 *1:74 *1:73 28.9909052106219
75 *1:75 *1:74 1.27715377759949
76 *17:RESET_B *1:75 21.7864289192929
77 *1:77 *1:1 17.7211168676186
78 *1:78 *1:77 22.2208567250675
79 *18:CLK *1:78 29.5000886410004
80 *1:80 *1:1 29.7386974998846
81 *19:RESET_B *1:80 5.81177402058448
82 *1:82 *1:1 10.2591056671295
83 *1:83 *1:82 10.6439072772157
84 *1:84 *1:83 25.8839620662999
85 *1:85 *1:84 2.58088787563473
86 *1:86 *1:85 15.8502822535704
87 *1:87 *1:86 4.88576114675479
88 *20:RESET_B *1:87 10.738793587983
89 *1:89 *1:1 13.6266929419203
90 *1:90 *1:89 14.5553214843622
91 *1:91 *1:90 18.4228875863089
92 *1:92 *1:91 28.1376286537427
93 *1:93 *1:92 26.6666098183912
94 *1:94 *1:93 14.6763924403089
95 *21:CLK *1:94 7.93711409927853
96 *1:96 *1:1 26.5700973405969
97 *1:97 *1:96 1.98086206692296
98 *1:98 *1:97 11.7981198573004
99 *22:D *1:98 17.8276739974986
*END
