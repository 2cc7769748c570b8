* tx_clkbuf: TX clock buffers for the 2 GHz clock and the four 4 GHz phases

* Two-inverter buffer, one for each 4 GHz phase
.subckt tx_clkbuf_phase in out vdd vss
Nn1 mid in vss vss nmos_rvt l=20n nfin=3 $ small input load on the bench's 100 ohm source
Np1 mid in vdd vdd pmos_rvt l=20n nfin=3 $ same as n1 to keep the duty cycle near 50 %
Nn2 out mid vss vss nmos_rvt l=20n nfin=10 $ drives about 40 fins of mux and flop clock gates
Np2 out mid vdd vdd pmos_rvt l=20n nfin=10 $ same as n2 for equal rise and fall
Cmid mid vss {0.15f*wire_scale*cap_scale}
Cout out vss {0.15f*wire_scale*cap_scale}
.ends tx_clkbuf_phase

.subckt tx_clkbuf ck2g_in ck4g_in0 ck4g_in1 ck4g_in2 ck4g_in3 ck2g ck2g_b ck4g0 ck4g1 ck4g2 ck4g3 vdd vss

* 4 GHz phases
X0 ck4g_in0 ck4g0 vdd vss tx_clkbuf_phase
X1 ck4g_in1 ck4g1 vdd vss tx_clkbuf_phase
X2 ck4g_in2 ck4g2 vdd vss tx_clkbuf_phase
X3 ck4g_in3 ck4g3 vdd vss tx_clkbuf_phase

* 2 GHz true path
Nt1 t1 ck2g_in vss vss nmos_rvt l=20n nfin=4 $ first stage, light load on the source
Nt1p t1 ck2g_in vdd vdd pmos_rvt l=20n nfin=4 $ same as nt1
Nt2 ck2g t1 vss vss nmos_rvt l=20n nfin=12 $ drives the latch clocks of four 2:1 muxes
Nt2p ck2g t1 vdd vdd pmos_rvt l=20n nfin=12 $ same as nt2

* 2 GHz complement path
Nb1 b1 ck2g_in vss vss nmos_rvt l=20n nfin=2 $ one stage more than the true path, so it starts smaller
Nb1p b1 ck2g_in vdd vdd pmos_rvt l=20n nfin=2 $ same as nb1
Nb2 b2 b1 vss vss nmos_rvt l=20n nfin=5 $ fan-out of about 2.5 each stage
Nb2p b2 b1 vdd vdd pmos_rvt l=20n nfin=5 $ same as nb2
Nb3 ck2g_b b2 vss vss nmos_rvt l=20n nfin=12 $ same load as ck2g
Nb3p ck2g_b b2 vdd vdd pmos_rvt l=20n nfin=12 $ same as nb3

* Weak cross-coupling pulls ck2g and ck2g_b edges together
Nx1 ck2g ck2g_b vss vss nmos_rvt l=20n nfin=2 $ a sixth of the output stage, so it aligns without fighting
Nx1p ck2g ck2g_b vdd vdd pmos_rvt l=20n nfin=2 $ same as nx1
Nx2 ck2g_b ck2g vss vss nmos_rvt l=20n nfin=2 $ mirror of nx1
Nx2p ck2g_b ck2g vdd vdd pmos_rvt l=20n nfin=2 $ same as nx2

Ct1 t1 vss {0.15f*wire_scale*cap_scale}
Cb1 b1 vss {0.15f*wire_scale*cap_scale}
Cb2 b2 vss {0.15f*wire_scale*cap_scale}
Cck2g ck2g vss {0.15f*wire_scale*cap_scale}
Cck2g_b ck2g_b vss {0.15f*wire_scale*cap_scale}
.ends tx_clkbuf
