* tx_mux4to1: quarter-rate 4:1 mux on four 4 GHz phases

* Window pulse, high on win while ck_on and ck_stay are both high, low on win_b at the same time.
* It is made from the clocks alone, so its edges are the same in every cycle whatever the data.
.subckt tx_mux4to1_window ck_on ck_stay ck_on_b ck_stay_b win win_b vdd vss

* NAND to win_b
Nna win_b ck_on na vss nmos_rvt l=20n nfin=4 $ 4 fins in series drive the leg's window and reset gates, and ck_on sits at the output because it rises last
Nnb na ck_stay vss vss nmos_rvt l=20n nfin=4 $ as nna
Npa win_b ck_on vdd vdd pmos_rvt l=20n nfin=2 $ half of nna, it only closes the leg while the next one opens
Npb win_b ck_stay vdd vdd pmos_rvt l=20n nfin=2 $ as npa

* NOR of the complements to win
Npc win ck_on_b pc vdd pmos_rvt l=20n nfin=4 $ mirror of nna, so win and win_b switch together
Npd pc ck_stay_b vdd vdd pmos_rvt l=20n nfin=4 $ as npc
Nnc win ck_on_b vss vss nmos_rvt l=20n nfin=2 $ mirror of npa
Nnd win ck_stay_b vss vss nmos_rvt l=20n nfin=2 $ as nnc

Cna na vss {0.15f*wire_scale*cap_scale}
Cpc pc vss {0.15f*wire_scale*cap_scale}
Cwin win vss {0.15f*wire_scale*cap_scale}
Cwin_b win_b vss {0.15f*wire_scale*cap_scale}
.ends tx_mux4to1_window

* Clocked inverter onto the shared node x. The window devices sit at x, so a closed leg shows x
* nothing but their drains, and its stack nodes are held at the rails until the leg opens again.
.subckt tx_mux4to1_leg d win win_b x vdd vss
Nwn x win n vss nmos_rvt l=20n nfin=4 $ 4 fins in a two-stack give out edges of about 5 ps at ss
Ndn n d vss vss nmos_rvt l=20n nfin=4 $ as nwn
Nwp x win_b p vdd pmos_rvt l=20n nfin=4 $ as nwn, the kit's PMOS drives about as well as its NMOS
Ndp p d vdd vdd pmos_rvt l=20n nfin=4 $ as nwn

* Stack nodes reset while the leg is closed
Nrn n win_b vss vss nmos_rvt l=20n nfin=1 $ minimum, n has the whole closed time to settle
Nrp p win vdd vdd pmos_rvt l=20n nfin=1 $ as nrn

Cn n vss {0.15f*wire_scale*cap_scale}
Cp p vss {0.15f*wire_scale*cap_scale}
.ends tx_mux4to1_leg

.subckt tx_mux4to1 d0 d1 d2 d3 ck4g0 ck4g1 ck4g2 ck4g3 out vdd vss

* Windows, k open while ck4g[k] and ck4g[(k+3) mod 4] overlap; ck4g[k+2] is the complement of ck4g[k]
Xw0 ck4g0 ck4g3 ck4g2 ck4g1 win0 win_b0 vdd vss tx_mux4to1_window
Xw1 ck4g1 ck4g0 ck4g3 ck4g2 win1 win_b1 vdd vss tx_mux4to1_window
Xw2 ck4g2 ck4g1 ck4g0 ck4g3 win2 win_b2 vdd vss tx_mux4to1_window
Xw3 ck4g3 ck4g2 ck4g1 ck4g0 win3 win_b3 vdd vss tx_mux4to1_window

* Legs
X0 d0 win0 win_b0 x vdd vss tx_mux4to1_leg
X1 d1 win1 win_b1 x vdd vss tx_mux4to1_leg
X2 d2 win2 win_b2 x vdd vss tx_mux4to1_leg
X3 d3 win3 win_b3 x vdd vss tx_mux4to1_leg

* Output inverter
Nout out x vss vss nmos_rvt l=20n nfin=8 $ drives the predriver input well inside the 15 ps edge budget at ss
Noutp out x vdd vdd pmos_rvt l=20n nfin=8 $ as nout
Cx x vss {0.15f*wire_scale*cap_scale}
Cout out vss {0.15f*wire_scale*cap_scale}
.ends tx_mux4to1
