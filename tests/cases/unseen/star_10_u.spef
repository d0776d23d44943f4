*SPEF "IEEE 1481-1998"
*DESIGN "star_10_u"
*DATE "seed 900008"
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
*1 star_10_u
*2 drv
*3 s1
*4 s2
*5 s3
*6 s4
*7 s5
*8 s6

*D_NET *1 9.48731320037322

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:RESET_B I *D sg13g2_dfrbp_1
*I *4:D I *D sg13g2_dfrbp_1
*I *5:RESET_B I *D sg13g2_dfrbp_1
*I *6:D I *D sg13g2_dfrbp_1
*I *7:RESET_B I *D sg13g2_dfrbp_1
*I *8:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 1.71466185337185
2 *1:1 0.689149741515826
3 *1:2 1.02598940855016
4 *3:RESET_B 0.649167046281058
5 *4:D 0.535020758457363
6 *5:RESET_B 1.7265347940016
7 *6:D 0.944173933457669
8 *1:7 0.796993638311243
9 *7:RESET_B 0.621524264123045
10 *8:RESET_B 0.784097762303406

*RES
1 *1:1 *2:Q 16.0297822899583
2 *1:2 *1:1 9.6503874017984
3 *3:RESET_B *1:2 25.0928135372343
4 *4:D *1:1 29.7150025750936
5 *5:RESET_B *1:1 23.1546443352936
6 *6:D *1:1 13.3639471896403
7 *1:7 *1:1 10.8553726741564
8 *7:RESET_B *1:7 12.6776272311759
9 *8:RESET_B *1:1 3.47552022867183
*END
