*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_5_a"
*DATE "seed 1037"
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

*D_NET unbalanced_5_a 6.6325828002195

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1
*I s2:RESET_B I *D sg13g2_dfrbp_1
*I s3:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 1.82337615404928
2 unbalanced_5_a:1 1.39772651605855
3 s1:RESET_B 0.248432586584266
4 s2:RESET_B 1.39716598275524
5 s3:D 1.76588156077217

*RES
1 unbalanced_5_a:1 drv:Q 24.696706172887
2 s1:RESET_B unbalanced_5_a:1 9.16868118696646
3 s2:RESET_B unbalanced_5_a:1 4.82298735679479
4 s3:D unbalanced_5_a:1 7.43673252270227
*END
