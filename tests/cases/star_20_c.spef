*SPEF "IEEE 1481-1998"
*DESIGN "star_20_c"
*DATE "seed 1027"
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
*1 star_20_c
*2 drv
*3 s1
*4 s2
*5 s3
*6 s4
*7 s5
*8 s6
*9 s7
*10 s8

*D_NET *1 21.5499106142854

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:D I *D sg13g2_dfrbp_1
*I *4:CLK I *D sg13g2_dfrbp_1
*I *5:CLK I *D sg13g2_dfrbp_1
*I *6:CLK I *D sg13g2_dfrbp_1
*I *7:D I *D sg13g2_dfrbp_1
*I *8:CLK I *D sg13g2_dfrbp_1
*I *9:RESET_B I *D sg13g2_dfrbp_1
*I *10:D I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 0.981940471473146
2 *1:1 1.7178084263244
3 *3:D 1.73015433981348
4 *1:3 1.76792183562782
5 *4:CLK 0.696428545848422
6 *1:5 1.77772229062898
7 *1:6 1.04939513211804
8 *5:CLK 0.643026189309019
9 *1:8 1.69350398280558
10 *6:CLK 0.466304536015788
11 *7:D 1.13967660446993
12 *1:11 1.36863803036288
13 *8:CLK 1.38152503468915
14 *1:13 0.177247735719493
15 *1:14 1.18050029795013
16 *1:15 0.488994007996337
17 *1:16 0.313424696607014
18 *9:RESET_B 1.19995616378328
19 *1:18 0.256991594459257
20 *10:D 1.51875069828325

*RES
1 *1:1 *2:Q 0.00791252037956311
2 *3:D *1:1 0.0216086126408062
3 *1:3 *1:1 0.0189434474581955
4 *4:CLK *1:3 0.0259066837753948
5 *1:5 *1:1 0.0172896555361601
6 *1:6 *1:5 0.0249889309645536
7 *5:CLK *1:6 0.0136870039875776
8 *1:8 *1:1 0.0203668707304866
9 *6:CLK *1:8 0.0239675570936772
10 *7:D *1:1 0.0162928827488977
11 *1:11 *1:1 0.00478515400684388
12 *8:CLK *1:11 0.0168320550702653
13 *1:13 *1:1 0.00231742043565884
14 *1:14 *1:13 0.0233286544737331
15 *1:15 *1:14 0.0146853309211099
16 *1:16 *1:15 0.0121738685926224
17 *9:RESET_B *1:16 0.00318888447359489
18 *1:18 *1:1 0.0202893954750253
19 *10:D *1:18 0.00210853620077786
*END
