* rx_strobe_frontend: rx_frontend with a duty loop, for the true and complement strobe lines

* The coupling, holders, clamp, reset and buffer are those of rx_frontend, device for device, and
* their sizes have the reasons given there. partner is buf_out of the other strobe front end.
.subckt rx_strobe_frontend pad rst partner buf_out vdd vddq vss dvtn=0 dvtp=0

* coupling
Ctran pad buf_in {120f*cap_scale}

* low holder to VDDQ
Nlow buf_in stage2 low_mid vddq pmos_lvt l=20n nfin=2
Nlow_limit low_mid stage1 vddq vss nmos_rvt l=20n nfin=1

* high holder from VDD
Nhigh_switch vdd stage2 hold_mid vss nmos_slvt l=20n nfin=2
Nhigh hold_mid rst_b buf_in vss nmos_slvt l=20n nfin=2

* clamp to VDDQ
Nclamp vddq vddq buf_in vddq pmos_sram l=20n nfin=1

* reset
Nreset buf_in rst vddq vss nmos_slvt l=20n nfin=12
Nrstbp rst_b rst vdd vdd pmos_rvt l=20n nfin=1
Nrstbn rst_b rst vss vss nmos_rvt l=20n nfin=1

* buffer
Xfirst buf_in stage1 vdd vddq vss rx_frontend_buffer dvtn={dvtn} dvtp={dvtp}
Nstage2_p stage2 stage1 vdd vdd pmos_slvt l=20n nfin=3
Nstage2_n stage2 stage1 vss vss nmos_sram l=20n nfin=2
Nstage3_p stage3 stage2 vdd vdd pmos_rvt l=20n nfin=4
Nstage3_n stage3 stage2 vss vss nmos_rvt l=20n nfin=3
Nout_p buf_out stage3 vdd vdd pmos_rvt l=20n nfin=8
Nout_n buf_out stage3 vss vss nmos_rvt l=20n nfin=6

* Duty loop. While the partner line is high, the pump charges duty when this output is low and
* discharges it when this output is high, so duty integrates the output's duty cycle against a
* fixed target. Both strobe front ends aim at the same target, so opposite trip offsets cancel in
* the merge. Both lines idle low, so the partner gate stops the pump and the correction in idle.
Npartner_bp partner_b partner vdd vdd pmos_rvt l=20n nfin=1
Npartner_bn partner_b partner vss vss nmos_rvt l=20n nfin=1

* duty pump
Npump_up_gate pump_up1 partner_b vdd vdd pmos_rvt l=20n nfin=1
Npump_up_own pump_up2 buf_out pump_up1 vdd pmos_rvt l=20n nfin=1
Rpump_up pump_up2 pump {22k*res_scale} $ against 12k down, a target near the 61 % duty of the pad
Rpump_dn pump pump_dn2 {12k*res_scale}
Npump_dn_own pump_dn2 buf_out pump_dn1 vss nmos_rvt l=20n nfin=1
Npump_dn_gate pump_dn1 partner vss vss nmos_rvt l=20n nfin=1

* duty hold
* The pump reaches duty only through a pass device that the partner line opens. In idle, when
* neither line is high, the pump node is parked at VDDQ, so the pass device has only duty minus
* VDDQ across it and its gate about VDDQ below both ends. Pumping into duty directly left one off
* PMOS with VDD minus duty across it, and duty drifted from 0.28 to 0.66 V in 20 us of idle at ss.
* The park must stay off while the strobe runs. Parked every period, the pump node's charge
* pulled duty toward VDDQ and the loop left about 3 ps more of the offsets in the merge.
Npass pump partner duty vss nmos_lvt l=20n nfin=4 $ passes duty up to its 0.45 V peaks at ss
Nidle_p1 idle_mid partner vdd vdd pmos_rvt l=20n nfin=1 $ minimum, switches only when the strobe starts or stops
Nidle_p2 idle buf_out idle_mid vdd pmos_rvt l=20n nfin=1
Nidle_n1 idle partner vss vss nmos_rvt l=20n nfin=1
Nidle_n2 idle buf_out vss vss nmos_rvt l=20n nfin=1
Npark pump idle vddq vss nmos_rvt l=20n nfin=1 $ holds the floating pump node against the pump's leakage
* A loss to VDDQ while the partner line is high damps the loop. Without it the merged high time
* came within 2 ps only 19 to 26 periods after a start or restart at ss, against 11 to 16 with it,
* and it leaves about 1 ps more of the offsets to the trim. In idle it carries no current.
Rloss pump vddq {200k*res_scale}

* loop filter, referred to VDDQ like the correction pair
Cfilter duty duty_zero {5f*cap_scale}
Rduty duty_zero vddq {40k*res_scale} $ damping zero; at 15k the loop undershot by 2.3 ps after a restart at ss with the trip offsets at 3 sigma
Nduty_reset duty rst vddq vss nmos_slvt l=20n nfin=2 $ duty at VDDQ means no correction

* correction
* A pair compares duty with VDDQ and steers a bounded tail current into buf_in, pushed through
* the mirror or pulled directly. The tail only runs while the partner line is high.
Ninj_duty inj_mirror duty inj_tail vss nmos_slvt l=20n nfin=8
Ninj_ref buf_in vddq inj_tail vss nmos_slvt l=20n nfin=8
Ninj_gate inj_tail partner inj_r vss nmos_rvt l=20n nfin=4
Rinj inj_r vss {600*res_scale} $ sets the slew of the correction, fast enough to catch the holders' drift
Ninj_mirror inj_mirror inj_mirror vdd vdd pmos_lvt l=20n nfin=6
Ninj_push buf_in inj_mirror vdd vdd pmos_lvt l=20n nfin=6

* wire loads
Cbuf_in buf_in vss {0.15f*wire_scale*cap_scale}
Clow_mid low_mid vss {0.15f*wire_scale*cap_scale}
Chold_mid hold_mid vss {0.15f*wire_scale*cap_scale}
Crst_b rst_b vss {0.15f*wire_scale*cap_scale}
Cstage1 stage1 vss {0.15f*wire_scale*cap_scale}
Cstage2 stage2 vss {0.15f*wire_scale*cap_scale}
Cstage3 stage3 vss {0.15f*wire_scale*cap_scale}
Cbuf_out buf_out vss {0.15f*wire_scale*cap_scale}
Cpartner_b partner_b vss {0.15f*wire_scale*cap_scale}
Cpump_up1 pump_up1 vss {0.15f*wire_scale*cap_scale}
Cpump_up2 pump_up2 vss {0.15f*wire_scale*cap_scale}
Cpump_dn1 pump_dn1 vss {0.15f*wire_scale*cap_scale}
Cpump_dn2 pump_dn2 vss {0.15f*wire_scale*cap_scale}
Cpump pump vss {0.15f*wire_scale*cap_scale}
Cidle idle vss {0.15f*wire_scale*cap_scale}
Cidle_mid idle_mid vss {0.15f*wire_scale*cap_scale}
Cduty duty vss {0.15f*wire_scale*cap_scale}
Cduty_zero duty_zero vss {0.15f*wire_scale*cap_scale}
Cinj_mirror inj_mirror vss {0.15f*wire_scale*cap_scale}
Cinj_tail inj_tail vss {0.15f*wire_scale*cap_scale}
Cinj_r inj_r vss {0.15f*wire_scale*cap_scale}
.ends
