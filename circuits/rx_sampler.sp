* rx_sampler: StrongARM sense-amplifier flip-flop on BUF_OUT

* NAND2 for the output latch
.subckt rx_sampler_nand a b y vdd vss
Npa y a vdd vdd pmos_slvt l=20n nfin=2 $ slvt, rvt gave 47 ps clock-to-q at ss
Npb y b vdd vdd pmos_slvt l=20n nfin=2 $ as npa
Nna y a mid vss nmos_slvt l=20n nfin=3 $ series pair, one fin more to match the pull-up
Nnb mid b vss vss nmos_slvt l=20n nfin=3 $ as nna
Cmid mid vss {0.15f*wire_scale*cap_scale}
.ends rx_sampler_nand

.subckt rx_sampler d ck q vdd vss

* input against its own complement
Ninvp db d vdd vdd pmos_rvt l=20n nfin=2 $ small, the front end drives two samplers
Ninvn db d vss vss nmos_rvt l=20n nfin=2 $ as ninvp

* StrongARM, evaluating while ck is high
Ntail tail ck vss vss nmos_slvt l=20n nfin=6 $ slvt tail for a fast start of the evaluation at ss
Nina xa d tail vss nmos_slvt l=20n nfin=3 $ input pair, full-swing inputs need no more width
Ninb xb db tail vss nmos_slvt l=20n nfin=3 $ as nina
Ncrossa outa outb xa vss nmos_slvt l=20n nfin=3 $ regeneration, sets the resolution time constant
Ncrossb outb outa xb vss nmos_slvt l=20n nfin=3 $ as ncrossa
Npcrossa outa outb vdd vdd pmos_slvt l=20n nfin=2 $ restores the losing side to vdd
Npcrossb outb outa vdd vdd pmos_slvt l=20n nfin=2 $ as npcrossa
Npreouta outa ck vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a strobe period at ss
Npreoutb outb ck vdd vdd pmos_rvt l=20n nfin=2 $ as npreouta
Nprexa xa ck vdd vdd pmos_rvt l=20n nfin=1 $ clears the inner nodes so no decision is remembered
Nprexb xb ck vdd vdd pmos_rvt l=20n nfin=1 $ as nprexa

* set-reset latch holds the decision through precharge
Xset outa qn qp vdd vss rx_sampler_nand
Xreset outb qp qn vdd vss rx_sampler_nand

* output driver
Nqp q qn vdd vdd pmos_slvt l=20n nfin=4 $ drives the four demux inputs and the route
Nqn q qn vss vss nmos_slvt l=20n nfin=4 $ as nqp

Cdb db vss {0.15f*wire_scale*cap_scale}
Ctail tail vss {0.15f*wire_scale*cap_scale}
Cxa xa vss {0.15f*wire_scale*cap_scale}
Cxb xb vss {0.15f*wire_scale*cap_scale}
Couta outa vss {0.15f*wire_scale*cap_scale}
Coutb outb vss {0.15f*wire_scale*cap_scale}
Cqp qp vss {0.15f*wire_scale*cap_scale}
Cqn qn vss {0.15f*wire_scale*cap_scale}
Cq q vss {0.15f*wire_scale*cap_scale}
.ends rx_sampler
