* rx_clkbuf: strobe phase splitter, true and complement clocks for the samplers and divider

.subckt rx_clkbuf in ck ck_b vdd vss

* input stage
Nn0 m in vss vss nmos_rvt l=20n nfin=5 $ 5 fins put the duty error of ss and ff on opposite sides of zero
Np0 m in vdd vdd pmos_rvt l=20n nfin=5 $ same as the n device

* true branch
* The pass gate is always on and stands in for the inverter of the complement branch.
Nnt s vdd m vss nmos_rvt l=20n nfin=2 $ passes the falling edge
Npt s vss m vdd pmos_rvt l=20n nfin=6 $ wider than the n half so the rising edge keeps pace
Nnk ck s vss vss nmos_rvt l=20n nfin=5 $ drives two samplers, the divider and wire
Npk ck s vdd vdd pmos_rvt l=20n nfin=5 $ same as the n device

* complement branch
Nnr r m vss vss nmos_rvt l=20n nfin=5 $ sized so ck_b rises midway between rises of ck
Npr r m vdd vdd pmos_rvt l=20n nfin=5 $ same as the n device
Nnb ck_b r vss vss nmos_rvt l=20n nfin=5 $ same driver as the true side
Npb ck_b r vdd vdd pmos_rvt l=20n nfin=5 $ same as the n device

* cross-coupled pair
Nnx1 r s vss vss nmos_rvt l=20n nfin=1 $ weak, pulls s and r into complement
Npx1 r s vdd vdd pmos_rvt l=20n nfin=1 $ weak, pulls s and r into complement
Nnx2 s r vss vss nmos_rvt l=20n nfin=1 $ weak, pulls s and r into complement
Npx2 s r vdd vdd pmos_rvt l=20n nfin=1 $ weak, pulls s and r into complement

* wire loads
Cm m vss {0.15f*wire_scale*cap_scale}
Cs s vss {0.15f*wire_scale*cap_scale}
Cr r vss {0.15f*wire_scale*cap_scale}
Cck ck vss {0.15f*wire_scale*cap_scale}
Cckb ck_b vss {0.15f*wire_scale*cap_scale}

.ends rx_clkbuf
