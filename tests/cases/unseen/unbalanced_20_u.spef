*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_20_u"
*DATE "seed 900015"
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

*D_NET unbalanced_20_u 0.0195558065143999

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1
*I s2:RESET_B I *D sg13g2_dfrbp_1
*I s3:D I *D sg13g2_dfrbp_1
*I s4:D I *D sg13g2_dfrbp_1
*I s5:CLK I *D sg13g2_dfrbp_1
*I s6:CLK I *D sg13g2_dfrbp_1
*I s7:RESET_B I *D sg13g2_dfrbp_1
*I s8:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000655796066293936
2 unbalanced_20_u:1 0.001483928035053
3 unbalanced_20_u:2 0.00187612219359154
4 unbalanced_20_u:3 0.000363530139519228
5 unbalanced_20_u:4 0.000684071138669722
6 unbalanced_20_u:5 0.0014634617792349
7 s1:CLK 0.000134354574102255
8 s2:RESET_B 0.00100962865896627
9 s3:D 0.000694324213590358
10 unbalanced_20_u:9 0.00178739228038731
11 s4:D 0.00155657033733321
12 unbalanced_20_u:11 0.0015224019744206
13 unbalanced_20_u:12 0.00172573952757353
14 s5:CLK 0.000120022786218372
15 s6:CLK 0.000932162053874317
16 unbalanced_20_u:15 0.000727550574869655
17 unbalanced_20_u:16 0.000933809612616087
18 s7:RESET_B 0.000349755232870897
19 unbalanced_20_u:18 0.000345939922166515
20 s8:RESET_B 0.00118924541304819

*RES
1 unbalanced_20_u:1 drv:Q 0.0293199081258344
2 unbalanced_20_u:2 unbalanced_20_u:1 0.0222135043155649
3 unbalanced_20_u:3 unbalanced_20_u:2 0.00299993958259021
4 unbalanced_20_u:4 unbalanced_20_u:3 0.0189565171080751
5 unbalanced_20_u:5 unbalanced_20_u:4 0.0198967308035121
6 s1:CLK unbalanced_20_u:5 0.00886121849846972
7 s2:RESET_B unbalanced_20_u:5 0.00817557198266402
8 s3:D unbalanced_20_u:3 0.0049487876185998
9 unbalanced_20_u:9 unbalanced_20_u:3 0.00752545595228468
10 s4:D unbalanced_20_u:9 0.0170859787205054
11 unbalanced_20_u:11 unbalanced_20_u:2 0.0151861694361033
12 unbalanced_20_u:12 unbalanced_20_u:11 0.0209516064755396
13 s5:CLK unbalanced_20_u:12 0.0218922248055457
14 s6:CLK unbalanced_20_u:12 0.0147023809584004
15 unbalanced_20_u:15 unbalanced_20_u:1 0.00914596911675833
16 unbalanced_20_u:16 unbalanced_20_u:15 0.0250165841020709
17 s7:RESET_B unbalanced_20_u:16 0.00936393466758619
18 unbalanced_20_u:18 unbalanced_20_u:15 0.00188895753439801
19 s8:RESET_B unbalanced_20_u:18 0.0193315582900266
*END
