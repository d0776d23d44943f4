*SPEF "IEEE 1481-1998"
*DESIGN "star_20_b"
*DATE "seed 1026"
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

*D_NET star_20_b 0.0194343809289196

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1
*I s2:CLK I *D sg13g2_dfrbp_1
*I s3:CLK I *D sg13g2_dfrbp_1
*I s4:D I *D sg13g2_dfrbp_1
*I s5:CLK I *D sg13g2_dfrbp_1
*I s6:RESET_B I *D sg13g2_dfrbp_1
*I s7:RESET_B I *D sg13g2_dfrbp_1
*I s8:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.00105890559448693
2 star_20_b:1 0.000112783494596184
3 s1:RESET_B 0.00130490385318328
4 star_20_b:3 0.001483166162284
5 star_20_b:4 0.0015316933229626
6 s2:CLK 0.00142714223078014
7 star_20_b:6 0.00147563391945408
8 star_20_b:7 0.000673374333034115
9 star_20_b:8 0.000672828980629212
10 s3:CLK 0.00197491300885349
11 star_20_b:10 0.00175390445672407
12 star_20_b:11 0.000435934756612269
13 s4:D 0.000568724592322714
14 star_20_b:13 0.00176429503807293
15 star_20_b:14 0.00105534179073287
16 s5:CLK 0.000860026803273555
17 s6:RESET_B 0.000649163888677028
18 star_20_b:17 7.86730309001596e-05
19 s7:RESET_B 0.000358203920239701
20 s8:RESET_B 0.000194767751100257

*RES
1 star_20_b:1 drv:Q 16.0277963307781
2 s1:RESET_B star_20_b:1 19.0152325651625
3 star_20_b:3 star_20_b:1 18.664171298807
4 star_20_b:4 star_20_b:3 26.91506903454
5 s2:CLK star_20_b:4 29.8415243505119
6 star_20_b:6 star_20_b:1 18.4163748747546
7 star_20_b:7 star_20_b:6 16.3195654973521
8 star_20_b:8 star_20_b:7 15.9436789905268
9 s3:CLK star_20_b:8 6.05937068057367
10 star_20_b:10 star_20_b:1 4.08625035836884
11 star_20_b:11 star_20_b:10 27.0194952166671
12 s4:D star_20_b:11 6.28751940764125
13 star_20_b:13 star_20_b:1 9.04426162009167
14 star_20_b:14 star_20_b:13 6.36812505629884
15 s5:CLK star_20_b:14 24.5893414635894
16 s6:RESET_B star_20_b:1 22.9247463888421
17 star_20_b:17 star_20_b:1 23.7828486048831
18 s7:RESET_B star_20_b:17 11.8543640094215
19 s8:RESET_B star_20_b:1 5.22303401807877
*END
