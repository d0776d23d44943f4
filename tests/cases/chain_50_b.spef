*SPEF "IEEE 1481-1998"
*DESIGN "chain_50_b"
*DATE "seed 1011"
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

*D_NET chain_50_b 53.5129513387244

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.949369766685094
2 chain_50_b:1 0.289325503960918
3 chain_50_b:2 0.0550348666473786
4 chain_50_b:3 0.853904781567229
5 chain_50_b:4 1.92195820017909
6 chain_50_b:5 1.61938948792668
7 chain_50_b:6 0.838217674032624
8 chain_50_b:7 0.619243219244855
9 chain_50_b:8 1.62398199912176
10 chain_50_b:9 1.28551839266685
11 chain_50_b:10 0.409986072330813
12 chain_50_b:11 0.704351098252972
13 chain_50_b:12 0.117352683241887
14 chain_50_b:13 0.964117352548085
15 chain_50_b:14 1.30092738315993
16 chain_50_b:15 1.23690262562971
17 chain_50_b:16 0.535163160152211
18 chain_50_b:17 0.364732295225083
19 chain_50_b:18 1.51753410733736
20 chain_50_b:19 0.888141887935397
21 chain_50_b:20 0.902897110636032
22 chain_50_b:21 1.77100523558104
23 chain_50_b:22 0.0510688162373633
24 chain_50_b:23 0.522939117557127
25 chain_50_b:24 1.49042704988818
26 chain_50_b:25 1.88674712993901
27 chain_50_b:26 1.21470874161807
28 chain_50_b:27 1.55094393634673
29 chain_50_b:28 0.488232323619582
30 chain_50_b:29 0.704205103260463
31 chain_50_b:30 1.29981880558802
32 chain_50_b:31 1.99428738505279
33 chain_50_b:32 1.61628084838821
34 chain_50_b:33 1.67952096432188
35 chain_50_b:34 0.785478525943759
36 chain_50_b:35 1.83329786997235
37 chain_50_b:36 0.518765650270436
38 chain_50_b:37 1.51027805286003
39 chain_50_b:38 1.96845818583949
40 chain_50_b:39 1.79591511052211
41 chain_50_b:40 1.98856871431771
42 chain_50_b:41 1.23555504283189
43 chain_50_b:42 0.576468286799055
44 chain_50_b:43 1.08342274545205
45 chain_50_b:44 0.302086598113598
46 chain_50_b:45 0.804461908024551
47 chain_50_b:46 0.418168384484969
48 chain_50_b:47 1.56893512597282
49 chain_50_b:48 1.74932693925024
50 s1:D 0.105529072188914

*RES
1 chain_50_b:1 drv:Q 0.0277213169267386
2 chain_50_b:2 chain_50_b:1 0.00882103316289238
3 chain_50_b:3 chain_50_b:2 0.0166634518485203
4 chain_50_b:4 chain_50_b:3 0.0283822324308447
5 chain_50_b:5 chain_50_b:4 0.00205980992127371
6 chain_50_b:6 chain_50_b:5 0.0149231642823637
7 chain_50_b:7 chain_50_b:6 0.00587871351814912
8 chain_50_b:8 chain_50_b:7 0.0246309907329374
9 chain_50_b:9 chain_50_b:8 0.025099910626375
10 chain_50_b:10 chain_50_b:9 0.0161527887865103
11 chain_50_b:11 chain_50_b:10 0.0133461300192401
12 chain_50_b:12 chain_50_b:11 0.0093987867419731
13 chain_50_b:13 chain_50_b:12 0.0074983432592046
14 chain_50_b:14 chain_50_b:13 0.0151631180722335
15 chain_50_b:15 chain_50_b:14 0.00203774996639983
16 chain_50_b:16 chain_50_b:15 0.00954311819470812
17 chain_50_b:17 chain_50_b:16 0.0168238259232695
18 chain_50_b:18 chain_50_b:17 0.00425086229889926
19 chain_50_b:19 chain_50_b:18 0.0134116248975578
20 chain_50_b:20 chain_50_b:19 0.0196152113473545
21 chain_50_b:21 chain_50_b:20 0.0101416597368278
22 chain_50_b:22 chain_50_b:21 0.00141311208209017
23 chain_50_b:23 chain_50_b:22 0.024095307380597
24 chain_50_b:24 chain_50_b:23 0.0280478123204182
25 chain_50_b:25 chain_50_b:24 0.00355842182909512
26 chain_50_b:26 chain_50_b:25 0.0190914580004413
27 chain_50_b:27 chain_50_b:26 0.00814502874145168
28 chain_50_b:28 chain_50_b:27 0.0146973894320092
29 chain_50_b:29 chain_50_b:28 0.019702162128525
30 chain_50_b:30 chain_50_b:29 0.0139831937217684
31 chain_50_b:31 chain_50_b:30 0.0185333631966452
32 chain_50_b:32 chain_50_b:31 0.0232344450360708
33 chain_50_b:33 chain_50_b:32 0.0132847114686712
34 chain_50_b:34 chain_50_b:33 0.0182734669650974
35 chain_50_b:35 chain_50_b:34 0.014045722371773
36 chain_50_b:36 chain_50_b:35 0.0125860373741959
37 chain_50_b:37 chain_50_b:36 0.0227218723781467
38 chain_50_b:38 chain_50_b:37 0.0289771210733877
39 chain_50_b:39 chain_50_b:38 0.00318452194387981
40 chain_50_b:40 chain_50_b:39 0.023107096644055
41 chain_50_b:41 chain_50_b:40 0.0135332314012238
42 chain_50_b:42 chain_50_b:41 0.0076927279766212
43 chain_50_b:43 chain_50_b:42 0.0070489587294627
44 chain_50_b:44 chain_50_b:43 0.0122330188934554
45 chain_50_b:45 chain_50_b:44 0.0210199619573797
46 chain_50_b:46 chain_50_b:45 0.0287260950947704
47 chain_50_b:47 chain_50_b:46 0.00652335714429791
48 chain_50_b:48 chain_50_b:47 0.0112989126885307
49 s1:D chain_50_b:48 0.0241182535042684
*END
