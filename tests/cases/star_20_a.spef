*SPEF "IEEE 1481-1998"
*DESIGN "star_20_a"
*DATE "seed 1025"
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

*D_NET star_20_a 22.8979477880199

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:D I *D sg13g2_dfrbp_1
*I s4:CLK I *D sg13g2_dfrbp_1
*I s5:CLK I *D sg13g2_dfrbp_1
*I s6:CLK I *D sg13g2_dfrbp_1
*I s7:RESET_B I *D sg13g2_dfrbp_1
*I s8:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 1.69088832288514
2 star_20_a:1 0.70038038631795
3 s1:RESET_B 1.7205359075718
4 s2:D 0.641396117640213
5 star_20_a:4 1.68508041366955
6 star_20_a:5 1.02898849490782
7 star_20_a:6 0.814287266840329
8 s3:D 0.618562102732361
9 star_20_a:8 1.67572348572356
10 star_20_a:9 0.835870768039017
11 s4:CLK 1.64817262720697
12 star_20_a:11 1.00981279624627
13 s5:CLK 1.21615888360261
14 s6:CLK 0.38612137454275
15 star_20_a:14 0.75356721233261
16 s7:RESET_B 0.995636015983904
17 star_20_a:16 1.70771193388083
18 star_20_a:17 1.66394034519569
19 star_20_a:18 0.62157332450359
20 s8:CLK 1.48354000819693

*RES
1 star_20_a:1 drv:Q 14.4767937654964
2 s1:RESET_B star_20_a:1 8.40441083924965
3 s2:D star_20_a:1 19.0249759632028
4 star_20_a:4 star_20_a:1 1.75489857984964
5 star_20_a:5 star_20_a:4 12.9966420124313
6 star_20_a:6 star_20_a:5 27.1315335384676
7 s3:D star_20_a:6 9.24425406737701
8 star_20_a:8 star_20_a:1 28.9541814901207
9 star_20_a:9 star_20_a:8 3.84061215807118
10 s4:CLK star_20_a:9 26.8469269072719
11 star_20_a:11 star_20_a:1 6.99785468037676
12 s5:CLK star_20_a:11 1.3135692027759
13 s6:CLK star_20_a:1 12.0831654104175
14 star_20_a:14 star_20_a:1 20.4988560601054
15 s7:RESET_B star_20_a:14 12.9978437149988
16 star_20_a:16 star_20_a:1 17.3144291182554
17 star_20_a:17 star_20_a:16 3.65080211700284
18 star_20_a:18 star_20_a:17 24.1156176229594
19 s8:CLK star_20_a:18 4.90946690851984
*END
