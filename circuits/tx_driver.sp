* brolane N-over-N output driver, 24 unit cells with 6-bit pull-up and pull-down trim

* One unit cell, or CELLS identical cells merged: every device takes m={cells}, every
* resistor is divided by it and every wire load multiplied, which is exact because the
* cells share all their nodes. The zq replica instances it with cells=5.
.subckt tx_driver_cell pu_gb pu_g0 pu_g1 pu_g2 pu_g3 pu_g4 pu_g5 pd_gb pd_g0 pd_g1 pd_g2 pd_g3 pd_g4 pd_g5 pad vddq vss cells=1

* pull-up legs, resistor on the vddq side so the source follower keeps its gate drive
Rpu0 vddq pu_d0 {109.6k*res_scale/cells}   $ weight 1, 115.2k leg at mid-swing (1 % of the cell at mid code)
Npu0 pu_d0 pu_g0 pad vss nmos_slvt l=20n nfin=1 m={cells}   $ least device, the resistor sets the weight
Rpu1 vddq pu_d1 {51.97k*res_scale/cells}   $ weight 2, 57.6k leg
Npu1 pu_d1 pu_g1 pad vss nmos_slvt l=20n nfin=1 m={cells}   $ least device
Rpu2 vddq pu_d2 {23.09k*res_scale/cells}   $ weight 4, 28.8k leg
Npu2 pu_d2 pu_g2 pad vss nmos_slvt l=20n nfin=1 m={cells}   $ least device
Rpu3 vddq pu_d3 {8432*res_scale/cells}   $ weight 8, 14.4k leg, device 41 % of it like every larger leg
Npu3 pu_d3 pu_g3 pad vss nmos_slvt l=20n nfin=1 m={cells}   $ one fin per 8 weights keeps the binary ratio over corners
Rpu4 vddq pu_d4 {4216*res_scale/cells}   $ weight 16
Npu4 pu_d4 pu_g4 pad vss nmos_slvt l=20n nfin=2 m={cells}   $ 2 fins for weight 16
Rpu5 vddq pu_d5 {2108*res_scale/cells}   $ weight 32
Npu5 pu_d5 pu_g5 pad vss nmos_slvt l=20n nfin=4 m={cells}   $ 4 fins for weight 32
Rpub vddq pu_db {1054*res_scale/cells}   $ base leg, weight 64, 1.8k at mid-swing
Npub pu_db pu_gb pad vss nmos_slvt l=20n nfin=8 m={cells}   $ 8 fins for weight 64; slvt keeps the pull-up linear up to the rail

* pull-down legs, resistor on the pad side to keep the drain capacitance off the pad
Rpd0 pad pd_d0 {110.3k*res_scale/cells}   $ weight 1, 115.2k leg at mid-swing
Npd0 pd_d0 pd_g0 vss vss nmos_slvt l=20n nfin=1 m={cells}   $ least device
Rpd1 pad pd_d1 {52.65k*res_scale/cells}   $ weight 2
Npd1 pd_d1 pd_g1 vss vss nmos_slvt l=20n nfin=1 m={cells}   $ least device
Rpd2 pad pd_d2 {23.82k*res_scale/cells}   $ weight 4
Npd2 pd_d2 pd_g2 vss vss nmos_slvt l=20n nfin=1 m={cells}   $ least device
Rpd3 pad pd_d3 {9310*res_scale/cells}   $ weight 8, device 35 % of the leg like every larger leg
Npd3 pd_d3 pd_g3 vss vss nmos_slvt l=20n nfin=1 m={cells}   $ one fin per 8 weights
Rpd4 pad pd_d4 {4655*res_scale/cells}   $ weight 16
Npd4 pd_d4 pd_g4 vss vss nmos_slvt l=20n nfin=2 m={cells}   $ 2 fins for weight 16
Rpd5 pad pd_d5 {2327.5*res_scale/cells}   $ weight 32
Npd5 pd_d5 pd_g5 vss vss nmos_slvt l=20n nfin=4 m={cells}   $ 4 fins for weight 32
Rpdb pad pd_db {1163.75*res_scale/cells}   $ base leg, weight 64
Npdb pd_db pd_gb vss vss nmos_slvt l=20n nfin=8 m={cells}   $ 8 fins for weight 64

* wire loads
Cpu_d0 pu_d0 vss {0.15f*wire_scale*cap_scale*cells}
Cpu_d1 pu_d1 vss {0.15f*wire_scale*cap_scale*cells}
Cpu_d2 pu_d2 vss {0.15f*wire_scale*cap_scale*cells}
Cpu_d3 pu_d3 vss {0.15f*wire_scale*cap_scale*cells}
Cpu_d4 pu_d4 vss {0.15f*wire_scale*cap_scale*cells}
Cpu_d5 pu_d5 vss {0.15f*wire_scale*cap_scale*cells}
Cpu_db pu_db vss {0.15f*wire_scale*cap_scale*cells}
Cpd_d0 pd_d0 vss {0.15f*wire_scale*cap_scale*cells}
Cpd_d1 pd_d1 vss {0.15f*wire_scale*cap_scale*cells}
Cpd_d2 pd_d2 vss {0.15f*wire_scale*cap_scale*cells}
Cpd_d3 pd_d3 vss {0.15f*wire_scale*cap_scale*cells}
Cpd_d4 pd_d4 vss {0.15f*wire_scale*cap_scale*cells}
Cpd_d5 pd_d5 vss {0.15f*wire_scale*cap_scale*cells}
Cpd_db pd_db vss {0.15f*wire_scale*cap_scale*cells}
.ends tx_driver_cell

.subckt tx_driver pu_gb pu_g0 pu_g1 pu_g2 pu_g3 pu_g4 pu_g5 pd_gb pd_g0 pd_g1 pd_g2 pd_g3 pd_g4 pd_g5 pad vddq vss
Xcells pu_gb pu_g0 pu_g1 pu_g2 pu_g3 pu_g4 pu_g5 pd_gb pd_g0 pd_g1 pd_g2 pd_g3 pd_g4 pd_g5 pad vddq vss tx_driver_cell cells=24
Cpad pad vss {0.15f*wire_scale*cap_scale}
.ends tx_driver
