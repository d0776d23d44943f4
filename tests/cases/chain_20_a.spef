*SPEF "IEEE 1481-1998"
*DESIGN "chain_20_a"
*DATE "seed 1007"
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

*D_NET chain_20_a 22.7096516122708

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 0.471220568478577
2 chain_20_a:1 0.501119923653929
3 chain_20_a:2 1.95604927855882
4 chain_20_a:3 1.58760937886847
5 chain_20_a:4 1.97884071723148
6 chain_20_a:5 1.02928523448482
7 chain_20_a:6 1.31716491714618
8 chain_20_a:7 0.946657687447202
9 chain_20_a:8 0.13421590783654
10 chain_20_a:9 0.734223066002535
11 chain_20_a:10 0.657407734859056
12 chain_20_a:11 0.907421885201956
13 chain_20_a:12 0.714239404671886
14 chain_20_a:13 1.60106088122155
15 chain_20_a:14 1.52908249659133
16 chain_20_a:15 1.52968119979757
17 chain_20_a:16 1.56265971217429
18 chain_20_a:17 1.54485543907826
19 chain_20_a:18 0.263705379365805
20 s1:D 1.74315079960056

*RES
1 chain_20_a:1 drv:Q 0.00601922971373719
2 chain_20_a:2 chain_20_a:1 0.0120993124406317
3 chain_20_a:3 chain_20_a:2 0.0259962468022343
4 chain_20_a:4 chain_20_a:3 0.0263882507732301
5 chain_20_a:5 chain_20_a:4 0.0208366752416291
6 chain_20_a:6 chain_20_a:5 0.00164583553626522
7 chain_20_a:7 chain_20_a:6 0.010330998308644
8 chain_20_a:8 chain_20_a:7 0.0118884825767067
9 chain_20_a:9 chain_20_a:8 0.0203647573687132
10 chain_20_a:10 chain_20_a:9 0.0191006980191559
11 chain_20_a:11 chain_20_a:10 0.00923119792595155
12 chain_20_a:12 chain_20_a:11 0.0107183821750154
13 chain_20_a:13 chain_20_a:12 0.0100202962946277
14 chain_20_a:14 chain_20_a:13 0.00167946716427871
15 chain_20_a:15 chain_20_a:14 0.0218600081988561
16 chain_20_a:16 chain_20_a:15 0.0265337261878767
17 chain_20_a:17 chain_20_a:16 0.00359899973763953
18 chain_20_a:18 chain_20_a:17 0.00618642554135474
19 s1:D chain_20_a:18 0.00360745782705376
*END
