*SPEF "IEEE 1481-1998"
*DESIGN "chain_50_c"
*DATE "seed 1012"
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

*NAME_MAP
*1 chain_50_c
*2 drv
*3 s1

*D_NET *1 0.0471299811501211

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.000545842377027192
2 *1:1 0.00143924201219352
3 *1:2 0.00175244937686697
4 *1:3 0.000906575780708133
5 *1:4 0.000496673687520767
6 *1:5 8.63675758708847e-05
7 *1:6 0.000417963042484513
8 *1:7 0.00194519368600999
9 *1:8 0.000861791049780526
10 *1:9 0.00132570759682881
11 *1:10 0.000360953115843557
12 *1:11 0.000313273483085444
13 *1:12 0.000525396308221464
14 *1:13 8.65537478391554e-05
15 *1:14 0.00155429297816624
16 *1:15 0.000199440640985161
17 *1:16 0.00181588833485676
18 *1:17 0.00177477068167568
19 *1:18 0.00103169334978388
20 *1:19 0.0005449458657621
21 *1:20 0.000723489796729368
22 *1:21 0.000623663360294189
23 *1:22 0.000486085695403827
24 *1:23 0.00187946962514729
25 *1:24 0.00117695089961654
26 *1:25 0.0017072896963915
27 *1:26 0.00090860089093452
28 *1:27 0.00192152853009094
29 *1:28 0.000539497733229457
30 *1:29 0.0016402750100769
31 *1:30 0.00108719531684257
32 *1:31 0.00148053287600814
33 *1:32 0.00114745196944583
34 *1:33 0.00112061186508357
35 *1:34 0.00153258669894265
36 *1:35 0.00130960842540725
37 *1:36 0.000802980143987931
38 *1:37 0.000740364228516125
39 *1:38 0.000444599703158915
40 *1:39 0.00110617959789977
41 *1:40 0.000463590546640751
42 *1:41 0.00052134831546948
43 *1:42 0.00161251429645123
44 *1:43 0.000406905008311704
45 *1:44 0.00180740223065827
46 *1:45 0.000224426325411306
47 *1:46 0.000436334672290176
48 *1:47 7.89131858865491e-05
49 *1:48 0.000511397314071005
50 *3:RESET_B 0.000703172500212563

*RES
1 *1:1 *2:Q 0.0130687196703737
2 *1:2 *1:1 0.0102647908335005
3 *1:3 *1:2 0.00378231273136147
4 *1:4 *1:3 0.0189855713848069
5 *1:5 *1:4 0.0236664177747483
6 *1:6 *1:5 0.0243516926214026
7 *1:7 *1:6 0.016624582462908
8 *1:8 *1:7 0.0134690231924563
9 *1:9 *1:8 0.0239008605562194
10 *1:10 *1:9 0.0199127202125699
11 *1:11 *1:10 0.0214865514715692
12 *1:12 *1:11 0.0244027112754432
13 *1:13 *1:12 0.00116049377435826
14 *1:14 *1:13 0.00438040005326833
15 *1:15 *1:14 0.0163020304897178
16 *1:16 *1:15 0.0232614241683185
17 *1:17 *1:16 0.0243609882670038
18 *1:18 *1:17 0.0299762562198174
19 *1:19 *1:18 0.0270858583419181
20 *1:20 *1:19 0.0256775217859476
21 *1:21 *1:20 0.0136601471825168
22 *1:22 *1:21 0.0271040982831993
23 *1:23 *1:22 0.0273949403366914
24 *1:24 *1:23 0.0270359064024401
25 *1:25 *1:24 0.0218686483145311
26 *1:26 *1:25 0.0186087737791921
27 *1:27 *1:26 0.00945019814787737
28 *1:28 *1:27 0.00742159603808171
29 *1:29 *1:28 0.00310522858218479
30 *1:30 *1:29 0.0178659262928836
31 *1:31 *1:30 0.00194507161310315
32 *1:32 *1:31 0.0119060759979515
33 *1:33 *1:32 0.0172072443518881
34 *1:34 *1:33 0.029830434281065
35 *1:35 *1:34 0.00806388669860249
36 *1:36 *1:35 0.00527286660039707
37 *1:37 *1:36 0.0196456176536243
38 *1:38 *1:37 0.00593309334258235
39 *1:39 *1:38 0.00281001218049402
40 *1:40 *1:39 0.00486452494803802
41 *1:41 *1:40 0.0171837185356902
42 *1:42 *1:41 0.0160928369128192
43 *1:43 *1:42 0.0150986269154762
44 *1:44 *1:43 0.00300653300734001
45 *1:45 *1:44 0.0133140150930741
46 *1:46 *1:45 0.00434869627729601
47 *1:47 *1:46 0.0120224142197855
48 *1:48 *1:47 0.0280212308056275
49 *3:RESET_B *1:48 0.0289746611427047
*END
