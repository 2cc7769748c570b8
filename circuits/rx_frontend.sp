* rx_frontend: transition-driven AC-coupled receiver front end

* First stage, referred to VDDQ. The input NMOS has its source on vddq, so the
* trip point sits a fixed gate drive above the low level L = VDDQ and follows
* VDDQ, not VDD. dvtn and dvtp are threshold offsets for mismatch runs.
.subckt rx_frontend_buffer in out vdd vddq vss dvtn=0 dvtp=0
Nup out in vdd vdd pmos_slvt l=20n nfin=8 delvtrand={dvtp}
Ndn out in vddq vss nmos_slvt l=20n nfin=60 delvtrand={dvtn} $ 7.5 times the pull-up puts the trip 138 mV above VDDQ at ss, the middle of the PRBS7 eye there
Cout out vss {0.15f*wire_scale*cap_scale}
.ends

.subckt rx_frontend pad rst buf_out vdd vddq vss dvtn=0 dvtp=0

* coupling
Ctran pad buf_in {120f*cap_scale}

* Low holder to VDDQ. The PMOS holds through zeros and is released by stage2, and the
* NMOS in series is released one stage earlier by stage1. That cuts the current the
* holder draws from buf_in after a rising edge, which pumped the baseline down under 1010.
Nlow buf_in stage2 low_mid vddq pmos_lvt l=20n nfin=2
Nlow_limit low_mid stage1 vddq vss nmos_rvt l=20n nfin=1 $ one fin balances its pull after rising edges against the high holder's after falling edges

* High holder from VDD. The feedback switch sits at the VDD end, so hold_mid charges from
* VDD and never dumps charge into buf_in when the holder turns off.
Nhigh_switch vdd stage2 hold_mid vss nmos_slvt l=20n nfin=2 $ same size as its series partner
Nhigh hold_mid rst_b buf_in vss nmos_slvt l=20n nfin=2 $ off during reset; a weak follower, so the high-state time constant is about 14 ns at ss

* Diode-connected clamp to VDDQ. It sets the high level against the NMOS holder with a
* VDDQ-referred drop, so H moves with VDD only about half as much as a plain divider would.
Nclamp vddq vddq buf_in vddq pmos_sram l=20n nfin=1 $ weakest device, conducts only while buf_in is well above VDDQ

* reset
Nreset buf_in rst vddq vss nmos_slvt l=20n nfin=12 $ pulls buf_in to VDDQ with a time constant under 100 ps, cold corner included
Nrstbp rst_b rst vdd vdd pmos_rvt l=20n nfin=1 $ minimum inverter, rst is static
Nrstbn rst_b rst vss vss nmos_rvt l=20n nfin=1 $ minimum inverter, rst is static

* buffer
Xfirst buf_in stage1 vdd vddq vss rx_frontend_buffer dvtn={dvtn} dvtp={dvtp}
Nstage2_p stage2 stage1 vdd vdd pmos_slvt l=20n nfin=3 $ stage1 only falls to VDDQ, so the pull-up needs the lowest threshold
Nstage2_n stage2 stage1 vss vss nmos_sram l=20n nfin=2 $ high threshold keeps the crowbar current small while stage1 sits at VDDQ
Nstage3_p stage3 stage2 vdd vdd pmos_rvt l=20n nfin=4 $ taper towards the output
Nstage3_n stage3 stage2 vss vss nmos_rvt l=20n nfin=3 $ taper towards the output
Nout_p buf_out stage3 vdd vdd pmos_rvt l=20n nfin=6 $ drives two samplers; 6 over 8 fins matches rise and fall delays at ss, where the clock window is narrowest
Nout_n buf_out stage3 vss vss nmos_rvt l=20n nfin=8 $ speeds the falling path, which stage 2's high-threshold pull-down slows at ss

* wire loads
Cbuf_in buf_in vss {0.15f*wire_scale*cap_scale}
Clow_mid low_mid vss {0.15f*wire_scale*cap_scale}
Chold_mid hold_mid vss {0.15f*wire_scale*cap_scale}
Crst_b rst_b vss {0.15f*wire_scale*cap_scale}
Cstage1 stage1 vss {0.15f*wire_scale*cap_scale}
Cstage2 stage2 vss {0.15f*wire_scale*cap_scale}
Cstage3 stage3 vss {0.15f*wire_scale*cap_scale}
Cbuf_out buf_out vss {0.15f*wire_scale*cap_scale}
.ends
