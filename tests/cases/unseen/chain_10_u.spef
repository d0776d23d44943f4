*SPEF "IEEE 1481-1998"
*DESIGN "chain_10_u"
*DATE "seed 900002"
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
*1 chain_10_u
*2 drv
*3 s1

*D_NET *1 12.5402184689122

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 1.79320173670108
2 *1:1 1.35796172122034
3 *1:2 1.57106000176344
4 *1:3 0.988820518248582
5 *1:4 1.79186056680984
6 *1:5 1.50995669406004
7 *1:6 1.08429147180248
8 *1:7 0.438537205868957
9 *1:8 1.45909622075405
10 *3:RESET_B 0.545432331683416

*RES
1 *1:1 *2:Q 0.0285810054721165
2 *1:2 *1:1 0.0218726871203006
3 *1:3 *1:2 0.0124685605537077
4 *1:4 *1:3 0.00380059307601547
5 *1:5 *1:4 0.0163849197008566
6 *1:6 *1:5 0.00622617791223989
7 *1:7 *1:6 0.0165711412253843
8 *1:8 *1:7 0.00507770933513037
9 *3:RESET_B *1:8 0.0227261344401648
*END
