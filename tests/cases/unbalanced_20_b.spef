*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_20_b"
*DATE "seed 1044"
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

*D_NET unbalanced_20_b 0.0245496483895808

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1
*I s2:D I *D sg13g2_dfrbp_1
*I s3:RESET_B I *D sg13g2_dfrbp_1
*I s4:D I *D sg13g2_dfrbp_1
*I s5:CLK I *D sg13g2_dfrbp_1
*I s6:CLK I *D sg13g2_dfrbp_1
*I s7:CLK I *D sg13g2_dfrbp_1
*I s8:CLK I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.00167045026837627
2 unbalanced_20_b:1 0.00123081965991684
3 unbalanced_20_b:2 0.00173243107871843
4 unbalanced_20_b:3 0.000879469809528482
5 unbalanced_20_b:4 0.0017651718406991
6 unbalanced_20_b:5 0.00122950939923919
7 unbalanced_20_b:6 0.00142481924554059
8 s1:D 0.000216601097905859
9 unbalanced_20_b:8 0.00115269895505105
10 s2:D 0.000377333983703627
11 unbalanced_20_b:10 0.00178471794814664
12 s3:RESET_B 0.000112571500158322
13 unbalanced_20_b:12 0.000652420493031921
14 s4:D 0.00124507152040589
15 s5:CLK 0.00102392135662647
16 unbalanced_20_b:15 0.00155556125706982
17 unbalanced_20_b:16 0.00172870695037801
18 s6:CLK 0.00167517275850881
19 s7:CLK 0.00162237098457574
20 s8:CLK 0.00146982828199972

*RES
1 unbalanced_20_b:1 drv:Q 0.0235337885721112
2 unbalanced_20_b:2 unbalanced_20_b:1 0.00643114631553373
3 unbalanced_20_b:3 unbalanced_20_b:2 0.0142503659645918
4 unbalanced_20_b:4 unbalanced_20_b:3 0.0109996886860126
5 unbalanced_20_b:5 unbalanced_20_b:4 0.0129314041760844
6 unbalanced_20_b:6 unbalanced_20_b:5 0.0182611975775179
7 s1:D unbalanced_20_b:6 0.00698097066989152
8 unbalanced_20_b:8 unbalanced_20_b:5 0.0224889846371383
9 s2:D unbalanced_20_b:8 0.00643496674465935
10 unbalanced_20_b:10 unbalanced_20_b:4 0.0104292151681983
11 s3:RESET_B unbalanced_20_b:10 0.00651847387287949
12 unbalanced_20_b:12 unbalanced_20_b:2 0.0125947961267428
13 s4:D unbalanced_20_b:12 0.0176369930376588
14 s5:CLK unbalanced_20_b:12 0.00410453244172716
15 unbalanced_20_b:15 unbalanced_20_b:1 0.012279679616213
16 unbalanced_20_b:16 unbalanced_20_b:15 0.025941518108375
17 s6:CLK unbalanced_20_b:16 0.0267294321329007
18 s7:CLK unbalanced_20_b:16 0.00763949728061686
19 s8:CLK unbalanced_20_b:15 0.0233840198357414
*END
