*SPEF "IEEE 1481-1998"
*DESIGN "star_5_u"
*DATE "seed 900007"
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

*D_NET star_5_u 0.00523414234602884

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1
*I s2:CLK I *D sg13g2_dfrbp_1
*I s3:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.00160263343958274
2 star_5_u:1 0.00148825707774577
3 s1:CLK 0.000741805680654691
4 s2:CLK 7.74562596525646e-05
5 s3:CLK 0.00132398988839308

*RES
1 star_5_u:1 drv:Q 0.0268414458810284
2 s1:CLK star_5_u:1 0.0160881051424347
3 s2:CLK star_5_u:1 0.0265905963216391
4 s3:CLK star_5_u:1 0.00701560208496854
*END
