*SPEF "IEEE 1481-1998"
*DESIGN "chain_20_b"
*DATE "seed 1008"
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

*D_NET chain_20_b 0.0221172587488402

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.0019331863149941
2 chain_20_b:1 0.00173048962918869
3 chain_20_b:2 0.000584910404035285
4 chain_20_b:3 0.000116879636517119
5 chain_20_b:4 0.000681058644372096
6 chain_20_b:5 0.001831238419335
7 chain_20_b:6 0.0013782199311518
8 chain_20_b:7 0.00142578964878393
9 chain_20_b:8 0.00164022112019651
10 chain_20_b:9 0.000388155075591154
11 chain_20_b:10 0.00125078793269133
12 chain_20_b:11 0.00120747899042781
13 chain_20_b:12 0.000303823789137982
14 chain_20_b:13 0.000282740985591404
15 chain_20_b:14 0.000350595321128393
16 chain_20_b:15 0.00120809539031981
17 chain_20_b:16 0.00185427906182961
18 chain_20_b:17 0.00173149670708364
19 chain_20_b:18 0.00168658607777784
20 s1:RESET_B 0.000531225668686668

*RES
1 chain_20_b:1 drv:Q 0.0281788306529328
2 chain_20_b:2 chain_20_b:1 0.0113259970527489
3 chain_20_b:3 chain_20_b:2 0.0289826144441488
4 chain_20_b:4 chain_20_b:3 0.0276787694338578
5 chain_20_b:5 chain_20_b:4 0.026850355541235
6 chain_20_b:6 chain_20_b:5 0.0210395931940871
7 chain_20_b:7 chain_20_b:6 0.0105099718629058
8 chain_20_b:8 chain_20_b:7 0.0222853955464966
9 chain_20_b:9 chain_20_b:8 0.00742731291266279
10 chain_20_b:10 chain_20_b:9 0.0182464647829524
11 chain_20_b:11 chain_20_b:10 0.0123309865643981
12 chain_20_b:12 chain_20_b:11 0.0181085996595825
13 chain_20_b:13 chain_20_b:12 0.0198544249808323
14 chain_20_b:14 chain_20_b:13 0.00375542971592371
15 chain_20_b:15 chain_20_b:14 0.0186863164237853
16 chain_20_b:16 chain_20_b:15 0.0272102614714148
17 chain_20_b:17 chain_20_b:16 0.014243742449673
18 chain_20_b:18 chain_20_b:17 0.0259315391489826
19 s1:RESET_B chain_20_b:18 0.0210776863257459
*END
