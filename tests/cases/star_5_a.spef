*SPEF "IEEE 1481-1998"
*DESIGN "star_5_a"
*DATE "seed 1019"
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

*D_NET star_5_a 3.78985527373085

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1
*I s2:RESET_B I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.319727625932566
2 star_5_a:1 1.79797416032678
3 s1:CLK 0.9457634271559
4 s2:RESET_B 0.576983896601847
5 s3:RESET_B 0.149406163713755

*RES
1 star_5_a:1 drv:Q 0.0298701357359007
2 s1:CLK star_5_a:1 0.00545272118282965
3 s2:RESET_B star_5_a:1 0.0246598504399327
4 s3:RESET_B star_5_a:1 0.00268511231026444
*END
