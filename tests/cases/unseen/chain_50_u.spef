*SPEF "IEEE 1481-1998"
*DESIGN "chain_50_u"
*DATE "seed 900004"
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

*D_NET chain_50_u 57.1258957547409

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:RESET_B I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.981681498820472
2 chain_50_u:1 1.41714342266354
3 chain_50_u:2 1.16908285907404
4 chain_50_u:3 1.38446327406725
5 chain_50_u:4 0.697253049171873
6 chain_50_u:5 0.707002518814518
7 chain_50_u:6 1.64476729481249
8 chain_50_u:7 1.51607215017531
9 chain_50_u:8 0.116849066150404
10 chain_50_u:9 0.539009954549741
11 chain_50_u:10 0.888636558161671
12 chain_50_u:11 1.56542372761013
13 chain_50_u:12 0.551507087519961
14 chain_50_u:13 1.58799929118745
15 chain_50_u:14 0.30572472704578
16 chain_50_u:15 1.26258099413728
17 chain_50_u:16 0.82015418557008
18 chain_50_u:17 1.21273623420612
19 chain_50_u:18 1.92333939746519
20 chain_50_u:19 0.268029330243155
21 chain_50_u:20 1.16765889445097
22 chain_50_u:21 1.77640426226247
23 chain_50_u:22 0.461643231613507
24 chain_50_u:23 0.721685020024544
25 chain_50_u:24 1.99104963853216
26 chain_50_u:25 0.104439155094245
27 chain_50_u:26 0.225356816078927
28 chain_50_u:27 1.97914976946048
29 chain_50_u:28 1.32989068298252
30 chain_50_u:29 1.73530521710784
31 chain_50_u:30 1.97600192360789
32 chain_50_u:31 1.32077735319099
33 chain_50_u:32 1.35393846416511
34 chain_50_u:33 1.57221571329046
35 chain_50_u:34 1.52012281888691
36 chain_50_u:35 0.940081805502091
37 chain_50_u:36 1.70203566312641
38 chain_50_u:37 1.15313156551349
39 chain_50_u:38 0.601028314422547
40 chain_50_u:39 1.46706261344796
41 chain_50_u:40 1.17997051659481
42 chain_50_u:41 1.10320922768602
43 chain_50_u:42 1.04556376509143
44 chain_50_u:43 0.62335179080696
45 chain_50_u:44 1.53992507373834
46 chain_50_u:45 0.498255138522343
47 chain_50_u:46 1.13875591853278
48 chain_50_u:47 1.89771591041154
49 chain_50_u:48 1.24199718276774
50 s1:RESET_B 1.19871568638092

*RES
1 chain_50_u:1 drv:Q 20.702779420517
2 chain_50_u:2 chain_50_u:1 4.61169286823152
3 chain_50_u:3 chain_50_u:2 29.1390722853079
4 chain_50_u:4 chain_50_u:3 6.55842642817849
5 chain_50_u:5 chain_50_u:4 25.9382593539262
6 chain_50_u:6 chain_50_u:5 20.7722058955734
7 chain_50_u:7 chain_50_u:6 5.69848201816182
8 chain_50_u:8 chain_50_u:7 6.43234002153426
9 chain_50_u:9 chain_50_u:8 5.85646139173858
10 chain_50_u:10 chain_50_u:9 16.8856022774854
11 chain_50_u:11 chain_50_u:10 17.576777417556
12 chain_50_u:12 chain_50_u:11 26.3877301087507
13 chain_50_u:13 chain_50_u:12 22.5965789504057
14 chain_50_u:14 chain_50_u:13 12.1029386509634
15 chain_50_u:15 chain_50_u:14 2.65727051285718
16 chain_50_u:16 chain_50_u:15 9.30739855396054
17 chain_50_u:17 chain_50_u:16 28.3331286339035
18 chain_50_u:18 chain_50_u:17 3.89713214521861
19 chain_50_u:19 chain_50_u:18 26.4599559852085
20 chain_50_u:20 chain_50_u:19 27.3309453695483
21 chain_50_u:21 chain_50_u:20 27.1803284463488
22 chain_50_u:22 chain_50_u:21 15.2446509369297
23 chain_50_u:23 chain_50_u:22 13.703278106141
24 chain_50_u:24 chain_50_u:23 15.4799024617114
25 chain_50_u:25 chain_50_u:24 14.6543481399893
26 chain_50_u:26 chain_50_u:25 1.69362591724424
27 chain_50_u:27 chain_50_u:26 5.41154876906462
28 chain_50_u:28 chain_50_u:27 3.6492811996975
29 chain_50_u:29 chain_50_u:28 24.5002689046841
30 chain_50_u:30 chain_50_u:29 17.1615606401577
31 chain_50_u:31 chain_50_u:30 5.35266683302924
32 chain_50_u:32 chain_50_u:31 4.81998708511571
33 chain_50_u:33 chain_50_u:32 23.1012109925396
34 chain_50_u:34 chain_50_u:33 4.53434705437267
35 chain_50_u:35 chain_50_u:34 15.8713970958933
36 chain_50_u:36 chain_50_u:35 10.4585319414707
37 chain_50_u:37 chain_50_u:36 27.5162488025139
38 chain_50_u:38 chain_50_u:37 12.7033470821495
39 chain_50_u:39 chain_50_u:38 1.36128754043683
40 chain_50_u:40 chain_50_u:39 12.1007265192224
41 chain_50_u:41 chain_50_u:40 17.9308602900057
42 chain_50_u:42 chain_50_u:41 27.060686497642
43 chain_50_u:43 chain_50_u:42 2.74221733519579
44 chain_50_u:44 chain_50_u:43 18.2552681620664
45 chain_50_u:45 chain_50_u:44 11.1572632293635
46 chain_50_u:46 chain_50_u:45 17.8565608556852
47 chain_50_u:47 chain_50_u:46 7.18857965000571
48 chain_50_u:48 chain_50_u:47 25.7290709894097
49 s1:RESET_B chain_50_u:48 11.0025588266463
*END
