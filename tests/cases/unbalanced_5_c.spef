*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_5_c"
*DATE "seed 1039"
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

*NAME_MAP
*1 unbalanced_5_c
*2 drv
*3 s1
*4 s2

*D_NET *1 5.41059197913284

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:CLK I *D sg13g2_dfrbp_1
*I *4:CLK I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 1.57992410759565
2 *1:1 1.32470125381668
3 *1:2 1.54635549775924
4 *3:CLK 0.392105132737505
5 *4:CLK 0.567505987223763

*RES
1 *1:1 *2:Q 0.0295827367558997
2 *1:2 *1:1 0.0299778970354275
3 *3:CLK *1:2 0.0140000324031526
4 *4:CLK *1:2 0.0137160316315684
*END
