*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_50_a"
*DATE "seed 1046"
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

*D_NET unbalanced_50_a 0.0488586470657865

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:D I *D sg13g2_dfrbp_1
*I s5:D I *D sg13g2_dfrbp_1
*I s6:CLK I *D sg13g2_dfrbp_1
*I s7:D I *D sg13g2_dfrbp_1
*I s8:RESET_B I *D sg13g2_dfrbp_1
*I s9:RESET_B I *D sg13g2_dfrbp_1
*I s10:CLK I *D sg13g2_dfrbp_1
*I s11:D I *D sg13g2_dfrbp_1
*I s12:CLK I *D sg13g2_dfrbp_1
*I s13:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.00190039436009437
2 unbalanced_50_a:1 0.00181273842813705
3 unbalanced_50_a:2 0.000389289174162853
4 unbalanced_50_a:3 0.00134311876847077
5 unbalanced_50_a:4 0.000395174178733419
6 unbalanced_50_a:5 0.000142356582346646
7 unbalanced_50_a:6 0.00157925804672972
8 unbalanced_50_a:7 0.00116738110022958
9 unbalanced_50_a:8 0.000385531883616631
10 unbalanced_50_a:9 0.000940980059841852
11 unbalanced_50_a:10 0.001034250525591
12 unbalanced_50_a:11 0.00186124335974871
13 unbalanced_50_a:12 0.000466467019050264
14 unbalanced_50_a:13 0.000579922723531026
15 unbalanced_50_a:14 0.00137879829273952
16 unbalanced_50_a:15 0.000248192459287454
17 unbalanced_50_a:16 0.000108663177333411
18 unbalanced_50_a:17 0.000522615807312214
19 unbalanced_50_a:18 0.00128719631748428
20 unbalanced_50_a:19 0.00131123470173497
21 unbalanced_50_a:20 0.00192721077153037
22 s1:CLK 9.92760890917966e-05
23 unbalanced_50_a:22 0.000587433124603288
24 s2:D 0.000652394164416353
25 unbalanced_50_a:24 0.000557560009877269
26 s3:RESET_B 0.00027917348014683
27 unbalanced_50_a:26 0.000206625376495603
28 s4:D 0.00100197974830676
29 unbalanced_50_a:28 0.000496928747501175
30 unbalanced_50_a:29 0.000679797429056223
31 s5:D 0.000868953890750097
32 unbalanced_50_a:31 0.00111095100386852
33 unbalanced_50_a:32 0.000661943065662636
34 unbalanced_50_a:33 0.000642676353961431
35 unbalanced_50_a:34 0.00186633165263239
36 unbalanced_50_a:35 0.00197753786174576
37 s6:CLK 0.000570868862478437
38 s7:D 0.00160712816684257
39 s8:RESET_B 0.0018098679978256
40 unbalanced_50_a:39 0.000213330967227733
41 unbalanced_50_a:40 0.000450677484495874
42 unbalanced_50_a:41 0.0017516621623519
43 s9:RESET_B 0.00176929305874794
44 s10:CLK 0.00183000997290545
45 unbalanced_50_a:44 0.000701255371790342
46 unbalanced_50_a:45 0.000915083985194026
47 unbalanced_50_a:46 0.000645491518869365
48 s11:D 0.00165676136281107
49 s12:CLK 0.00108518552670401
50 s13:D 0.00138045089171995

*RES
1 unbalanced_50_a:1 drv:Q 26.0120427964994
2 unbalanced_50_a:2 unbalanced_50_a:1 27.7496057096207
3 unbalanced_50_a:3 unbalanced_50_a:2 15.3380731913684
4 unbalanced_50_a:4 unbalanced_50_a:3 6.69922046812204
5 unbalanced_50_a:5 unbalanced_50_a:4 18.3953785888392
6 unbalanced_50_a:6 unbalanced_50_a:5 11.9649954474805
7 unbalanced_50_a:7 unbalanced_50_a:6 8.6610918300969
8 unbalanced_50_a:8 unbalanced_50_a:7 11.7582892183392
9 unbalanced_50_a:9 unbalanced_50_a:8 15.6239975392501
10 unbalanced_50_a:10 unbalanced_50_a:9 12.1376288417537
11 unbalanced_50_a:11 unbalanced_50_a:10 2.20747388578888
12 unbalanced_50_a:12 unbalanced_50_a:11 25.4984049735928
13 unbalanced_50_a:13 unbalanced_50_a:12 14.3779653890325
14 unbalanced_50_a:14 unbalanced_50_a:13 1.19494715665803
15 unbalanced_50_a:15 unbalanced_50_a:14 25.7702345528988
16 unbalanced_50_a:16 unbalanced_50_a:15 1.87249801837856
17 unbalanced_50_a:17 unbalanced_50_a:16 8.26237485294735
18 unbalanced_50_a:18 unbalanced_50_a:17 12.031222247503
19 unbalanced_50_a:19 unbalanced_50_a:18 25.5606196260548
20 unbalanced_50_a:20 unbalanced_50_a:19 5.42933851386147
21 s1:CLK unbalanced_50_a:20 25.0007914999139
22 unbalanced_50_a:22 unbalanced_50_a:19 16.604929991382
23 s2:D unbalanced_50_a:22 29.7466725432494
24 unbalanced_50_a:24 unbalanced_50_a:16 7.31581705108386
25 s3:RESET_B unbalanced_50_a:24 13.5872371350715
26 unbalanced_50_a:26 unbalanced_50_a:11 22.1588136325857
27 s4:D unbalanced_50_a:26 18.6924116613005
28 unbalanced_50_a:28 unbalanced_50_a:11 21.987365399444
29 unbalanced_50_a:29 unbalanced_50_a:28 21.7021849013268
30 s5:D unbalanced_50_a:29 12.8361182682498
31 unbalanced_50_a:31 unbalanced_50_a:6 8.57389358938105
32 unbalanced_50_a:32 unbalanced_50_a:31 2.01344765006732
33 unbalanced_50_a:33 unbalanced_50_a:32 18.3539437125138
34 unbalanced_50_a:34 unbalanced_50_a:33 19.2327708884308
35 unbalanced_50_a:35 unbalanced_50_a:34 25.9103877615263
36 s6:CLK unbalanced_50_a:35 28.3385245914275
37 s7:D unbalanced_50_a:33 24.1821941611191
38 s8:RESET_B unbalanced_50_a:33 8.32706696373051
39 unbalanced_50_a:39 unbalanced_50_a:4 8.65399726934954
40 unbalanced_50_a:40 unbalanced_50_a:39 10.8719606840487
41 unbalanced_50_a:41 unbalanced_50_a:40 5.55830840143256
42 s9:RESET_B unbalanced_50_a:41 6.13726350718942
43 s10:CLK unbalanced_50_a:40 17.7594223766091
44 unbalanced_50_a:44 unbalanced_50_a:4 28.34863717037
45 unbalanced_50_a:45 unbalanced_50_a:44 19.5370615205621
46 unbalanced_50_a:46 unbalanced_50_a:45 28.1618756005012
47 s11:D unbalanced_50_a:46 14.933606162258
48 s12:CLK unbalanced_50_a:45 7.0232807271059
49 s13:D unbalanced_50_a:45 11.3612359674506
*END
