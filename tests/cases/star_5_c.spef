*SPEF "IEEE 1481-1998"
*DESIGN "star_5_c"
*DATE "seed 1021"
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

*NAME_MAP
*1 star_5_c
*2 drv
*3 s1
*4 s2
*5 s3

*D_NET *1 2.95562741554154

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:D I *D sg13g2_dfrbp_1
*I *4:CLK I *D sg13g2_dfrbp_1
*I *5:CLK I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.542655744096929
2 *1:1 0.513584843710461
3 *3:D 1.15027591906226
4 *4:CLK 0.259235529572493
5 *5:CLK 0.489875379099389

*RES
1 *1:1 *2:Q 16.6065281821874
2 *3:D *1:1 18.4236148243238
3 *4:CLK *1:1 22.72621992483
4 *5:CLK *1:1 23.2081644900622
*END
