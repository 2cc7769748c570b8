* zq_comparator: clocked comparator for the ZQ calibration, with auto-zero short and offset trim

.subckt zq_comparator_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=1 $ static code and control lines only
Np y a vdd vdd pmos_rvt l=20n nfin=1 $ as nn
Cy y vss {0.15f*wire_scale*cap_scale}
.ends zq_comparator_inv

.subckt zq_comparator_nand a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 $ decision latch, speed is not critical
Npb y b vdd vdd pmos_lvt l=20n nfin=2 $ as npa
Nna y a mid vss nmos_lvt l=20n nfin=2 $ series pair
Nnb mid b vss vss nmos_lvt l=20n nfin=2 $ as nna
Cmid mid vss {0.15f*wire_scale*cap_scale}
.ends zq_comparator_nand

.subckt zq_comparator_driver a y vdd vss fins=1
Nn y a vss vss nmos_rvt l=20n nfin={fins} $ on-resistance scaled with the leg it drives
Np y a vdd vdd pmos_rvt l=20n nfin={fins} $ as nn
Cy y vss {0.15f*wire_scale*cap_scale}
.ends zq_comparator_driver

.subckt zq_comparator inp inn short os_code0 os_code1 os_code2 os_code3 os_code4 os_code5 os_code6 os_code7 clk out vdd vss dvt_inp=0 dvt_inn=0 dvt_latch_p=0 dvt_latch_n=0 dvt_cross_p=0 dvt_cross_n=0

* input short for auto-zero: inp_s follows inn while short is high
Xshort_b short short_b vdd vss zq_comparator_inv
Nsel_inp inp short_b inp_s vss nmos_lvt l=20n nfin=2 $ inputs sit near VDDQ/2, so an NMOS pass device is enough
Nsel_short inn short inp_s vss nmos_lvt l=20n nfin=2 $ as nsel_inp
Nsel_inn inn vdd inn_s vss nmos_lvt l=20n nfin=2 $ always on, gives inn_s the same series device as inp_s

* Offset trim. The code drives a binary resistor DAC into inn_i, and inp_i gets the same
* conductance from a fixed VDD/2, so the added offset is linear in the code and zero at
* 127.5. The DAC conductance is 0.4 of the input resistor's, which sets the input-referred
* range to +/-0.2 VDD (140 mV at 0.7 V) and the step to 1.1 mV. The resistors are large so
* that the inputs draw well under a microamp from the reference and the RZQ node.
Rin_p inp_s inp_i {200784*res_scale}
Rin_n inn_s inn_i {200784*res_scale}
Rmid_hi vdd inp_i {1003922*res_scale}
Rmid_lo inp_i vss {1003922*res_scale}
Cinp_i inp_i vss {2f*cap_scale}
Cinn_i inn_i vss {2f*cap_scale}
Xcode_b0 os_code0 code_b0 vdd vss zq_comparator_driver fins=1
Xcode_b1 os_code1 code_b1 vdd vss zq_comparator_driver fins=1
Xcode_b2 os_code2 code_b2 vdd vss zq_comparator_driver fins=1
Xcode_b3 os_code3 code_b3 vdd vss zq_comparator_driver fins=1
Xcode_b4 os_code4 code_b4 vdd vss zq_comparator_driver fins=2
Xcode_b5 os_code5 code_b5 vdd vss zq_comparator_driver fins=4
Xcode_b6 os_code6 code_b6 vdd vss zq_comparator_driver fins=8
Xcode_b7 os_code7 code_b7 vdd vss zq_comparator_driver fins=16
Rdac0 code_b0 inn_i {128000000*res_scale}
Rdac1 code_b1 inn_i {64000000*res_scale}
Rdac2 code_b2 inn_i {32000000*res_scale}
Rdac3 code_b3 inn_i {16000000*res_scale}
Rdac4 code_b4 inn_i {8000000*res_scale}
Rdac5 code_b5 inn_i {4000000*res_scale}
Rdac6 code_b6 inn_i {2000000*res_scale}
Rdac7 code_b7 inn_i {1000000*res_scale}

* clock
Xclk_b clk clk_b vdd vss zq_comparator_inv

* PMOS-input StrongARM, since the inputs sit near VDDQ/2. It evaluates while clk is high.
Ntail tail clk_b vdd vdd pmos_slvt l=20n nfin=12 $ slvt for a quick start of the evaluation at ss
Ninp dp inp_i tail vdd pmos_slvt l=20n nfin=8 delvtrand={dvt_inp} $ input pair
Ninn dn inn_i tail vdd pmos_slvt l=20n nfin=8 delvtrand={dvt_inn} $ as ninp
Nlatp_p xp xn dp vdd pmos_slvt l=20n nfin=4 delvtrand={dvt_latch_p} $ regeneration
Nlatp_n xn xp dn vdd pmos_slvt l=20n nfin=4 delvtrand={dvt_latch_n} $ as nlatp_p
Nlatn_p xp xn vss vss nmos_slvt l=20n nfin=2 delvtrand={dvt_cross_p} $ pulls the losing side back to vss
Nlatn_n xn xp vss vss nmos_slvt l=20n nfin=2 delvtrand={dvt_cross_n} $ as nlatn_p

* reset while clk is low
Nrst_xp xp clk_b vss vss nmos_lvt l=20n nfin=2 $ clears the outputs within the low phase
Nrst_xn xn clk_b vss vss nmos_lvt l=20n nfin=2 $ as nrst_xp
Nrst_dp dp clk_b vss vss nmos_lvt l=20n nfin=1 $ clears the inner nodes so no decision is remembered
Nrst_dn dn clk_b vss vss nmos_lvt l=20n nfin=1 $ as nrst_dp

* Decision latch. Both xp and xn rise together by about 0.2 V before the cross pair
* takes over, so they are read through inverters that trip well above VDD/2.
Nsense_pp set_b xn vdd vdd pmos_slvt l=20n nfin=3 $ strong pull-up and weak pull-down set the high trip point
Nsense_pn set_b xn vss vss nmos_rvt l=20n nfin=1 $ as nsense_pp
Nsense_np reset_b xp vdd vdd pmos_slvt l=20n nfin=3 $ as nsense_pp
Nsense_nn reset_b xp vss vss nmos_rvt l=20n nfin=1 $ as nsense_pp
Xset set_b qb out vdd vss zq_comparator_nand
Xreset reset_b out qb vdd vss zq_comparator_nand

* wire loads
Cshort_b short_b vss {0.15f*wire_scale*cap_scale}
Cinp_s inp_s vss {0.15f*wire_scale*cap_scale}
Cinn_s inn_s vss {0.15f*wire_scale*cap_scale}
Cinp_wire inp_i vss {0.15f*wire_scale*cap_scale}
Cinn_wire inn_i vss {0.15f*wire_scale*cap_scale}
Cclk_b clk_b vss {0.15f*wire_scale*cap_scale}
Ctail tail vss {0.15f*wire_scale*cap_scale}
Cdp dp vss {0.15f*wire_scale*cap_scale}
Cdn dn vss {0.15f*wire_scale*cap_scale}
Cxp xp vss {0.15f*wire_scale*cap_scale}
Cxn xn vss {0.15f*wire_scale*cap_scale}
Cset_b set_b vss {0.15f*wire_scale*cap_scale}
Creset_b reset_b vss {0.15f*wire_scale*cap_scale}
Cqb qb vss {0.15f*wire_scale*cap_scale}
Cout out vss {0.15f*wire_scale*cap_scale}
.ends zq_comparator
