* brolane TX lane and the neighbour drivers
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck2g_in ck4g_in0 ck4g_in1 ck4g_in2 ck4g_in3
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ pad vdd vddq vss

* clocks
Xclk ck2g_in ck4g_in0 ck4g_in1 ck4g_in2 ck4g_in3 ck2g ck2g_b ck4g0 ck4g1 ck4g2 ck4g3 vdd vss tx_clkbuf

* serializer
Xmux8 d0 d1 d2 d3 d4 d5 d6 d7 ck2g ck2g_b ck4g0 ck4g1 ck4g2 ck4g3 q0 q1 q2 q3 vdd vss tx_mux8to4
Xmux4 q0 q1 q2 q3 ck4g0 ck4g1 ck4g2 ck4g3 ser vdd vss tx_mux4to1

* output stage
Xpre ser pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ pu_gb pu_g0 pu_g1 pu_g2 pu_g3 pu_g4 pu_g5 pd_gb pd_g0 pd_g1 pd_g2 pd_g3 pd_g4 pd_g5 vdd vss tx_predriver
Xdrv pu_gb pu_g0 pu_g1 pu_g2 pu_g3 pu_g4 pu_g5 pd_gb pd_g0 pd_g1 pd_g2 pd_g3 pd_g4 pd_g5 pad vddq vss tx_driver
Xpad pad vddq vss pad_esd
.ends tx_lane

* A neighbour line's driver, fed with serial data by the bench
.subckt tx_neighbour ser pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ pad vdd vddq vss
Xpre ser pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ pu_gb pu_g0 pu_g1 pu_g2 pu_g3 pu_g4 pu_g5 pd_gb pd_g0 pd_g1 pd_g2 pd_g3 pd_g4 pd_g5 vdd vss tx_predriver
Xdrv pu_gb pu_g0 pu_g1 pu_g2 pu_g3 pu_g4 pu_g5 pd_gb pd_g0 pd_g1 pd_g2 pd_g3 pd_g4 pd_g5 pad vddq vss tx_driver
Xpad pad vddq vss pad_esd
.ends tx_neighbour
