*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_50_b"
*DATE "seed 1047"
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

*D_NET unbalanced_50_b 52.9898741860602

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:D I *D sg13g2_dfrbp_1
*I s4:D I *D sg13g2_dfrbp_1
*I s5:D I *D sg13g2_dfrbp_1
*I s6:D I *D sg13g2_dfrbp_1
*I s7:CLK I *D sg13g2_dfrbp_1
*I s8:D I *D sg13g2_dfrbp_1
*I s9:D I *D sg13g2_dfrbp_1
*I s10:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.927652840533739
2 unbalanced_50_b:1 0.122183785559911
3 unbalanced_50_b:2 0.538565768518523
4 unbalanced_50_b:3 0.723268601941958
5 unbalanced_50_b:4 0.30492171871464
6 unbalanced_50_b:5 0.112338723588806
7 unbalanced_50_b:6 1.9316702453027
8 unbalanced_50_b:7 0.114583240688193
9 unbalanced_50_b:8 1.70878607791736
10 unbalanced_50_b:9 0.504728518073511
11 unbalanced_50_b:10 1.14085298671455
12 unbalanced_50_b:11 1.29004391902279
13 unbalanced_50_b:12 1.1601110669244
14 unbalanced_50_b:13 1.48551956965169
15 unbalanced_50_b:14 0.963429976282433
16 unbalanced_50_b:15 1.36251348676949
17 unbalanced_50_b:16 0.719954749836586
18 unbalanced_50_b:17 1.70750153497865
19 unbalanced_50_b:18 0.732063828818439
20 unbalanced_50_b:19 1.72067192988249
21 unbalanced_50_b:20 1.23353933886344
22 unbalanced_50_b:21 1.60131277563088
23 s1:RESET_B 1.55426754306057
24 unbalanced_50_b:23 1.55343172067721
25 s2:D 1.07286832192333
26 unbalanced_50_b:25 1.64115407556552
27 s3:D 0.536140867007328
28 unbalanced_50_b:27 0.449058545966022
29 s4:D 0.524986687790361
30 unbalanced_50_b:29 0.200909793600801
31 unbalanced_50_b:30 1.77157610558892
32 s5:D 0.898344555534193
33 unbalanced_50_b:32 1.64730901668512
34 unbalanced_50_b:33 1.04415900098813
35 unbalanced_50_b:34 1.65977633568096
36 unbalanced_50_b:35 1.55360132093946
37 unbalanced_50_b:36 1.03609474721791
38 s6:D 1.64571956562684
39 unbalanced_50_b:38 0.504824190537126
40 s7:CLK 1.46906124222639
41 unbalanced_50_b:40 1.68940083785501
42 unbalanced_50_b:41 0.679545106849619
43 s8:D 1.2786250878946
44 unbalanced_50_b:43 0.312502376321164
45 unbalanced_50_b:44 0.307377798431396
46 unbalanced_50_b:45 1.89635847344606
47 unbalanced_50_b:46 0.772297501845365
48 unbalanced_50_b:47 1.09690566826809
49 s9:D 1.73095822548755
50 s10:CLK 0.356404788829957

*RES
1 unbalanced_50_b:1 drv:Q 0.0230955844399748
2 unbalanced_50_b:2 unbalanced_50_b:1 0.0183080650513395
3 unbalanced_50_b:3 unbalanced_50_b:2 0.00969438783544811
4 unbalanced_50_b:4 unbalanced_50_b:3 0.0272146483456419
5 unbalanced_50_b:5 unbalanced_50_b:4 0.0108297704914919
6 unbalanced_50_b:6 unbalanced_50_b:5 0.0146220920345925
7 unbalanced_50_b:7 unbalanced_50_b:6 0.0115431116569079
8 unbalanced_50_b:8 unbalanced_50_b:7 0.0269169903592291
9 unbalanced_50_b:9 unbalanced_50_b:8 0.0217152163046725
10 unbalanced_50_b:10 unbalanced_50_b:9 0.00903834923183898
11 unbalanced_50_b:11 unbalanced_50_b:10 0.0194070205210964
12 unbalanced_50_b:12 unbalanced_50_b:11 0.00405226543262264
13 unbalanced_50_b:13 unbalanced_50_b:12 0.0235072888785806
14 unbalanced_50_b:14 unbalanced_50_b:13 0.0245660788095447
15 unbalanced_50_b:15 unbalanced_50_b:14 0.00701995364149696
16 unbalanced_50_b:16 unbalanced_50_b:15 0.0277294394277248
17 unbalanced_50_b:17 unbalanced_50_b:16 0.00861503943382336
18 unbalanced_50_b:18 unbalanced_50_b:17 0.00465039440281315
19 unbalanced_50_b:19 unbalanced_50_b:18 0.0218353520128442
20 unbalanced_50_b:20 unbalanced_50_b:19 0.0260539259129438
21 unbalanced_50_b:21 unbalanced_50_b:20 0.0229156158752237
22 s1:RESET_B unbalanced_50_b:21 0.00766269152201929
23 unbalanced_50_b:23 unbalanced_50_b:20 0.0129733057048583
24 s2:D unbalanced_50_b:23 0.00332893235693765
25 unbalanced_50_b:25 unbalanced_50_b:16 0.0152039883905592
26 s3:D unbalanced_50_b:25 0.0274330584789696
27 unbalanced_50_b:27 unbalanced_50_b:16 0.0230171704546418
28 s4:D unbalanced_50_b:27 0.00908386754818713
29 unbalanced_50_b:29 unbalanced_50_b:15 0.0141267589590774
30 unbalanced_50_b:30 unbalanced_50_b:29 0.0299154898016205
31 s5:D unbalanced_50_b:30 0.00822615894281674
32 unbalanced_50_b:32 unbalanced_50_b:10 0.00112535093956121
33 unbalanced_50_b:33 unbalanced_50_b:32 0.0091003914607487
34 unbalanced_50_b:34 unbalanced_50_b:33 0.0112064229852117
35 unbalanced_50_b:35 unbalanced_50_b:34 0.00817037453970645
36 unbalanced_50_b:36 unbalanced_50_b:35 0.0280719447637732
37 s6:D unbalanced_50_b:36 0.0092845522306083
38 unbalanced_50_b:38 unbalanced_50_b:34 0.0248997178222063
39 s7:CLK unbalanced_50_b:38 0.0222109366188425
40 unbalanced_50_b:40 unbalanced_50_b:32 0.0152692971986625
41 unbalanced_50_b:41 unbalanced_50_b:40 0.00886411423749087
42 s8:D unbalanced_50_b:41 0.0162735110916162
43 unbalanced_50_b:43 unbalanced_50_b:5 0.00580853753447841
44 unbalanced_50_b:44 unbalanced_50_b:43 0.0295090612760062
45 unbalanced_50_b:45 unbalanced_50_b:44 0.0272873426286921
46 unbalanced_50_b:46 unbalanced_50_b:45 0.0082976828996677
47 unbalanced_50_b:47 unbalanced_50_b:46 0.00445597189870433
48 s9:D unbalanced_50_b:47 0.0119009608341393
49 s10:CLK unbalanced_50_b:46 0.0219780053633048
*END
