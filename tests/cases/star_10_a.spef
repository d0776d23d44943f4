*SPEF "IEEE 1481-1998"
*DESIGN "star_10_a"
*DATE "seed 1022"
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

*D_NET star_10_a 0.00654326711653142

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:CLK I *D sg13g2_dfrbp_1
*I s5:RESET_B I *D sg13g2_dfrbp_1
*I s6:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000873840750871012
2 star_10_a:1 0.00184745957342531
3 s1:D 0.000270699775913429
4 s2:D 0.000784314285971795
5 star_10_a:4 0.0004335092198387
6 s3:RESET_B 0.000128141566069888
7 star_10_a:6 0.000121091784549915
8 s4:CLK 0.000706279264906268
9 s5:RESET_B 0.000819349306729235
10 s6:CLK 0.000558581588255865

*RES
1 star_10_a:1 drv:Q 22.4765375653492
2 s1:D star_10_a:1 20.9246829837318
3 s2:D star_10_a:1 8.47026848067204
4 star_10_a:4 star_10_a:1 28.4093750829073
5 s3:RESET_B star_10_a:4 2.46650582210083
6 star_10_a:6 star_10_a:1 25.3236304006884
7 s4:CLK star_10_a:6 3.05302422585695
8 s5:RESET_B star_10_a:1 22.1338533145461
9 s6:CLK star_10_a:1 29.0315886867387
*END
