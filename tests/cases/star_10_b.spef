*SPEF "IEEE 1481-1998"
*DESIGN "star_10_b"
*DATE "seed 1023"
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

*D_NET star_10_b 13.1440297944944

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:CLK I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:D I *D sg13g2_dfrbp_1
*I s5:RESET_B I *D sg13g2_dfrbp_1
*I s6:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 1.7091073114986
2 star_10_b:1 0.552726205343292
3 star_10_b:2 0.85353540858313
4 s1:D 1.71405028043487
5 s2:CLK 1.59833630657387
6 s3:RESET_B 1.67681454581933
7 star_10_b:6 1.59902387691665
8 s4:D 1.47870761362313
9 s5:RESET_B 1.45390397715698
10 s6:RESET_B 0.507824268544507

*RES
1 star_10_b:1 drv:Q 0.0221121467934506
2 star_10_b:2 star_10_b:1 0.016443769111629
3 s1:D star_10_b:2 0.0251234415330669
4 s2:CLK star_10_b:1 0.00953353750949418
5 s3:RESET_B star_10_b:1 0.0176519898583783
6 star_10_b:6 star_10_b:1 0.0178377555408817
7 s4:D star_10_b:6 0.00819940848349949
8 s5:RESET_B star_10_b:1 0.0167641181827862
9 s6:RESET_B star_10_b:1 0.00113619150185602
*END
