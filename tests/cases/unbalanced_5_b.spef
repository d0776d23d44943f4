*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_5_b"
*DATE "seed 1038"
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

*D_NET unbalanced_5_b 0.00549078786198665

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000901336448160917
2 unbalanced_5_b:1 0.00174554810933109
3 unbalanced_5_b:2 0.000884900735775697
4 s1:D 0.0008533930838939
5 s2:CLK 0.00110560948482505

*RES
1 unbalanced_5_b:1 drv:Q 23.6376105009076
2 unbalanced_5_b:2 unbalanced_5_b:1 22.7339410866408
3 s1:D unbalanced_5_b:2 12.0628082736301
4 s2:CLK unbalanced_5_b:2 25.2178813695916
*END
