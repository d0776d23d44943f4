*SPEF "IEEE 1481-1998"
*DESIGN "star_50_a"
*DATE "seed 1028"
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

*D_NET star_50_a 0.0533652472769296

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1
*I s2:RESET_B I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:D I *D sg13g2_dfrbp_1
*I s5:CLK I *D sg13g2_dfrbp_1
*I s6:D I *D sg13g2_dfrbp_1
*I s7:D I *D sg13g2_dfrbp_1
*I s8:RESET_B I *D sg13g2_dfrbp_1
*I s9:CLK I *D sg13g2_dfrbp_1
*I s10:RESET_B I *D sg13g2_dfrbp_1
*I s11:CLK I *D sg13g2_dfrbp_1
*I s12:CLK I *D sg13g2_dfrbp_1
*I s13:CLK I *D sg13g2_dfrbp_1
*I s14:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000681822516668439
2 star_50_a:1 0.00170443749390919
3 star_50_a:2 0.00160141232973784
4 star_50_a:3 0.000560856155938897
5 star_50_a:4 0.00134605312815067
6 s1:RESET_B 0.000724901029844206
7 star_50_a:6 0.00173323746064324
8 s2:RESET_B 0.000465867661819687
9 star_50_a:8 0.00100817834373865
10 star_50_a:9 0.000256160744915167
11 s3:RESET_B 0.000785298848627155
12 star_50_a:11 0.000887794602603523
13 star_50_a:12 0.00130180428601375
14 star_50_a:13 0.000139355069214629
15 star_50_a:14 0.00153579491854974
16 star_50_a:15 0.00173110702888078
17 s4:D 0.000378574979034132
18 star_50_a:17 0.00176465756681827
19 s5:CLK 0.00122160104222629
20 star_50_a:19 0.00162033837491437
21 star_50_a:20 0.00101138365830213
22 star_50_a:21 0.00164128552435775
23 s6:D 0.00189085145970079
24 star_50_a:23 0.00128602310616039
25 s7:D 0.000958583081662911
26 star_50_a:25 0.00067248841943891
27 s8:RESET_B 0.00129886803283484
28 star_50_a:27 0.00134105507549171
29 star_50_a:28 0.000153639395702272
30 star_50_a:29 0.000597540663518775
31 star_50_a:30 0.000448784362234795
32 s9:CLK 0.00144803811779166
33 star_50_a:32 0.00149487718171213
34 star_50_a:33 0.00143821139774687
35 star_50_a:34 0.00130833568472087
36 star_50_a:35 0.00153707165593309
37 star_50_a:36 0.00114939106043674
38 star_50_a:37 0.000745788621986639
39 s10:RESET_B 0.00111842506106351
40 star_50_a:39 0.000501970999648318
41 star_50_a:40 0.00168612029841216
42 star_50_a:41 0.00136672689493096
43 s11:CLK 6.29623574375968e-05
44 star_50_a:43 0.00154108613565977
45 s12:CLK 0.000428572810785095
46 star_50_a:45 0.000306175242147742
47 s13:CLK 0.00164483903023647
48 star_50_a:47 6.52216504028563e-05
49 star_50_a:48 0.000908687300414476
50 s14:RESET_B 0.00186298941380873

*RES
1 star_50_a:1 drv:Q 0.0112147001631568
2 star_50_a:2 star_50_a:1 0.0291197382800248
3 star_50_a:3 star_50_a:2 0.0085462227681045
4 star_50_a:4 star_50_a:3 0.00716018224162685
5 s1:RESET_B star_50_a:4 0.0123248063882421
6 star_50_a:6 star_50_a:1 0.026981356393252
7 s2:RESET_B star_50_a:6 0.0259641496264794
8 star_50_a:8 star_50_a:1 0.00538014684722402
9 star_50_a:9 star_50_a:8 0.0147126664487525
10 s3:RESET_B star_50_a:9 0.0187232701956515
11 star_50_a:11 star_50_a:1 0.00165849403707326
12 star_50_a:12 star_50_a:11 0.0267143924126228
13 star_50_a:13 star_50_a:12 0.0193210562176493
14 star_50_a:14 star_50_a:13 0.0104749387293132
15 star_50_a:15 star_50_a:14 0.00184174894755981
16 s4:D star_50_a:15 0.00352595205013394
17 star_50_a:17 star_50_a:1 0.00796944133600728
18 s5:CLK star_50_a:17 0.00927398487791688
19 star_50_a:19 star_50_a:1 0.0243900829401966
20 star_50_a:20 star_50_a:19 0.0142581126910925
21 star_50_a:21 star_50_a:20 0.0174181378880507
22 s6:D star_50_a:21 0.00309202860768332
23 star_50_a:23 star_50_a:1 0.0271652084972425
24 s7:D star_50_a:23 0.00980722597564298
25 star_50_a:25 star_50_a:1 0.00776429933387064
26 s8:RESET_B star_50_a:25 0.0129970568408777
27 star_50_a:27 star_50_a:1 0.0213197466801399
28 star_50_a:28 star_50_a:27 0.0254398507207084
29 star_50_a:29 star_50_a:28 0.0212481690251421
30 star_50_a:30 star_50_a:29 0.0282716412101269
31 s9:CLK star_50_a:30 0.00218000915956651
32 star_50_a:32 star_50_a:1 0.0277423007986155
33 star_50_a:33 star_50_a:32 0.00412138483319137
34 star_50_a:34 star_50_a:33 0.0285025599441811
35 star_50_a:35 star_50_a:34 0.00666359470340507
36 star_50_a:36 star_50_a:35 0.0130540168204175
37 star_50_a:37 star_50_a:36 0.0183844423597039
38 s10:RESET_B star_50_a:37 0.0195008614231941
39 star_50_a:39 star_50_a:1 0.0254641821539719
40 star_50_a:40 star_50_a:39 0.0095668793744874
41 star_50_a:41 star_50_a:40 0.00678947477103506
42 s11:CLK star_50_a:41 0.021227774866721
43 star_50_a:43 star_50_a:1 0.0205823368013026
44 s12:CLK star_50_a:43 0.0151783166395706
45 star_50_a:45 star_50_a:1 0.02613257976767
46 s13:CLK star_50_a:45 0.00630880752754509
47 star_50_a:47 star_50_a:1 0.00951803769955937
48 star_50_a:48 star_50_a:47 0.0141159858033484
49 s14:RESET_B star_50_a:48 0.0109518086488787
*END
