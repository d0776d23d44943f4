*SPEF "IEEE 1481-1998"
*DESIGN "chain_50_a"
*DATE "seed 1010"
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

*D_NET chain_50_a 0.0522504760333288

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000951604036042511
2 chain_50_a:1 0.000475371992729148
3 chain_50_a:2 0.000441949465127322
4 chain_50_a:3 0.00017698163315382
5 chain_50_a:4 0.00160452760061599
6 chain_50_a:5 0.00011933673231755
7 chain_50_a:6 0.0006580071010152
8 chain_50_a:7 0.00105479923371251
9 chain_50_a:8 0.00140797664829192
10 chain_50_a:9 0.00190514174937229
11 chain_50_a:10 0.00149204850255965
12 chain_50_a:11 0.00145218519385919
13 chain_50_a:12 0.000330806599395754
14 chain_50_a:13 0.00176392078193229
15 chain_50_a:14 0.00170832878507465
16 chain_50_a:15 0.00197822452987586
17 chain_50_a:16 8.73960623570657e-05
18 chain_50_a:17 0.000833694571450352
19 chain_50_a:18 0.000915006434702788
20 chain_50_a:19 0.00177729485199306
21 chain_50_a:20 0.000336829324913246
22 chain_50_a:21 0.00169667382293564
23 chain_50_a:22 0.000186729785847584
24 chain_50_a:23 0.000792657208630972
25 chain_50_a:24 0.00146106303922324
26 chain_50_a:25 0.000485678995165651
27 chain_50_a:26 0.000728834632987047
28 chain_50_a:27 0.000909125201686312
29 chain_50_a:28 0.00161494227424471
30 chain_50_a:29 0.000818695750501375
31 chain_50_a:30 0.00100331030206246
32 chain_50_a:31 0.00190844600419695
33 chain_50_a:32 0.000156790126783176
34 chain_50_a:33 0.000970711190197086
35 chain_50_a:34 0.00116526430917433
36 chain_50_a:35 0.00189749325205664
37 chain_50_a:36 0.000340649872821843
38 chain_50_a:37 0.00182952088612176
39 chain_50_a:38 0.00129745324130232
40 chain_50_a:39 0.00148229512761636
41 chain_50_a:40 0.000317560746847893
42 chain_50_a:41 0.00189449463178266
43 chain_50_a:42 0.000136992871380643
44 chain_50_a:43 0.00141500071349742
45 chain_50_a:44 0.00101136299595487
46 chain_50_a:45 0.00112260723229396
47 chain_50_a:46 0.00069570947190888
48 chain_50_a:47 0.00179946809384752
49 chain_50_a:48 6.35392784292431e-05
50 s1:CLK 0.00157597314333803

*RES
1 chain_50_a:1 drv:Q 4.78652064524626
2 chain_50_a:2 chain_50_a:1 18.3117959463897
3 chain_50_a:3 chain_50_a:2 14.761493784498
4 chain_50_a:4 chain_50_a:3 16.3822920299671
5 chain_50_a:5 chain_50_a:4 26.4742970075016
6 chain_50_a:6 chain_50_a:5 20.853293924783
7 chain_50_a:7 chain_50_a:6 16.792350452326
8 chain_50_a:8 chain_50_a:7 5.65279667284331
9 chain_50_a:9 chain_50_a:8 14.8958513118393
10 chain_50_a:10 chain_50_a:9 12.4152059239717
11 chain_50_a:11 chain_50_a:10 22.2850124400505
12 chain_50_a:12 chain_50_a:11 25.5790721586279
13 chain_50_a:13 chain_50_a:12 4.2119654667933
14 chain_50_a:14 chain_50_a:13 4.32517991267017
15 chain_50_a:15 chain_50_a:14 28.1758594995599
16 chain_50_a:16 chain_50_a:15 11.5802431233935
17 chain_50_a:17 chain_50_a:16 20.5357537723219
18 chain_50_a:18 chain_50_a:17 19.5150126245754
19 chain_50_a:19 chain_50_a:18 14.6840325629044
20 chain_50_a:20 chain_50_a:19 25.3395873919953
21 chain_50_a:21 chain_50_a:20 5.15446912268909
22 chain_50_a:22 chain_50_a:21 10.4856624229083
23 chain_50_a:23 chain_50_a:22 6.24998130582863
24 chain_50_a:24 chain_50_a:23 3.10201800001649
25 chain_50_a:25 chain_50_a:24 12.6419618885944
26 chain_50_a:26 chain_50_a:25 15.4443890919212
27 chain_50_a:27 chain_50_a:26 8.56923973652127
28 chain_50_a:28 chain_50_a:27 6.87259066154511
29 chain_50_a:29 chain_50_a:28 7.02679506733306
30 chain_50_a:30 chain_50_a:29 5.83102417370307
31 chain_50_a:31 chain_50_a:30 23.5955174649202
32 chain_50_a:32 chain_50_a:31 4.41883541331339
33 chain_50_a:33 chain_50_a:32 19.2805926833718
34 chain_50_a:34 chain_50_a:33 3.03142493063126
35 chain_50_a:35 chain_50_a:34 10.4420951970278
36 chain_50_a:36 chain_50_a:35 9.73609758066979
37 chain_50_a:37 chain_50_a:36 5.90912581288854
38 chain_50_a:38 chain_50_a:37 25.0379968326579
39 chain_50_a:39 chain_50_a:38 17.7383652339518
40 chain_50_a:40 chain_50_a:39 2.46796850456711
41 chain_50_a:41 chain_50_a:40 20.1344847445882
42 chain_50_a:42 chain_50_a:41 13.9399033610118
43 chain_50_a:43 chain_50_a:42 11.5391202204684
44 chain_50_a:44 chain_50_a:43 1.39248795893425
45 chain_50_a:45 chain_50_a:44 21.1350568083329
46 chain_50_a:46 chain_50_a:45 19.2133130616736
47 chain_50_a:47 chain_50_a:46 2.70126249440901
48 chain_50_a:48 chain_50_a:47 7.6801669522407
49 s1:CLK chain_50_a:48 17.3954857400816
*END
