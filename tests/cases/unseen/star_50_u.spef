*SPEF "IEEE 1481-1998"
*DESIGN "star_50_u"
*DATE "seed 900010"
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

*D_NET star_50_u 45.8410686911269

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1
*I s2:RESET_B I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:RESET_B I *D sg13g2_dfrbp_1
*I s5:CLK I *D sg13g2_dfrbp_1
*I s6:RESET_B I *D sg13g2_dfrbp_1
*I s7:D I *D sg13g2_dfrbp_1
*I s8:RESET_B I *D sg13g2_dfrbp_1
*I s9:D I *D sg13g2_dfrbp_1
*I s10:D I *D sg13g2_dfrbp_1
*I s11:RESET_B I *D sg13g2_dfrbp_1
*I s12:RESET_B I *D sg13g2_dfrbp_1
*I s13:RESET_B I *D sg13g2_dfrbp_1
*I s14:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.769397148722961
2 star_50_u:1 0.44691810154892
3 star_50_u:2 1.49466648058659
4 star_50_u:3 0.707893235321186
5 star_50_u:4 0.412216929835719
6 star_50_u:5 1.72778042382319
7 star_50_u:6 0.962098807488146
8 s1:CLK 0.128438697887808
9 star_50_u:8 0.791497298876343
10 s2:RESET_B 1.24037803631441
11 star_50_u:10 0.351012128901912
12 s3:RESET_B 0.242098137137312
13 star_50_u:12 1.10285638943266
14 s4:RESET_B 0.897991102404507
15 star_50_u:14 0.382333205900428
16 star_50_u:15 1.99732336191166
17 s5:CLK 1.82333993797988
18 star_50_u:17 0.120159326667797
19 s6:RESET_B 1.65677014280588
20 star_50_u:19 0.74064702547034
21 star_50_u:20 0.267215876495042
22 star_50_u:21 0.441257918095223
23 star_50_u:22 1.60131493037226
24 star_50_u:23 0.537088707700585
25 star_50_u:24 1.26811206461713
26 s7:D 0.831505941708322
27 s8:RESET_B 1.95472404374353
28 s9:D 0.0926391463938619
29 star_50_u:28 0.838674274543424
30 star_50_u:29 0.792619187812778
31 s10:D 0.923909532307322
32 star_50_u:31 0.401253564918368
33 star_50_u:32 0.759388684170263
34 star_50_u:33 1.9309916898199
35 s11:RESET_B 0.401040685219529
36 star_50_u:35 0.524045251911248
37 star_50_u:36 1.61009719550156
38 star_50_u:37 1.71356222159124
39 star_50_u:38 1.35218180663663
40 s12:RESET_B 0.24706608636439
41 star_50_u:40 0.549366373323706
42 star_50_u:41 1.01302259434664
43 star_50_u:42 1.69448984824118
44 star_50_u:43 1.37470824377127
45 star_50_u:44 1.41749513405809
46 s13:RESET_B 0.143715497663451
47 star_50_u:46 0.451268027922922
48 star_50_u:47 0.313643239492291
49 star_50_u:48 0.651183999542057
50 s14:RESET_B 1.74767100382498

*RES
1 star_50_u:1 drv:Q 0.0178900152581737
2 star_50_u:2 star_50_u:1 0.0203534688945752
3 star_50_u:3 star_50_u:2 0.0139803829229704
4 star_50_u:4 star_50_u:3 0.0123523659436754
5 star_50_u:5 star_50_u:4 0.00681159746477744
6 star_50_u:6 star_50_u:5 0.00460069889392474
7 s1:CLK star_50_u:6 0.0203244674761344
8 star_50_u:8 star_50_u:1 0.0190729237216159
9 s2:RESET_B star_50_u:8 0.0072368789947417
10 star_50_u:10 star_50_u:1 0.0281637512808261
11 s3:RESET_B star_50_u:10 0.0291670859307199
12 star_50_u:12 star_50_u:1 0.00725839146341865
13 s4:RESET_B star_50_u:12 0.0059328914676295
14 star_50_u:14 star_50_u:1 0.00797320593087269
15 star_50_u:15 star_50_u:14 0.017888988403173
16 s5:CLK star_50_u:15 0.0105418369215192
17 star_50_u:17 star_50_u:1 0.0261484609460841
18 s6:RESET_B star_50_u:17 0.0190350204925117
19 star_50_u:19 star_50_u:1 0.00909666254391269
20 star_50_u:20 star_50_u:19 0.0271475937282419
21 star_50_u:21 star_50_u:20 0.00314476155796098
22 star_50_u:22 star_50_u:21 0.0122028571396085
23 star_50_u:23 star_50_u:22 0.0113548705873507
24 star_50_u:24 star_50_u:23 0.00584263882709005
25 s7:D star_50_u:24 0.0298609732082624
26 s8:RESET_B star_50_u:1 0.00344450364755994
27 s9:D star_50_u:1 0.0149281482402503
28 star_50_u:28 star_50_u:1 0.0130976185422602
29 star_50_u:29 star_50_u:28 0.00271401410876766
30 s10:D star_50_u:29 0.0160870002563241
31 star_50_u:31 star_50_u:1 0.0137276262253558
32 star_50_u:32 star_50_u:31 0.0127882708478796
33 star_50_u:33 star_50_u:32 0.00880784044970146
34 s11:RESET_B star_50_u:33 0.0120753647158783
35 star_50_u:35 star_50_u:1 0.027158400851637
36 star_50_u:36 star_50_u:35 0.020286112278838
37 star_50_u:37 star_50_u:36 0.0167289289018747
38 star_50_u:38 star_50_u:37 0.00345666797671064
39 s12:RESET_B star_50_u:38 0.01053552875291
40 star_50_u:40 star_50_u:1 0.0117657231685198
41 star_50_u:41 star_50_u:40 0.0284815773443116
42 star_50_u:42 star_50_u:41 0.0270243801551252
43 star_50_u:43 star_50_u:42 0.0158601066554027
44 star_50_u:44 star_50_u:43 0.0168447939406682
45 s13:RESET_B star_50_u:44 0.0171870815817022
46 star_50_u:46 star_50_u:1 0.00301601356662381
47 star_50_u:47 star_50_u:46 0.0140496057835073
48 star_50_u:48 star_50_u:47 0.00490815358332489
49 s14:RESET_B star_50_u:48 0.0234316325353597
*END
