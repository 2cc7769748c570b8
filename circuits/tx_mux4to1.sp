* tx_mux4to1: quarter-rate 4:1 mux on four 4 GHz phases

* One input leg, driving the shared node while ck_on and ck_stay are both high.
* ck_on rises to open the window and sits next to the output, so the stack below it is
* already charged when it turns on. The PMOS gates are the complements of the NMOS ones.
.subckt tx_mux4to1_leg d ck_on ck_stay ck_on_b ck_stay_b x vdd vss
Nn1 x ck_on n1 vss nmos_rvt l=20n nfin=5 $ three in series, sized for about 10 ps into the shared node at ss
Nn2 n1 ck_stay n2 vss nmos_rvt l=20n nfin=5 $ as nn1
Nn3 n2 d vss vss nmos_rvt l=20n nfin=5 $ as nn1
Np1 x ck_on_b p1 vdd pmos_rvt l=20n nfin=5 $ as nn1, the kit's PMOS drives about as well as its NMOS
Np2 p1 ck_stay_b p2 vdd pmos_rvt l=20n nfin=5 $ as np1
Np3 p2 d vdd vdd pmos_rvt l=20n nfin=5 $ as np1
Cn1 n1 vss {0.15f*wire_scale*cap_scale}
Cn2 n2 vss {0.15f*wire_scale*cap_scale}
Cp1 p1 vss {0.15f*wire_scale*cap_scale}
Cp2 p2 vss {0.15f*wire_scale*cap_scale}
.ends tx_mux4to1_leg

.subckt tx_mux4to1 d0 d1 d2 d3 ck4g0 ck4g1 ck4g2 ck4g3 out vdd vss

* Input k passes while ck4g[k] and ck4g[(k+3) mod 4] overlap; ck4g[k+2] is the complement of ck4g[k]
X0 d0 ck4g0 ck4g3 ck4g2 ck4g1 x vdd vss tx_mux4to1_leg
X1 d1 ck4g1 ck4g0 ck4g3 ck4g2 x vdd vss tx_mux4to1_leg
X2 d2 ck4g2 ck4g1 ck4g0 ck4g3 x vdd vss tx_mux4to1_leg
X3 d3 ck4g3 ck4g2 ck4g1 ck4g0 x vdd vss tx_mux4to1_leg

* Output inverter
Nout out x vss vss nmos_rvt l=20n nfin=8 $ 15 ps edges at ss into the predriver input
Noutp out x vdd vdd pmos_rvt l=20n nfin=8 $ as nout
Cx x vss {0.15f*wire_scale*cap_scale}
Cout out vss {0.15f*wire_scale*cap_scale}
.ends tx_mux4to1
