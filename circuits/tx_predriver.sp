* brolane predriver: gated gate drives for the N-over-N driver legs

* Leg gate drive: y = a NOR b, with a the data complement and b the code complement.
* The series PMOS makes the rise slower than the fall, so a leg turns off before the
* opposite leg turns on.
.subckt tx_predriver_nor a b y vdd vss n=4 p=6
Nna y a vss vss nmos_lvt l=20n nfin={n}   $ fast turn-off, about 1 fin for 6 driver fins
Nnb y b vss vss nmos_lvt l=20n nfin={n}   $ holds a disabled leg low
Npa y a mid vdd pmos_lvt l=20n nfin={p}   $ series pair, turn-on under 15 ps at ss
Npb mid b vdd vdd pmos_lvt l=20n nfin={p}   $ as npa, static code device on the supply side so the output edge does not kick b
Cmid mid vss {0.15f*wire_scale*cap_scale}
Cy y vss {0.15f*wire_scale*cap_scale}
.ends tx_predriver_nor

.subckt tx_predriver_inv a y vdd vss n=1 p=1
Nn y a vss vss nmos_lvt l=20n nfin={n}   $ set by the caller
Np y a vdd vdd pmos_lvt l=20n nfin={p}   $ set by the caller
Cy y vss {0.15f*wire_scale*cap_scale}
.ends tx_predriver_inv n=2 p=2

.subckt tx_predriver in pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 pu_gb pu_g0 pu_g1 pu_g2 pu_g3 pu_g4 pu_g5 pd_gb pd_g0 pd_g1 pd_g2 pd_g3 pd_g4 pd_g5 vdd vss

* data buffer
Xin in data_b vdd vss tx_predriver_inv n=2 p=2
Xbuf data_b data vdd vss tx_predriver_inv n=10 p=10
Xpd_pre data pd_pre vdd vss tx_predriver_inv n=16 p=16

* The pull-up side passes an always-on transmission gate in place of the pull-down side's
* extra inverter, so both sets of gates switch at the same time.
Ntg_n pu_pre vdd data vss nmos_lvt l=20n nfin=8   $ delay matched to xpd_pre
Ntg_p pu_pre vss data vdd pmos_lvt l=20n nfin=8   $ as ntg_n
Cpu_pre pu_pre vss {0.15f*wire_scale*cap_scale}

* Strong PMOS in both: the rising edge turns its legs off and must lead
Xpu_data pu_pre pu_data_b vdd vss tx_predriver_inv n=24 p=40
Xpd_data pd_pre pd_data vdd vss tx_predriver_inv n=24 p=48

* code complements
Xpu_c0 pu_code0 pu_cb0 vdd vss tx_predriver_inv n=2 p=2
Xpu_c1 pu_code1 pu_cb1 vdd vss tx_predriver_inv n=2 p=2
Xpu_c2 pu_code2 pu_cb2 vdd vss tx_predriver_inv n=2 p=2
Xpu_c3 pu_code3 pu_cb3 vdd vss tx_predriver_inv n=2 p=2
Xpu_c4 pu_code4 pu_cb4 vdd vss tx_predriver_inv n=2 p=2
Xpu_c5 pu_code5 pu_cb5 vdd vss tx_predriver_inv n=2 p=2
Xpd_c0 pd_code0 pd_cb0 vdd vss tx_predriver_inv n=2 p=2
Xpd_c1 pd_code1 pd_cb1 vdd vss tx_predriver_inv n=2 p=2
Xpd_c2 pd_code2 pd_cb2 vdd vss tx_predriver_inv n=2 p=2
Xpd_c3 pd_code3 pd_cb3 vdd vss tx_predriver_inv n=2 p=2
Xpd_c4 pd_code4 pd_cb4 vdd vss tx_predriver_inv n=2 p=2
Xpd_c5 pd_code5 pd_cb5 vdd vss tx_predriver_inv n=2 p=2

* pull-up gates, base leg enabled by tying its code input low
Xpu_gb pu_data_b vss pu_gb vdd vss tx_predriver_nor n=24 p=40
Xpu_g0 pu_data_b pu_cb0 pu_g0 vdd vss tx_predriver_nor n=4 p=6
Xpu_g1 pu_data_b pu_cb1 pu_g1 vdd vss tx_predriver_nor n=4 p=6
Xpu_g2 pu_data_b pu_cb2 pu_g2 vdd vss tx_predriver_nor n=4 p=6
Xpu_g3 pu_data_b pu_cb3 pu_g3 vdd vss tx_predriver_nor n=4 p=6
Xpu_g4 pu_data_b pu_cb4 pu_g4 vdd vss tx_predriver_nor n=6 p=10
Xpu_g5 pu_data_b pu_cb5 pu_g5 vdd vss tx_predriver_nor n=12 p=20

* pull-down gates
Xpd_gb pd_data vss pd_gb vdd vss tx_predriver_nor n=32 p=64
Xpd_g0 pd_data pd_cb0 pd_g0 vdd vss tx_predriver_nor n=6 p=12
Xpd_g1 pd_data pd_cb1 pd_g1 vdd vss tx_predriver_nor n=6 p=12
Xpd_g2 pd_data pd_cb2 pd_g2 vdd vss tx_predriver_nor n=6 p=12
Xpd_g3 pd_data pd_cb3 pd_g3 vdd vss tx_predriver_nor n=6 p=12
Xpd_g4 pd_data pd_cb4 pd_g4 vdd vss tx_predriver_nor n=10 p=24
Xpd_g5 pd_data pd_cb5 pd_g5 vdd vss tx_predriver_nor n=20 p=52
.ends tx_predriver
