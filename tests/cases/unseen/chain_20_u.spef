*SPEF "IEEE 1481-1998"
*DESIGN "chain_20_u"
*DATE "seed 900003"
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

*D_NET chain_20_u 0.0207020499366136

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.000509822477146662
2 chain_20_u:1 0.00166005157496118
3 chain_20_u:2 0.000472095477453512
4 chain_20_u:3 0.000491195212893207
5 chain_20_u:4 7.34399111429016e-05
6 chain_20_u:5 0.00167699761558208
7 chain_20_u:6 0.00114033697286017
8 chain_20_u:7 0.00190561325378385
9 chain_20_u:8 0.000357580180170116
10 chain_20_u:9 0.00157461534905616
11 chain_20_u:10 0.0018323376187847
12 chain_20_u:11 0.000288219863387418
13 chain_20_u:12 0.000310799522706103
14 chain_20_u:13 0.000966941143404547
15 chain_20_u:14 0.00120651243593402
16 chain_20_u:15 0.000883731571535766
17 chain_20_u:16 0.00161236325877591
18 chain_20_u:17 0.00133782626031655
19 chain_20_u:18 0.00144543307824675
20 s1:RESET_B 0.000956137158472028

*RES
1 chain_20_u:1 drv:Q 0.0262987739715975
2 chain_20_u:2 chain_20_u:1 0.0135559475677497
3 chain_20_u:3 chain_20_u:2 0.0275493432189165
4 chain_20_u:4 chain_20_u:3 0.0217216169244745
5 chain_20_u:5 chain_20_u:4 0.00160803328722334
6 chain_20_u:6 chain_20_u:5 0.0189674548265178
7 chain_20_u:7 chain_20_u:6 0.00683103686940926
8 chain_20_u:8 chain_20_u:7 0.00169000028081586
9 chain_20_u:9 chain_20_u:8 0.0276334904064502
10 chain_20_u:10 chain_20_u:9 0.0122952084539375
11 chain_20_u:11 chain_20_u:10 0.016855875838714
12 chain_20_u:12 chain_20_u:11 0.0150615360565727
13 chain_20_u:13 chain_20_u:12 0.00499255377991416
14 chain_20_u:14 chain_20_u:13 0.00935748458157851
15 chain_20_u:15 chain_20_u:14 0.00866790943795291
16 chain_20_u:16 chain_20_u:15 0.0248105031588247
17 chain_20_u:17 chain_20_u:16 0.00148991552365111
18 chain_20_u:18 chain_20_u:17 0.0112318541779919
19 s1:RESET_B chain_20_u:18 0.00445990296413612
*END
