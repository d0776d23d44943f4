*SPEF "IEEE 1481-1998"
*DESIGN "chain_10_b"
*DATE "seed 1005"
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

*D_NET chain_10_b 9.69417616525489

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.200771549449883
2 chain_10_b:1 1.22196586240696
3 chain_10_b:2 1.86974962284421
4 chain_10_b:3 0.705127208966147
5 chain_10_b:4 0.397180495394252
6 chain_10_b:5 0.425290790411485
7 chain_10_b:6 1.9323943391394
8 chain_10_b:7 0.636022715851477
9 chain_10_b:8 1.49704726100209
10 s1:D 0.80862631978898

*RES
1 chain_10_b:1 drv:Q 17.9711951729544
2 chain_10_b:2 chain_10_b:1 22.3480055755883
3 chain_10_b:3 chain_10_b:2 17.9175027853727
4 chain_10_b:4 chain_10_b:3 23.786173194447
5 chain_10_b:5 chain_10_b:4 3.06354320266794
6 chain_10_b:6 chain_10_b:5 4.96123354119035
7 chain_10_b:7 chain_10_b:6 6.06008904996131
8 chain_10_b:8 chain_10_b:7 20.293621239583
9 s1:D chain_10_b:8 23.364506668294
*END
