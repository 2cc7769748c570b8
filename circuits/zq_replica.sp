* zq_replica: 5-cell driver replicas against RZQ and against each other, VDDQ/2 reference and input select

.subckt zq_replica_buffer a y vdd vss
Nn1 a_b a vss vss nmos_rvt l=20n nfin=1 $ static code line
Np1 a_b a vdd vdd pmos_rvt l=20n nfin=1 $ as nn1
Nn2 y a_b vss vss nmos_rvt l=20n nfin=1 $ drives five leg gates at DC
Np2 y a_b vdd vdd pmos_rvt l=20n nfin=1 $ as nn2
Ca_b a_b vss {0.15f*wire_scale*cap_scale}
Cy y vss {0.15f*wire_scale*cap_scale}
.ends zq_replica_buffer

.subckt zq_replica pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 sel zq mid ref sense vdd vddq vss

* Leg gates sit at VDD or vss, as the predriver holds them while the driver sits at a level
Xpu0 pu_code0 pu_g0 vdd vss zq_replica_buffer
Xpu1 pu_code1 pu_g1 vdd vss zq_replica_buffer
Xpu2 pu_code2 pu_g2 vdd vss zq_replica_buffer
Xpu3 pu_code3 pu_g3 vdd vss zq_replica_buffer
Xpu4 pu_code4 pu_g4 vdd vss zq_replica_buffer
Xpu5 pu_code5 pu_g5 vdd vss zq_replica_buffer
Xpd0 pd_code0 pd_g0 vdd vss zq_replica_buffer
Xpd1 pd_code1 pd_g1 vdd vss zq_replica_buffer
Xpd2 pd_code2 pd_g2 vdd vss zq_replica_buffer
Xpd3 pd_code3 pd_g3 vdd vss zq_replica_buffer
Xpd4 pd_code4 pd_g4 vdd vss zq_replica_buffer
Xpd5 pd_code5 pd_g5 vdd vss zq_replica_buffer

* pull-up replica against RZQ at the zq pin, its pull-down legs off
Xup vdd pu_g0 pu_g1 pu_g2 pu_g3 pu_g4 pu_g5 vss vss vss vss vss vss vss zq vddq vss tx_driver_cell cells=5

* pull-up at the code found over the pull-down being searched
Xmid vdd pu_g0 pu_g1 pu_g2 pu_g3 pu_g4 pu_g5 vdd pd_g0 pd_g1 pd_g2 pd_g3 pd_g4 pd_g5 mid vddq vss tx_driver_cell cells=5

* VDDQ/2 reference. 500 ohm at ref keeps the shift from the comparator's input current
* under 0.2 mV.
Rref_hi vddq ref {1k*res_scale}
Rref_lo ref vss {1k*res_scale}
Cref ref vss {20f*cap_scale}

* comparator input: zq while sel is low, mid while it is high
Nsel_b_p sel_b sel vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nsel_b_n sel_b sel vss vss nmos_rvt l=20n nfin=1 $ as nsel_b_p
Npass_zq zq sel_b sense vss nmos_lvt l=20n nfin=2 $ levels stay below VDDQ, so an NMOS pass device is enough
Npass_mid mid sel sense vss nmos_lvt l=20n nfin=2 $ as npass_zq

* wire loads
Cpu_g0 pu_g0 vss {0.15f*wire_scale*cap_scale}
Cpu_g1 pu_g1 vss {0.15f*wire_scale*cap_scale}
Cpu_g2 pu_g2 vss {0.15f*wire_scale*cap_scale}
Cpu_g3 pu_g3 vss {0.15f*wire_scale*cap_scale}
Cpu_g4 pu_g4 vss {0.15f*wire_scale*cap_scale}
Cpu_g5 pu_g5 vss {0.15f*wire_scale*cap_scale}
Cpd_g0 pd_g0 vss {0.15f*wire_scale*cap_scale}
Cpd_g1 pd_g1 vss {0.15f*wire_scale*cap_scale}
Cpd_g2 pd_g2 vss {0.15f*wire_scale*cap_scale}
Cpd_g3 pd_g3 vss {0.15f*wire_scale*cap_scale}
Cpd_g4 pd_g4 vss {0.15f*wire_scale*cap_scale}
Cpd_g5 pd_g5 vss {0.15f*wire_scale*cap_scale}
Czq zq vss {0.15f*wire_scale*cap_scale}
Cmid mid vss {0.15f*wire_scale*cap_scale}
Csel_b sel_b vss {0.15f*wire_scale*cap_scale}
Csense sense vss {0.15f*wire_scale*cap_scale}
.ends zq_replica
