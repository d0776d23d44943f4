*SPEF "IEEE 1481-1998"
*DESIGN "star_5_b"
*DATE "seed 1020"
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

*D_NET star_5_b 0.00465380956937279

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.00062665415383225
2 star_5_b:1 0.000591160883579976
3 s1:RESET_B 0.000967933132071061
4 s2:D 0.00123824801352272
5 s3:CLK 0.00122981338636679

*RES
1 star_5_b:1 drv:Q 0.0277670840096396
2 s1:RESET_B star_5_b:1 0.0218393488933353
3 s2:D star_5_b:1 0.00178898416671005
4 s3:CLK star_5_b:1 0.0242875339830754
*END
