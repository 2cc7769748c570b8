* rx_demux1to4: 1:4 demux of one sampler output on the divider phases

* Flop on the rising edge of ck, ckb its complement (the opposite divider phase)
.subckt rx_demux1to4_flop d ck ckb q vdd vss

* master, transparent while ck is low
Nmip mip d vdd vdd pmos_rvt l=20n nfin=2 $ input stack, gates only on the sampler output
Nmcp m1 ck mip vdd pmos_rvt l=20n nfin=2 $ clock device at the output node
Nmcn m1 ckb min vss nmos_rvt l=20n nfin=2 $ as nmcp
Nmin min d vss vss nmos_rvt l=20n nfin=2 $ as nmip
Nm2p m2 m1 vdd vdd pmos_rvt l=20n nfin=2 $ master forward inverter
Nm2n m2 m1 vss vss nmos_rvt l=20n nfin=2 $ as nm2p
Nmkp1 mkp m2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nmkp2 m1 ckb mkp vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nmkn2 m1 ck mkn vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nmkn1 mkn m2 vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum

* slave, transparent while ck is high
Nsp1 sp m2 vdd vdd pmos_rvt l=20n nfin=2 $ slave input stack
Nsp2 s ckb sp vdd pmos_rvt l=20n nfin=2 $ as nsp1
Nsn2 s ck sn vss nmos_rvt l=20n nfin=2 $ as nsp1
Nsn1 sn m2 vss vss nmos_rvt l=20n nfin=2 $ as nsp1
Nqp q s vdd vdd pmos_rvt l=20n nfin=3 $ output, drives a retiming flop or the logic
Nqn q s vss vss nmos_rvt l=20n nfin=3 $ as nqp
Nskp1 skp q vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nskp2 s ck skp vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nskn2 s ckb skn vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nskn1 skn q vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum

Cmip mip vss {0.15f*wire_scale*cap_scale}
Cmin min vss {0.15f*wire_scale*cap_scale}
Cm1 m1 vss {0.15f*wire_scale*cap_scale}
Cm2 m2 vss {0.15f*wire_scale*cap_scale}
Cmkp mkp vss {0.15f*wire_scale*cap_scale}
Cmkn mkn vss {0.15f*wire_scale*cap_scale}
Csp sp vss {0.15f*wire_scale*cap_scale}
Csn sn vss {0.15f*wire_scale*cap_scale}
Cs s vss {0.15f*wire_scale*cap_scale}
Cskp skp vss {0.15f*wire_scale*cap_scale}
Cskn skn vss {0.15f*wire_scale*cap_scale}
.ends rx_demux1to4_flop

.subckt rx_demux1to4 d ph0 ph1 ph2 ph3 q0 q1 q2 q3 vdd vss

* capture, one flop per phase
Xf0 d ph0 ph2 f0 vdd vss rx_demux1to4_flop
Xf1 d ph1 ph3 f1 vdd vss rx_demux1to4_flop
Xf2 d ph2 ph0 f2 vdd vss rx_demux1to4_flop

* The last capture flop is also the retiming flop for its own bit. Retiming f0 to f2
* on ph3 puts every retiming clock edge at least 90 ps from its data edge, where a
* fourth retiming flop on ph3 would see f3 change right after its own clock.
Xf3 d ph3 ph1 q3 vdd vss rx_demux1to4_flop
Xr0 f0 ph3 ph1 q0 vdd vss rx_demux1to4_flop
Xr1 f1 ph3 ph1 q1 vdd vss rx_demux1to4_flop
Xr2 f2 ph3 ph1 q2 vdd vss rx_demux1to4_flop

Cf0 f0 vss {0.15f*wire_scale*cap_scale}
Cf1 f1 vss {0.15f*wire_scale*cap_scale}
Cf2 f2 vss {0.15f*wire_scale*cap_scale}
Cq0 q0 vss {0.15f*wire_scale*cap_scale}
Cq1 q1 vss {0.15f*wire_scale*cap_scale}
Cq2 q2 vss {0.15f*wire_scale*cap_scale}
Cq3 q3 vss {0.15f*wire_scale*cap_scale}
.ends rx_demux1to4
