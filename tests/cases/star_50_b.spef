*SPEF "IEEE 1481-1998"
*DESIGN "star_50_b"
*DATE "seed 1029"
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

*D_NET star_50_b 50.759511112792

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:D I *D sg13g2_dfrbp_1
*I s4:RESET_B I *D sg13g2_dfrbp_1
*I s5:D I *D sg13g2_dfrbp_1
*I s6:RESET_B I *D sg13g2_dfrbp_1
*I s7:D I *D sg13g2_dfrbp_1
*I s8:CLK I *D sg13g2_dfrbp_1
*I s9:D I *D sg13g2_dfrbp_1
*I s10:D I *D sg13g2_dfrbp_1
*I s11:CLK I *D sg13g2_dfrbp_1
*I s12:CLK I *D sg13g2_dfrbp_1
*I s13:RESET_B I *D sg13g2_dfrbp_1
*I s14:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.425207402910764
2 star_50_b:1 0.939459136487151
3 star_50_b:2 0.929546806898273
4 star_50_b:3 0.513070020518616
5 star_50_b:4 1.69192529477838
6 s1:D 0.102902100806871
7 star_50_b:6 1.45124132487556
8 star_50_b:7 0.145508244264852
9 star_50_b:8 0.815388716693957
10 star_50_b:9 0.246757649797157
11 s2:D 0.691270917651519
12 star_50_b:11 1.94539402365925
13 s3:D 1.87934097564741
14 star_50_b:13 1.21861416351876
15 star_50_b:14 1.32094022577275
16 s4:RESET_B 0.774250902816995
17 star_50_b:16 1.11730303211663
18 star_50_b:17 1.7024476365833
19 s5:D 0.252717597304916
20 star_50_b:19 1.66581683885273
21 star_50_b:20 1.76069894316052
22 s6:RESET_B 0.884534186393476
23 star_50_b:22 1.46203580460112
24 star_50_b:23 0.794856330837742
25 star_50_b:24 0.464049840589331
26 star_50_b:25 1.40405498163624
27 s7:D 1.06974106366153
28 star_50_b:27 0.937686743046052
29 star_50_b:28 1.31094356052719
30 star_50_b:29 1.85152652355129
31 star_50_b:30 1.16372950751424
32 s8:CLK 1.33463084803849
33 star_50_b:32 0.688595687539103
34 star_50_b:33 1.33532526891461
35 star_50_b:34 0.852778621617316
36 s9:D 0.0647671065604006
37 star_50_b:36 0.780176581896356
38 star_50_b:37 0.934892589405989
39 s10:D 0.768365975193615
40 star_50_b:39 1.33865363967967
41 s11:CLK 0.363294582148514
42 star_50_b:41 1.24493653032727
43 star_50_b:42 1.31061953435568
44 star_50_b:43 0.344354013779739
45 star_50_b:44 1.69180008209679
46 s12:CLK 1.71073296076309
47 star_50_b:46 0.935762421968661
48 s13:RESET_B 0.313021551904565
49 star_50_b:48 0.21187629077108
50 s14:D 1.60196632835647

*RES
1 star_50_b:1 drv:Q 3.5446105838435
2 star_50_b:2 star_50_b:1 26.0632131492558
3 star_50_b:3 star_50_b:2 20.8601749332294
4 star_50_b:4 star_50_b:3 27.7205011352286
5 s1:D star_50_b:4 14.8823792112288
6 star_50_b:6 star_50_b:1 12.6328985440143
7 star_50_b:7 star_50_b:6 16.3741980469777
8 star_50_b:8 star_50_b:7 7.17581978428671
9 star_50_b:9 star_50_b:8 8.24325255004336
10 s2:D star_50_b:9 9.23865292191267
11 star_50_b:11 star_50_b:1 25.5764969246187
12 s3:D star_50_b:11 2.29149815045909
13 star_50_b:13 star_50_b:1 5.30907636128173
14 star_50_b:14 star_50_b:13 9.35816303909654
15 s4:RESET_B star_50_b:14 28.2556113037088
16 star_50_b:16 star_50_b:1 18.3702231167637
17 star_50_b:17 star_50_b:16 5.22845295616634
18 s5:D star_50_b:17 28.4621036754983
19 star_50_b:19 star_50_b:1 20.5078903779629
20 star_50_b:20 star_50_b:19 24.2917766001794
21 s6:RESET_B star_50_b:20 27.748961087803
22 star_50_b:22 star_50_b:1 16.1454593707212
23 star_50_b:23 star_50_b:22 17.7232918400847
24 star_50_b:24 star_50_b:23 21.6167754945107
25 star_50_b:25 star_50_b:24 27.9108576484608
26 s7:D star_50_b:25 12.0115479504341
27 star_50_b:27 star_50_b:1 29.2293069655427
28 star_50_b:28 star_50_b:27 28.9841597146543
29 star_50_b:29 star_50_b:28 8.28267061871426
30 star_50_b:30 star_50_b:29 11.3302191075901
31 s8:CLK star_50_b:30 12.4027343322028
32 star_50_b:32 star_50_b:1 26.867806733116
33 star_50_b:33 star_50_b:32 11.7547881561974
34 star_50_b:34 star_50_b:33 18.4832334734158
35 s9:D star_50_b:34 11.1753494594006
36 star_50_b:36 star_50_b:1 13.0182990449981
37 star_50_b:37 star_50_b:36 15.4319521138017
38 s10:D star_50_b:37 8.54350687986853
39 star_50_b:39 star_50_b:1 1.14042917625151
40 s11:CLK star_50_b:39 26.5108530249355
41 star_50_b:41 star_50_b:1 5.79210600764935
42 star_50_b:42 star_50_b:41 18.1482568610918
43 star_50_b:43 star_50_b:42 21.8096424141777
44 star_50_b:44 star_50_b:43 9.39277806007764
45 s12:CLK star_50_b:44 5.89888511155066
46 star_50_b:46 star_50_b:1 17.4749166393936
47 s13:RESET_B star_50_b:46 9.32404835243858
48 star_50_b:48 star_50_b:1 10.0156571693762
49 s14:D star_50_b:48 22.6758255680977
*END
