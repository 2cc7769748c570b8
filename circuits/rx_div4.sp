* rx_div4: Johnson divide-by-4 of the strobe, with a copy half a strobe period late

* Flop on the rising edge of ck, with reset to 0 and a differential slave
* so that q and qb switch together. qi and qbi are light copies for the counter.
.subckt rx_div4_flop d ck ckb rst rstb q qb qi qbi vdd vss

* master, transparent while ck is low
Nmip mip d vdd vdd pmos_rvt l=20n nfin=2 $ input stack, the counter path has 100 ps of slack
Nmcp m1 ck mip vdd pmos_rvt l=20n nfin=2 $ clock device at the output node
Nmcn m1 ckb min vss nmos_rvt l=20n nfin=2 $ as nmcp
Nmin min d vss vss nmos_rvt l=20n nfin=2 $ as nmip

* master forward gate, a NOR so that rst clears the stored bit in either clock phase
Nnorp1 norp rst vdd vdd pmos_rvt l=20n nfin=2 $ series pull-up, doubled for the stack
Nnorp2 m2 m1 norp vdd pmos_rvt l=20n nfin=2 $ as nnorp1
Nnorn1 m2 m1 vss vss nmos_rvt l=20n nfin=1 $ single pull-down per input
Nnorn2 m2 rst vss vss nmos_rvt l=20n nfin=1 $ as nnorn1

* master keeper, on while ck is high
Nmkp1 mkp m2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nmkp2 m1 ckb mkp vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nmkn2 m1 ck mkn vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nmkn1 mkn m2 vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum

* slave, both sides driven while ck is high
Ns1p1 s1p m2 vdd vdd pmos_lvt l=20n nfin=2 $ lvt, sets clock-to-phase delay
Ns1p2 s1 ckb s1p vdd pmos_lvt l=20n nfin=2 $ as ns1p1
Ns1n2 s1 ck s1n vss nmos_lvt l=20n nfin=2 $ as ns1p1
Ns1n1 s1n m2 vss vss nmos_lvt l=20n nfin=2 $ as ns1p1
Ns2p1 s2p m1 vdd vdd pmos_lvt l=20n nfin=2 $ mirror of ns1p1 for the other side
Ns2p2 s2 ckb s2p vdd pmos_lvt l=20n nfin=2 $ as ns2p1
Ns2n2 s2 ck s2n vss nmos_lvt l=20n nfin=2 $ as ns2p1
Ns2n1 s2n m1 vss vss nmos_lvt l=20n nfin=2 $ as ns2p1

* slave keepers, on while ck is low
Nk1p1 k1p s2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nk1p2 s1 ck k1p vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nk1n2 s1 ckb k1n vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nk1n1 k1n s2 vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nk2p1 k2p s1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nk2p2 s2 ck k2p vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nk2n2 s2 ckb k2n vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nk2n1 k2n s1 vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum

* Reset forces the slave directly, with no rst device in the keeper stacks. Stacked
* reset gates left four nodes a flop floating in reset, and the operating point failed.
Nrs1 s1 rstb vdd vdd pmos_rvt l=20n nfin=2 $ overrides a one-fin keeper stack
Nrs2 s2 rst vss vss nmos_rvt l=20n nfin=2 $ as nrs1

* outputs
Nqp q s1 vdd vdd pmos_lvt l=20n nfin=4 $ phase driver, up to seven flop clocks and rx_clk
Nqn q s1 vss vss nmos_lvt l=20n nfin=4 $ as nqp
Nqbp qb s2 vdd vdd pmos_lvt l=20n nfin=4 $ as nqp
Nqbn qb s2 vss vss nmos_lvt l=20n nfin=4 $ as nqp
Nqip qi s1 vdd vdd pmos_lvt l=20n nfin=2 $ counter feedback and the late latch
Nqin qi s1 vss vss nmos_lvt l=20n nfin=2 $ as nqip
Nqbip qbi s2 vdd vdd pmos_lvt l=20n nfin=2 $ as nqip
Nqbin qbi s2 vss vss nmos_lvt l=20n nfin=2 $ as nqip

Cmip mip vss {0.15f*wire_scale*cap_scale}
Cmin min vss {0.15f*wire_scale*cap_scale}
Cm1 m1 vss {0.15f*wire_scale*cap_scale}
Cnorp norp vss {0.15f*wire_scale*cap_scale}
Cm2 m2 vss {0.15f*wire_scale*cap_scale}
Cmkp mkp vss {0.15f*wire_scale*cap_scale}
Cmkn mkn vss {0.15f*wire_scale*cap_scale}
Cs1p s1p vss {0.15f*wire_scale*cap_scale}
Cs1n s1n vss {0.15f*wire_scale*cap_scale}
Cs1 s1 vss {0.15f*wire_scale*cap_scale}
Cs2p s2p vss {0.15f*wire_scale*cap_scale}
Cs2n s2n vss {0.15f*wire_scale*cap_scale}
Cs2 s2 vss {0.15f*wire_scale*cap_scale}
Ck1p k1p vss {0.15f*wire_scale*cap_scale}
Ck1n k1n vss {0.15f*wire_scale*cap_scale}
Ck2p k2p vss {0.15f*wire_scale*cap_scale}
Ck2n k2n vss {0.15f*wire_scale*cap_scale}
.ends rx_div4_flop

* Latch transparent while ck is high, with complementary inputs and reset to 0.
* It is the slave half of the flop above, so its delay from ck matches the counter's.
.subckt rx_div4_latch d db ck ckb rst rstb q qb vdd vss
Ns1p1 s1p d vdd vdd pmos_lvt l=20n nfin=2 $ same stack as the flop slave
Ns1p2 s1 ckb s1p vdd pmos_lvt l=20n nfin=2 $ as ns1p1
Ns1n2 s1 ck s1n vss nmos_lvt l=20n nfin=2 $ as ns1p1
Ns1n1 s1n d vss vss nmos_lvt l=20n nfin=2 $ as ns1p1
Ns2p1 s2p db vdd vdd pmos_lvt l=20n nfin=2 $ as ns1p1
Ns2p2 s2 ckb s2p vdd pmos_lvt l=20n nfin=2 $ as ns1p1
Ns2n2 s2 ck s2n vss nmos_lvt l=20n nfin=2 $ as ns1p1
Ns2n1 s2n db vss vss nmos_lvt l=20n nfin=2 $ as ns1p1
Nk1p1 k1p s2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nk1p2 s1 ck k1p vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nk1n2 s1 ckb k1n vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nk1n1 k1n s2 vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nk2p1 k2p s1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nk2p2 s2 ck k2p vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nk2n2 s2 ckb k2n vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nk2n1 k2n s1 vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nrs1 s1 rstb vdd vdd pmos_rvt l=20n nfin=2 $ as in the flop
Nrs2 s2 rst vss vss nmos_rvt l=20n nfin=2 $ as in the flop
Nqp q s1 vdd vdd pmos_lvt l=20n nfin=4 $ phase driver, as in the flop
Nqn q s1 vss vss nmos_lvt l=20n nfin=4 $ as nqp
Nqbp qb s2 vdd vdd pmos_lvt l=20n nfin=4 $ as nqp
Nqbn qb s2 vss vss nmos_lvt l=20n nfin=4 $ as nqp
Cs1p s1p vss {0.15f*wire_scale*cap_scale}
Cs1n s1n vss {0.15f*wire_scale*cap_scale}
Cs1 s1 vss {0.15f*wire_scale*cap_scale}
Cs2p s2p vss {0.15f*wire_scale*cap_scale}
Cs2n s2n vss {0.15f*wire_scale*cap_scale}
Cs2 s2 vss {0.15f*wire_scale*cap_scale}
Ck1p k1p vss {0.15f*wire_scale*cap_scale}
Ck1n k1n vss {0.15f*wire_scale*cap_scale}
Ck2p k2p vss {0.15f*wire_scale*cap_scale}
Ck2n k2n vss {0.15f*wire_scale*cap_scale}
.ends rx_div4_latch

.subckt rx_div4 ck ck_b rst ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 vdd vss

* reset complement
Nrstp rstb rst vdd vdd pmos_rvt l=20n nfin=2 $ four keeper gates and wire
Nrstn rstb rst vss vss nmos_rvt l=20n nfin=2 $ as nrstp

* counter on ck, states 00 10 11 01
Xa bbi ck ck_b rst rstb ph0 ph2 ai abi vdd vss rx_div4_flop
Xb ai ck ck_b rst rstb ph1 ph3 bi bbi vdd vss rx_div4_flop

* The even demux takes phases half a strobe period late. Its data comes from the sampler
* on ck, which changes at the same instants as ph0 to ph3 and would race them. Latches
* open while ck_b is high pass the settled count, where flops on ck_b missed it at ss.
* Their hold margin is the counter's own clock-to-q.
Xal ai abi ck_b ck rst rstb phl0 phl2 vdd vss rx_div4_latch
Xbl bi bbi ck_b ck rst rstb phl1 phl3 vdd vss rx_div4_latch

Crstb rstb vss {0.15f*wire_scale*cap_scale}
Cai ai vss {0.15f*wire_scale*cap_scale}
Cabi abi vss {0.15f*wire_scale*cap_scale}
Cbi bi vss {0.15f*wire_scale*cap_scale}
Cbbi bbi vss {0.15f*wire_scale*cap_scale}
Cph0 ph0 vss {0.15f*wire_scale*cap_scale}
Cph1 ph1 vss {0.15f*wire_scale*cap_scale}
Cph2 ph2 vss {0.15f*wire_scale*cap_scale}
Cph3 ph3 vss {0.15f*wire_scale*cap_scale}
Cphl0 phl0 vss {0.15f*wire_scale*cap_scale}
Cphl1 phl1 vss {0.15f*wire_scale*cap_scale}
Cphl2 phl2 vss {0.15f*wire_scale*cap_scale}
Cphl3 phl3 vss {0.15f*wire_scale*cap_scale}
.ends rx_div4
