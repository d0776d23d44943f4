*SPEF "IEEE 1481-1998"
*DESIGN "star_50_c"
*DATE "seed 1030"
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

*NAME_MAP
*1 star_50_c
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

*D_NET *1 0.0488415654195332

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:RESET_B I *D sg13g2_dfrbp_1
*I *4:D I *D sg13g2_dfrbp_1
*I *5:CLK I *D sg13g2_dfrbp_1
*I *6:RESET_B I *D sg13g2_dfrbp_1
*I *7:D I *D sg13g2_dfrbp_1
*I *8:D I *D sg13g2_dfrbp_1
*I *9:CLK I *D sg13g2_dfrbp_1
*I *10:D I *D sg13g2_dfrbp_1
*I *11:RESET_B I *D sg13g2_dfrbp_1
*I *12:CLK I *D sg13g2_dfrbp_1
*I *13:D I *D sg13g2_dfrbp_1
*I *14:D I *D sg13g2_dfrbp_1
*I *15:CLK I *D sg13g2_dfrbp_1
*I *16:CLK I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.000479124742789828
2 *1:1 0.00154096406196905
3 *1:2 0.00182058336315448
4 *1:3 0.00125205719040144
5 *1:4 0.000193951902804564
6 *3:RESET_B 0.00131636708731499
7 *1:6 0.00137654281651051
8 *1:7 0.00132324591385333
9 *4:D 8.60594802295145e-05
10 *1:9 0.000327634694151713
11 *5:CLK 0.000923046328660378
12 *1:11 0.00056577224556872
13 *1:12 0.00154037625165365
14 *1:13 0.00124322219790099
15 *6:RESET_B 0.00131499801208023
16 *1:15 0.000866382034438906
17 *7:D 0.00120948109337019
18 *1:17 0.00128342218247042
19 *1:18 0.00116736398930396
20 *1:19 0.00112028074844744
21 *1:20 0.00114287027670133
22 *1:21 0.00143645927470482
23 *1:22 0.000444662665830369
24 *8:D 0.000414858223964756
25 *1:24 0.00139934124414553
26 *1:25 0.000359066743359786
27 *9:CLK 0.000170864757717474
28 *1:27 0.000730879567869936
29 *1:28 0.0010296508524407
30 *10:D 0.00137288016073612
31 *1:30 0.00046391115465513
32 *1:31 0.001191262128666
33 *1:32 0.00131194701276868
34 *1:33 0.000683121801838927
35 *11:RESET_B 0.000787237633886181
36 *1:35 0.00133973785153322
37 *12:CLK 0.00188002233132431
38 *1:37 0.0015738263157335
39 *13:D 0.000623767071378912
40 *1:39 0.000915397673106829
41 *1:40 0.0010320560232841
42 *1:41 0.000581305820041441
43 *14:D 0.00118509866686668
44 *1:43 0.000340063962447979
45 *1:44 0.00116791462313737
46 *1:45 0.00107842970912083
47 *15:CLK 0.000392552164622212
48 *1:47 0.000830013631184713
49 *1:48 0.001669225376663
50 *16:CLK 0.000342264362728061

*RES
1 *1:1 *2:Q 9.05743822397365
2 *1:2 *1:1 17.2385574492891
3 *1:3 *1:2 14.500873115361
4 *1:4 *1:3 9.94602448293478
5 *3:RESET_B *1:4 3.8097014756129
6 *1:6 *1:1 6.54782687257052
7 *1:7 *1:6 14.1711348688579
8 *4:D *1:7 12.6427639695218
9 *1:9 *1:1 17.430636934381
10 *5:CLK *1:9 29.7911527859855
11 *1:11 *1:1 29.0371471296934
12 *1:12 *1:11 25.0767391958369
13 *1:13 *1:12 28.7302928933638
14 *6:RESET_B *1:13 22.4073892607889
15 *1:15 *1:1 7.02498949585222
16 *7:D *1:15 1.02290390930449
17 *1:17 *1:1 18.1707599696914
18 *1:18 *1:17 24.7793068858531
19 *1:19 *1:18 8.49729386021515
20 *1:20 *1:19 7.44421802595259
21 *1:21 *1:20 9.74587841833665
22 *1:22 *1:21 29.4213551557042
23 *8:D *1:22 27.7765539989245
24 *1:24 *1:1 24.9848883399807
25 *1:25 *1:24 23.337500976864
26 *9:CLK *1:25 16.6700238849565
27 *1:27 *1:1 22.4813323365452
28 *1:28 *1:27 24.3982673036989
29 *10:D *1:28 22.1796807375201
30 *1:30 *1:1 2.19860152105554
31 *1:31 *1:30 19.9125845917522
32 *1:32 *1:31 11.9041722656833
33 *1:33 *1:32 1.97112259719435
34 *11:RESET_B *1:33 14.1782321607797
35 *1:35 *1:1 24.5016396606151
36 *12:CLK *1:35 13.4735632182652
37 *1:37 *1:1 17.2949178521991
38 *13:D *1:37 10.8572978241858
39 *1:39 *1:1 19.8187270510853
40 *1:40 *1:39 13.1069685008008
41 *1:41 *1:40 11.4938362396771
42 *14:D *1:41 19.3103142858748
43 *1:43 *1:1 9.08520826493683
44 *1:44 *1:43 4.55899611733047
45 *1:45 *1:44 18.8765265621913
46 *15:CLK *1:45 24.1121581257338
47 *1:47 *1:1 5.97273926404774
48 *1:48 *1:47 12.5533990987044
49 *16:CLK *1:48 25.2199182344235
*END
