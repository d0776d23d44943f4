*SPEF "IEEE 1481-1998"
*DESIGN "chain_5_c"
*DATE "seed 1003"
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
*1 chain_5_c
*2 drv
*3 s1

*D_NET *1 5.27650200912739

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:CLK I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 1.58203976394963
2 *1:1 1.5208348118546
3 *1:2 0.609504702774563
4 *1:3 0.672187564489787
5 *3:CLK 0.891935166058814

*RES
1 *1:1 *2:Q 0.0272394026021694
2 *1:2 *1:1 0.0185853747528846
3 *1:3 *1:2 0.0221688638714974
4 *3:CLK *1:3 0.0211551585899242
*END
