*SPEF "IEEE 1481-1998"
*DESIGN "star_100_u"
*DATE "seed 900011"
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
*1 star_100_u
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
*17 s15
*18 s16
*19 s17
*20 s18
*21 s19
*22 s20

*D_NET *1 0.107295909666685

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:RESET_B I *D sg13g2_dfrbp_1
*I *4:CLK I *D sg13g2_dfrbp_1
*I *5:RESET_B I *D sg13g2_dfrbp_1
*I *6:CLK I *D sg13g2_dfrbp_1
*I *7:D I *D sg13g2_dfrbp_1
*I *8:D I *D sg13g2_dfrbp_1
*I *9:CLK I *D sg13g2_dfrbp_1
*I *10:RESET_B I *D sg13g2_dfrbp_1
*I *11:CLK I *D sg13g2_dfrbp_1
*I *12:CLK I *D sg13g2_dfrbp_1
*I *13:D I *D sg13g2_dfrbp_1
*I *14:CLK I *D sg13g2_dfrbp_1
*I *15:D I *D sg13g2_dfrbp_1
*I *16:RESET_B I *D sg13g2_dfrbp_1
*I *17:D I *D sg13g2_dfrbp_1
*I *18:CLK I *D sg13g2_dfrbp_1
*I *19:D I *D sg13g2_dfrbp_1
*I *20:RESET_B I *D sg13g2_dfrbp_1
*I *21:CLK I *D sg13g2_dfrbp_1
*I *22:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.00177470940339615
2 *1:1 0.00101748805800801
3 *1:2 0.00156069917369164
4 *1:3 0.000596922835231111
5 *3:RESET_B 0.000813289988478023
6 *1:5 0.000553452320207186
7 *1:6 0.000877462854692695
8 *1:7 0.00101433972999644
9 *1:8 0.00165735293806052
10 *4:CLK 0.000100074186420317
11 *1:10 0.000362254690293601
12 *1:11 0.000465756508148414
13 *1:12 0.00131409629447515
14 *1:13 0.00165341826213629
15 *1:14 0.00140748143067027
16 *1:15 0.00171572920236185
17 *1:16 0.00014224880621564
18 *5:RESET_B 0.00174879712825052
19 *1:18 0.000801471789172243
20 *6:CLK 0.00087204200302501
21 *1:20 0.000895660273220349
22 *1:21 0.000852731834014116
23 *7:D 0.00129978565839431
24 *1:23 0.00044350787041834
25 *1:24 0.00134067583336546
26 *1:25 0.00083227401529379
27 *1:26 0.000264963387751385
28 *1:27 0.000508222546730355
29 *1:28 0.0011145579762367
30 *8:D 0.000710620589817725
31 *1:30 0.000555337040534559
32 *1:31 0.000198622423882667
33 *1:32 0.000881298588172961
34 *1:33 0.00032088472116625
35 *1:34 0.00117716586460589
36 *9:CLK 0.0011028279620617
37 *1:36 0.00179671515064007
38 *1:37 0.00124555571519587
39 *1:38 0.000956381995583583
40 *1:39 0.000290939862423214
41 *10:RESET_B 0.00184225315275174
42 *1:41 0.000578013067613171
43 *1:42 0.000443134560583276
44 *11:CLK 0.00154928494144222
45 *1:44 0.00131148179228172
46 *1:45 0.00157952146833975
47 *1:46 0.000920267743546852
48 *1:47 0.000380520469486447
49 *12:CLK 0.000500463296824923
50 *1:49 0.00194842913119053
51 *1:50 0.00158251674125119
52 *1:51 0.00123576463602989
53 *1:52 0.00126569737699976
54 *13:D 0.0016898174586162
55 *1:54 0.00163877542875364
56 *14:CLK 0.000201317539319594
57 *1:56 0.000316531859605668
58 *1:57 0.00184546250506997
59 *15:D 0.000118779725921088
60 *1:59 0.000555439535887215
61 *1:60 0.00189385916671057
62 *1:61 0.000325819130531872
63 *1:62 0.00173865591699734
64 *1:63 0.000291104639141035
65 *16:RESET_B 0.000783048961729648
66 *1:65 0.0018684939406666
67 *1:66 0.00155277341375578
68 *1:67 0.00149217599739492
69 *1:68 0.00192887617875785
70 *1:69 0.000774431626795407
71 *17:D 0.000700627301504524
72 *1:71 0.000531517748613603
73 *1:72 0.00130298598316456
74 *1:73 0.00122549892199125
75 *1:74 0.000818727881445966
76 *1:75 0.00149278250532726
77 *18:CLK 0.000626537777569857
78 *1:77 0.000134397813718354
79 *1:78 0.00187430562113045
80 *1:79 0.00167266052679784
81 *1:80 0.000941166190054096
82 *1:81 0.00135894806922962
83 *1:82 0.0010399256582163
84 *19:D 0.00193678629674005
85 *1:84 0.00128757029411012
86 *1:85 0.00182919795381021
87 *1:86 0.00147164161677348
88 *1:87 0.00187708394250115
89 *1:88 0.00114587726326508
90 *1:89 0.000524113592784472
91 *1:90 0.000807176458568274
92 *20:RESET_B 0.0012118100895202
93 *1:92 0.00111246804380225
94 *1:93 0.00171543759664826
95 *1:94 0.00180075841229283
96 *21:CLK 0.000702855573588064
97 *1:96 0.00111394808577943
98 *1:97 0.00111732629366352
99 *1:98 0.00147779469983476
100 *22:RESET_B 0.00105345313780308

*RES
1 *1:1 *2:Q 0.0184804101528943
2 *1:2 *1:1 0.018257428257386
3 *1:3 *1:2 0.0172060434469512
4 *3:RESET_B *1:3 0.00292251171621568
5 *1:5 *1:1 0.0133504161081867
6 *1:6 *1:5 0.00407557785375954
7 *1:7 *1:6 0.0122836809905823
8 *1:8 *1:7 0.00379924392430685
9 *4:CLK *1:8 0.0171053820019515
10 *1:10 *1:1 0.0133600966221237
11 *1:11 *1:10 0.00547076120942684
12 *1:12 *1:11 0.00446021180631692
13 *1:13 *1:12 0.0221748119975739
14 *1:14 *1:13 0.0177723489025606
15 *1:15 *1:14 0.00221167879735345
16 *1:16 *1:15 0.0148712463477158
17 *5:RESET_B *1:16 0.0115516992704996
18 *1:18 *1:1 0.0279280878265684
19 *6:CLK *1:18 0.0242720587219573
20 *1:20 *1:1 0.0289886120497813
21 *1:21 *1:20 0.0218083364689204
22 *7:D *1:21 0.0192334035986952
23 *1:23 *1:1 0.00993709944956139
24 *1:24 *1:23 0.0132356897204266
25 *1:25 *1:24 0.0248665846293431
26 *1:26 *1:25 0.0074303939187781
27 *1:27 *1:26 0.0160413190490096
28 *1:28 *1:27 0.00502624373321219
29 *8:D *1:28 0.012684084026353
30 *1:30 *1:1 0.00281636387874627
31 *1:31 *1:30 0.0289107856564129
32 *1:32 *1:31 0.0029365172455791
33 *1:33 *1:32 0.00176043467776042
34 *1:34 *1:33 0.028268495689268
35 *9:CLK *1:34 0.0264304759678421
36 *1:36 *1:1 0.0113722443080051
37 *1:37 *1:36 0.0129574649142509
38 *1:38 *1:37 0.0296765907549379
39 *1:39 *1:38 0.0144763872583952
40 *10:RESET_B *1:39 0.0010579121934204
41 *1:41 *1:1 0.0272621711529716
42 *1:42 *1:41 0.0294422747331484
43 *11:CLK *1:42 0.00126420102477803
44 *1:44 *1:1 0.00341276593840789
45 *1:45 *1:44 0.00404047858470074
46 *1:46 *1:45 0.0106246536928269
47 *1:47 *1:46 0.0258570410130132
48 *12:CLK *1:47 0.0101620548690699
49 *1:49 *1:1 0.0265737930291018
50 *1:50 *1:49 0.0149293079170365
51 *1:51 *1:50 0.00862748834308901
52 *1:52 *1:51 0.00409132384293753
53 *13:D *1:52 0.0137601289275298
54 *1:54 *1:1 0.00593793493007689
55 *14:CLK *1:54 0.0037264247140502
56 *1:56 *1:1 0.0131983168384199
57 *1:57 *1:56 0.0146742038468885
58 *15:D *1:57 0.0050414120032471
59 *1:59 *1:1 0.0137397659284443
60 *1:60 *1:59 0.00549607981175469
61 *1:61 *1:60 0.0145982273336112
62 *1:62 *1:61 0.0102662396766436
63 *1:63 *1:62 0.0249329664599493
64 *16:RESET_B *1:63 0.0204039760728589
65 *1:65 *1:1 0.0116291030184762
66 *1:66 *1:65 0.0200508120831817
67 *1:67 *1:66 0.0236006698903735
68 *1:68 *1:67 0.0202591852314694
69 *1:69 *1:68 0.0150833935112273
70 *17:D *1:69 0.0195287758671967
71 *1:71 *1:1 0.0247165505654398
72 *1:72 *1:71 0.0164481962343346
73 *1:73 *1:72 0.00877870589942479
74 *1:74 *1:73 0.0179224020785714
75 *1:75 *1:74 0.0217079915865426
76 *18:CLK *1:75 0.00448674987289986
77 *1:77 *1:1 0.0271761912430812
78 *1:78 *1:77 0.0217334757916377
79 *1:79 *1:78 0.0185387591433496
80 *1:80 *1:79 0.0189080033272412
81 *1:81 *1:80 0.00977538539059239
82 *1:82 *1:81 0.0208585165506144
83 *19:D *1:82 0.0291646872444145
84 *1:84 *1:1 0.00537895564311166
85 *1:85 *1:84 0.00439552337065054
86 *1:86 *1:85 0.0128030416027183
87 *1:87 *1:86 0.00659688002109103
88 *1:88 *1:87 0.0221492632503962
89 *1:89 *1:88 0.0109801707499317
90 *1:90 *1:89 0.00200936766559089
91 *20:RESET_B *1:90 0.0158313758703876
92 *1:92 *1:1 0.00252591278446634
93 *1:93 *1:92 0.0176006152966626
94 *1:94 *1:93 0.0218303126151874
95 *21:CLK *1:94 0.0230856636456099
96 *1:96 *1:1 0.00912680883256499
97 *1:97 *1:96 0.0184513676845678
98 *1:98 *1:97 0.0264630958382973
99 *22:RESET_B *1:98 0.00607309017272126
*END
