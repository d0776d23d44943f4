*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_50_c"
*DATE "seed 1048"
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
*1 unbalanced_50_c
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

*D_NET *1 0.0479740215766316

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:D I *D sg13g2_dfrbp_1
*I *4:D I *D sg13g2_dfrbp_1
*I *5:CLK I *D sg13g2_dfrbp_1
*I *6:D I *D sg13g2_dfrbp_1
*I *7:D I *D sg13g2_dfrbp_1
*I *8:D I *D sg13g2_dfrbp_1
*I *9:CLK I *D sg13g2_dfrbp_1
*I *10:RESET_B I *D sg13g2_dfrbp_1
*I *11:CLK I *D sg13g2_dfrbp_1
*I *12:RESET_B I *D sg13g2_dfrbp_1
*I *13:RESET_B I *D sg13g2_dfrbp_1
*I *14:CLK I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.000273652344550788
2 *1:1 0.00148933296883066
3 *1:2 0.00184098935720217
4 *1:3 0.000272409018259685
5 *1:4 0.00160030272851963
6 *1:5 0.00154571594970444
7 *1:6 0.000972711166679371
8 *1:7 0.000256713468578131
9 *1:8 0.000862454463640728
10 *1:9 0.000537934123384118
11 *1:10 0.00119652782460263
12 *1:11 0.000173061055402439
13 *1:12 0.000152048650627059
14 *1:13 0.000552119729196176
15 *1:14 0.00171190656599158
16 *1:15 0.00132920647947355
17 *1:16 0.000276929785312416
18 *1:17 0.00171119898019043
19 *1:18 0.000750635145106494
20 *3:D 0.000963449066945476
21 *4:D 0.00197336916537552
22 *5:CLK 0.000385387894502307
23 *1:22 0.000345405587766186
24 *1:23 0.00179036343599186
25 *1:24 0.00132170741719488
26 *6:D 0.000464057292108407
27 *1:26 0.000825686518548637
28 *1:27 0.00148376109453168
29 *7:D 5.18258648077526e-05
30 *8:D 0.00177042690943042
31 *1:30 0.00106284515603349
32 *1:31 0.00195298756763207
33 *1:32 0.00180482567558109
34 *9:CLK 0.00113696832311093
35 *1:34 0.000101787485747984
36 *1:35 0.000810554364738833
37 *10:RESET_B 0.000832540813453232
38 *1:37 0.00050543873052029
39 *1:38 0.000574321203554162
40 *1:39 0.000967788321131771
41 *1:40 0.000822831092464065
42 *1:41 0.00165803297572265
43 *1:42 0.000983845408206487
44 *1:43 0.000493809533958085
45 *1:44 0.000490058807969278
46 *11:CLK 0.0012895247617788
47 *12:RESET_B 0.0011279625645124
48 *1:47 0.00048837608789515
49 *13:RESET_B 0.00151851976312419
50 *14:CLK 0.000469712887041002

*RES
1 *1:1 *2:Q 0.00615385303419549
2 *1:2 *1:1 0.00274865177678939
3 *1:3 *1:2 0.0260002128503749
4 *1:4 *1:3 0.022913124188977
5 *1:5 *1:4 0.00990368223832869
6 *1:6 *1:5 0.0276532684289957
7 *1:7 *1:6 0.00301717569539963
8 *1:8 *1:7 0.00406983534959722
9 *1:9 *1:8 0.0155234544250903
10 *1:10 *1:9 0.00301184128326722
11 *1:11 *1:10 0.00736039126537728
12 *1:12 *1:11 0.0298448414827803
13 *1:13 *1:12 0.0126323339461869
14 *1:14 *1:13 0.00575948303358638
15 *1:15 *1:14 0.00482998742173655
16 *1:16 *1:15 0.0110134296739408
17 *1:17 *1:16 0.00413777263476187
18 *1:18 *1:17 0.0160006599064657
19 *3:D *1:18 0.0105252907397766
20 *4:D *1:16 0.0292978053125728
21 *5:CLK *1:16 0.0165389303165932
22 *1:22 *1:11 0.0296679934636561
23 *1:23 *1:22 0.00957197523811659
24 *1:24 *1:23 0.00804117279867136
25 *6:D *1:24 0.00758268021097124
26 *1:26 *1:10 0.00558710623532366
27 *1:27 *1:26 0.0129657896554038
28 *7:D *1:27 0.00557920985118278
29 *8:D *1:10 0.0225589157974856
30 *1:30 *1:6 0.00590145306895563
31 *1:31 *1:30 0.0192756042307313
32 *1:32 *1:31 0.00421372073165223
33 *9:CLK *1:32 0.0133278295272888
34 *1:34 *1:30 0.0274079647652526
35 *1:35 *1:34 0.0157584570135663
36 *10:RESET_B *1:35 0.00921003422578668
37 *1:37 *1:1 0.0271763039517748
38 *1:38 *1:37 0.00259300301796643
39 *1:39 *1:38 0.0121013264888784
40 *1:40 *1:39 0.0248005380023271
41 *1:41 *1:40 0.00734581334171749
42 *1:42 *1:41 0.0265982429566245
43 *1:43 *1:42 0.0104456077021846
44 *1:44 *1:43 0.00890481816694673
45 *11:CLK *1:44 0.0232457509275973
46 *12:RESET_B *1:42 0.0282027697889503
47 *1:47 *1:37 0.0015937681366489
48 *13:RESET_B *1:47 0.00745697974644861
49 *14:CLK *1:37 0.023434042775327
*END
