*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_50_u"
*DATE "seed 900016"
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

*D_NET unbalanced_50_u 55.5872959165513

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:CLK I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:D I *D sg13g2_dfrbp_1
*I s5:CLK I *D sg13g2_dfrbp_1
*I s6:D I *D sg13g2_dfrbp_1
*I s7:RESET_B I *D sg13g2_dfrbp_1
*I s8:RESET_B I *D sg13g2_dfrbp_1
*I s9:D I *D sg13g2_dfrbp_1
*I s10:RESET_B I *D sg13g2_dfrbp_1
*I s11:D I *D sg13g2_dfrbp_1
*I s12:CLK I *D sg13g2_dfrbp_1
*I s13:CLK I *D sg13g2_dfrbp_1
*I s14:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 1.10646716295677
2 unbalanced_50_u:1 0.368961228398262
3 unbalanced_50_u:2 1.10528881782146
4 unbalanced_50_u:3 0.288056525123205
5 unbalanced_50_u:4 1.35055642392895
6 unbalanced_50_u:5 1.51751769262844
7 unbalanced_50_u:6 0.343119153725163
8 unbalanced_50_u:7 1.89508974790123
9 unbalanced_50_u:8 1.90724572756971
10 unbalanced_50_u:9 0.115287646195452
11 unbalanced_50_u:10 1.72963735866489
12 unbalanced_50_u:11 0.0530942001679951
13 unbalanced_50_u:12 1.3638712464311
14 unbalanced_50_u:13 1.69396144622493
15 unbalanced_50_u:14 0.231070643934154
16 unbalanced_50_u:15 1.04740423736996
17 unbalanced_50_u:16 1.79602370017874
18 unbalanced_50_u:17 0.466962454189169
19 unbalanced_50_u:18 0.176327578959808
20 s1:D 1.58988828831966
21 s2:CLK 0.737978613190837
22 s3:RESET_B 1.82431638093001
23 s4:D 1.75749333042736
24 s5:CLK 0.601439070227138
25 unbalanced_50_u:24 0.317295987801186
26 unbalanced_50_u:25 0.85792212851708
27 s6:D 0.614826529518779
28 s7:RESET_B 1.67662830797711
29 unbalanced_50_u:28 1.74747969908244
30 s8:RESET_B 0.0757884228895093
31 s9:D 1.26682845412472
32 unbalanced_50_u:31 1.49998012662551
33 unbalanced_50_u:32 1.66371927396305
34 unbalanced_50_u:33 0.709968112541563
35 s10:RESET_B 1.17251599561269
36 unbalanced_50_u:35 1.24471495557943
37 unbalanced_50_u:36 1.32137502744859
38 unbalanced_50_u:37 1.29052527901781
39 unbalanced_50_u:38 0.914758485651084
40 unbalanced_50_u:39 1.54151436091595
41 unbalanced_50_u:40 1.35037021603437
42 unbalanced_50_u:41 1.88738565296646
43 unbalanced_50_u:42 0.915410998843078
44 unbalanced_50_u:43 1.51800829642908
45 unbalanced_50_u:44 1.03928901149883
46 s11:D 1.81163219962134
47 unbalanced_50_u:46 1.61106379183645
48 s12:CLK 0.454302807855492
49 s13:CLK 1.73848181303216
50 s14:D 0.278451305703091

*RES
1 unbalanced_50_u:1 drv:Q 26.3749922284507
2 unbalanced_50_u:2 unbalanced_50_u:1 4.12567406722038
3 unbalanced_50_u:3 unbalanced_50_u:2 24.1888127899081
4 unbalanced_50_u:4 unbalanced_50_u:3 16.2294505652427
5 unbalanced_50_u:5 unbalanced_50_u:4 14.6522979401613
6 unbalanced_50_u:6 unbalanced_50_u:5 14.9834719271116
7 unbalanced_50_u:7 unbalanced_50_u:6 7.02948145599814
8 unbalanced_50_u:8 unbalanced_50_u:7 7.6160668238252
9 unbalanced_50_u:9 unbalanced_50_u:8 18.8334958308495
10 unbalanced_50_u:10 unbalanced_50_u:9 14.0657485307839
11 unbalanced_50_u:11 unbalanced_50_u:10 19.6256507350948
12 unbalanced_50_u:12 unbalanced_50_u:11 21.0209934336615
13 unbalanced_50_u:13 unbalanced_50_u:12 7.4183813383572
14 unbalanced_50_u:14 unbalanced_50_u:13 19.7502269618347
15 unbalanced_50_u:15 unbalanced_50_u:14 26.8041702188111
16 unbalanced_50_u:16 unbalanced_50_u:15 27.5901118330542
17 unbalanced_50_u:17 unbalanced_50_u:16 27.8502992920445
18 unbalanced_50_u:18 unbalanced_50_u:17 14.8963357053557
19 s1:D unbalanced_50_u:18 1.12960993828092
20 s2:CLK unbalanced_50_u:18 21.3940552483773
21 s3:RESET_B unbalanced_50_u:18 13.2655982490181
22 s4:D unbalanced_50_u:14 8.24358036246014
23 s5:CLK unbalanced_50_u:14 17.6751309641116
24 unbalanced_50_u:24 unbalanced_50_u:11 2.61307320841223
25 unbalanced_50_u:25 unbalanced_50_u:24 16.9069950361833
26 s6:D unbalanced_50_u:25 27.9504724997057
27 s7:RESET_B unbalanced_50_u:24 20.2758151788138
28 unbalanced_50_u:28 unbalanced_50_u:8 24.6160311154009
29 s8:RESET_B unbalanced_50_u:28 2.04161811570263
30 s9:D unbalanced_50_u:28 20.9800999077562
31 unbalanced_50_u:31 unbalanced_50_u:8 11.9229871708421
32 unbalanced_50_u:32 unbalanced_50_u:31 26.7246718853821
33 unbalanced_50_u:33 unbalanced_50_u:32 2.52824178570125
34 s10:RESET_B unbalanced_50_u:33 28.4102764221572
35 unbalanced_50_u:35 unbalanced_50_u:3 22.7394442254709
36 unbalanced_50_u:36 unbalanced_50_u:35 1.83070719945976
37 unbalanced_50_u:37 unbalanced_50_u:36 9.60079953246926
38 unbalanced_50_u:38 unbalanced_50_u:37 11.6475604459816
39 unbalanced_50_u:39 unbalanced_50_u:38 18.1938900219426
40 unbalanced_50_u:40 unbalanced_50_u:39 10.2980124884269
41 unbalanced_50_u:41 unbalanced_50_u:40 1.44364388199049
42 unbalanced_50_u:42 unbalanced_50_u:41 8.8577409592741
43 unbalanced_50_u:43 unbalanced_50_u:42 28.4719216501459
44 unbalanced_50_u:44 unbalanced_50_u:43 25.0889376841041
45 s11:D unbalanced_50_u:44 23.0310070548479
46 unbalanced_50_u:46 unbalanced_50_u:40 29.8666790585348
47 s12:CLK unbalanced_50_u:46 29.6069746139107
48 s13:CLK unbalanced_50_u:39 18.0801074138182
49 s14:D unbalanced_50_u:39 2.54965364632054
*END
