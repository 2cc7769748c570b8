* tx_mux8to4: 8:4 latch mux on the 2 GHz clock, retimed onto the 4 GHz phases

* Latch, transparent while ck is high, inverting. Its storage node has no keeper because
* every clock runs without a stop and no node holds longer than a 2 GHz half period.
.subckt tx_mux8to4_latch d ck ckb qb vdd vss
Nt d ck x vss nmos_rvt l=20n nfin=2 $ input gate, minimum, the data has over 100 ps of slack
Ntp d ckb x vdd pmos_rvt l=20n nfin=2 $ pairs with nt for a full swing
Ni qb x vss vss nmos_rvt l=20n nfin=2 $ output inverter, drives one gate pair
Nip qb x vdd vdd pmos_rvt l=20n nfin=2 $ as ni
Cx x vss {0.15f*wire_scale*cap_scale}
Cqb qb vss {0.15f*wire_scale*cap_scale}
.ends tx_mux8to4_latch

* Flop on the rising edge of ck, ckb its complement, non-inverting
.subckt tx_mux8to4_flop d ck ckb q vdd vss
Xmaster d ckb ck m vdd vss tx_mux8to4_latch
Xslave m ck ckb q vdd vss tx_mux8to4_latch
.ends tx_mux8to4_flop

* 2:1 mux, first bit while the 2 GHz clock is low, second while it is high
.subckt tx_mux8to4_slice first second ck2g ck2g_b ckr ckr_b ckq ckq_b q vdd vss
Xfirst first ck2g ck2g_b first_b vdd vss tx_mux8to4_latch
Nai a first_b vss vss nmos_rvt l=20n nfin=2 $ restores the polarity of the first bit
Naip a first_b vdd vdd pmos_rvt l=20n nfin=2 $ as nai
Xsecond second ck2g ck2g_b second_b vdd vss tx_mux8to4_latch
Xhold second_b ck2g_b ck2g b vdd vss tx_mux8to4_latch
Nsa a ck2g_b m vss nmos_rvt l=20n nfin=2 $ select gate, minimum, m feeds one flop input
Nsap a ck2g m vdd pmos_rvt l=20n nfin=2 $ as nsa
Nsb b ck2g m vss nmos_rvt l=20n nfin=2 $ as nsa
Nsbp b ck2g_b m vdd pmos_rvt l=20n nfin=2 $ as nsa
Xcommon m ckr ckr_b r vdd vss tx_mux8to4_flop
Xstagger r ckq ckq_b q vdd vss tx_mux8to4_flop
Ca a vss {0.15f*wire_scale*cap_scale}
Cb b vss {0.15f*wire_scale*cap_scale}
Cm m vss {0.15f*wire_scale*cap_scale}
Cr r vss {0.15f*wire_scale*cap_scale}
.ends tx_mux8to4_slice

.subckt tx_mux8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck2g ck2g_b ck4g0 ck4g1 ck4g2 ck4g3 q0 q1 q2 q3 vdd vss

* Every 2:1 output is first captured on ck4g1 and then retimed onto ck4g[(k+2) mod 4].
* The common capture leaves almost a whole 250 ps period for the 2:1 outputs to change in,
* while the staggered flops keep each q[k] still across its own 4:1 window.
X0 d0 d4 ck2g ck2g_b ck4g1 ck4g3 ck4g2 ck4g0 q0 vdd vss tx_mux8to4_slice
X1 d1 d5 ck2g ck2g_b ck4g1 ck4g3 ck4g3 ck4g1 q1 vdd vss tx_mux8to4_slice
X2 d2 d6 ck2g ck2g_b ck4g1 ck4g3 ck4g0 ck4g2 q2 vdd vss tx_mux8to4_slice
X3 d3 d7 ck2g ck2g_b ck4g1 ck4g3 ck4g1 ck4g3 q3 vdd vss tx_mux8to4_slice

* The four common flops load ck4g1 and ck4g3 with one TG gate pair each. These dummy
* gates put the same load on ck4g0 and ck4g2, so the four phases stay equally loaded.
Nload0 vss ck4g0 vss vss nmos_rvt l=20n nfin=8 $ the NMOS pass gates of the four common flops, 2 fins each
Nload0p vdd ck4g0 vdd vdd pmos_rvt l=20n nfin=8 $ their PMOS pass gates
Nload2 vss ck4g2 vss vss nmos_rvt l=20n nfin=8 $ as nload0
Nload2p vdd ck4g2 vdd vdd pmos_rvt l=20n nfin=8 $ as nload0p
.ends tx_mux8to4
