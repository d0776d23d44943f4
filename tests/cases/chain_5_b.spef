*SPEF "IEEE 1481-1998"
*DESIGN "chain_5_b"
*DATE "seed 1002"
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

*D_NET chain_5_b 0.00615646210263346

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.0016302350655851
2 chain_5_b:1 0.00167542827457421
3 chain_5_b:2 0.00121660255523327
4 chain_5_b:3 0.00115697728741192
5 s1:CLK 0.000477218919828948

*RES
1 chain_5_b:1 drv:Q 13.8882306334155
2 chain_5_b:2 chain_5_b:1 16.3904050180177
3 chain_5_b:3 chain_5_b:2 10.1031471260648
4 s1:CLK chain_5_b:3 20.5331282780513
*END
