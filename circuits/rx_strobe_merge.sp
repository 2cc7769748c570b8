* rx_strobe_merge: strobe clock set by rising edges of in_c and reset by rising edges of in_t, with a duty trim on the reset path

.subckt rx_strobe_merge in_t in_c dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 out vdd vss

* inputs
Nin_t_n t0 in_t vss vss nmos_rvt l=20n nfin=5 $ drives the 38 fins of the trim stage, still light for the front end
Nin_t_p t0 in_t vdd vdd pmos_rvt l=20n nfin=5 $ same as the n device
* The pass gate is always on and stands in for the inverter on in_t, so both paths start alike.
Nin_c_n c0 vdd in_c vss nmos_rvt l=20n nfin=5 $ same size as the inverter on in_t
Nin_c_p c0 vss in_c vdd pmos_rvt l=20n nfin=5 $ same size as the inverter on in_t

* trim stage
* One loaded node on each path. trim rises on the edge that resets the output, so its p device
* sets the trim step. The n device only returns the node in the short phase of the stretched
* strobe, and it is made strong so that the node is back at ground with all 63 units on.
* At code 63 and ss trim crosses about 50 ps after t0 falls, not long before t falls again, so a
* larger unit or doubled wire loads lose the top codes.
Ntrim_p trim t0 vdd vdd pmos_rvt l=20n nfin=10 $ 0.54 to 0.72 ps a code at ss
Ntrim_n trim t0 vss vss nmos_rvt l=20n nfin=28 $ with 12 fins the steps near code 63 fell to 0.28 ps
* fixed falls on the edge that sets the output, so the roles of its devices are swapped
Nfixed_n fixed c0 vss vss nmos_rvt l=20n nfin=10 $ as the p device of the trim stage
Nfixed_p fixed c0 vdd vdd pmos_rvt l=20n nfin=28 $ as the n device of the trim stage

* trim capacitors
* A unit is a 1-fin transmission gate and 0.06 fF on a net of its own. Bit b is 2^b units drawn
* side by side and lumped here into one gate of 2^b fins, one capacitor and 2^b wire loads, so
* the weights stay binary when the wires change. Off, a bit loads trim with its gate's drain only.
Nsw0_n trim en0 cap0 vss nmos_rvt l=20n nfin=1 $ one unit
Nsw0_p trim en0_b cap0 vdd pmos_rvt l=20n nfin=1 $ passes the top of the swing
Cbank0 cap0 vss {0.06f*cap_scale}
Nsw1_n trim en1 cap1 vss nmos_rvt l=20n nfin=2 $ 2 units
Nsw1_p trim en1_b cap1 vdd pmos_rvt l=20n nfin=2 $ passes the top of the swing
Cbank1 cap1 vss {0.12f*cap_scale}
Nsw2_n trim en2 cap2 vss nmos_rvt l=20n nfin=4 $ 4 units
Nsw2_p trim en2_b cap2 vdd pmos_rvt l=20n nfin=4 $ passes the top of the swing
Cbank2 cap2 vss {0.24f*cap_scale}
Nsw3_n trim en3 cap3 vss nmos_rvt l=20n nfin=8 $ 8 units
Nsw3_p trim en3_b cap3 vdd pmos_rvt l=20n nfin=8 $ passes the top of the swing
Cbank3 cap3 vss {0.48f*cap_scale}
Nsw4_n trim en4 cap4 vss nmos_rvt l=20n nfin=16 $ 16 units
Nsw4_p trim en4_b cap4 vdd pmos_rvt l=20n nfin=16 $ passes the top of the swing
Cbank4 cap4 vss {0.96f*cap_scale}
Nsw5_n trim en5 cap5 vss nmos_rvt l=20n nfin=32 $ 32 units
Nsw5_p trim en5_b cap5 vdd pmos_rvt l=20n nfin=32 $ passes the top of the swing
Cbank5 cap5 vss {1.92f*cap_scale}

* fixed copy at code 32, bit 5 on
Nfixed_sw0_n fixed vss fixed_cap0 vss nmos_rvt l=20n nfin=1 $ as in the trim bank
Nfixed_sw0_p fixed vdd fixed_cap0 vdd pmos_rvt l=20n nfin=1 $ as in the trim bank
Cfixed_bank0 fixed_cap0 vss {0.06f*cap_scale}
Nfixed_sw1_n fixed vss fixed_cap1 vss nmos_rvt l=20n nfin=2 $ as in the trim bank
Nfixed_sw1_p fixed vdd fixed_cap1 vdd pmos_rvt l=20n nfin=2 $ as in the trim bank
Cfixed_bank1 fixed_cap1 vss {0.12f*cap_scale}
Nfixed_sw2_n fixed vss fixed_cap2 vss nmos_rvt l=20n nfin=4 $ as in the trim bank
Nfixed_sw2_p fixed vdd fixed_cap2 vdd pmos_rvt l=20n nfin=4 $ as in the trim bank
Cfixed_bank2 fixed_cap2 vss {0.24f*cap_scale}
Nfixed_sw3_n fixed vss fixed_cap3 vss nmos_rvt l=20n nfin=8 $ as in the trim bank
Nfixed_sw3_p fixed vdd fixed_cap3 vdd pmos_rvt l=20n nfin=8 $ as in the trim bank
Cfixed_bank3 fixed_cap3 vss {0.48f*cap_scale}
Nfixed_sw4_n fixed vss fixed_cap4 vss nmos_rvt l=20n nfin=16 $ as in the trim bank
Nfixed_sw4_p fixed vdd fixed_cap4 vdd pmos_rvt l=20n nfin=16 $ as in the trim bank
Cfixed_bank4 fixed_cap4 vss {0.96f*cap_scale}
Nfixed_sw5_n fixed vdd fixed_cap5 vss nmos_rvt l=20n nfin=32 $ as in the trim bank
Nfixed_sw5_p fixed vss fixed_cap5 vdd pmos_rvt l=20n nfin=32 $ as in the trim bank
Cfixed_bank5 fixed_cap5 vss {1.92f*cap_scale}

* enable drivers
* The gates pump their channel charge into the enables at the strobe rate, so each bit has its
* own driver, sized with its gate. With 2 fins on bit 5 the step at code 32 fell to 0.17 ps.
Nen0_bn en0_b dtrim0 vss vss nmos_rvt l=20n nfin=1 $ smallest device
Nen0_bp en0_b dtrim0 vdd vdd pmos_rvt l=20n nfin=1 $ smallest device
Nen0_n en0 en0_b vss vss nmos_rvt l=20n nfin=1 $ smallest device
Nen0_p en0 en0_b vdd vdd pmos_rvt l=20n nfin=1 $ smallest device
Nen1_bn en1_b dtrim1 vss vss nmos_rvt l=20n nfin=1 $ smallest device
Nen1_bp en1_b dtrim1 vdd vdd pmos_rvt l=20n nfin=1 $ smallest device
Nen1_n en1 en1_b vss vss nmos_rvt l=20n nfin=1 $ smallest device
Nen1_p en1 en1_b vdd vdd pmos_rvt l=20n nfin=1 $ smallest device
Nen2_bn en2_b dtrim2 vss vss nmos_rvt l=20n nfin=1 $ smallest device
Nen2_bp en2_b dtrim2 vdd vdd pmos_rvt l=20n nfin=1 $ smallest device
Nen2_n en2 en2_b vss vss nmos_rvt l=20n nfin=1 $ smallest device
Nen2_p en2 en2_b vdd vdd pmos_rvt l=20n nfin=1 $ smallest device
Nen3_bn en3_b dtrim3 vss vss nmos_rvt l=20n nfin=2 $ 8 fins of gate on each enable
Nen3_bp en3_b dtrim3 vdd vdd pmos_rvt l=20n nfin=2 $ 8 fins of gate on each enable
Nen3_n en3 en3_b vss vss nmos_rvt l=20n nfin=2 $ 8 fins of gate on each enable
Nen3_p en3 en3_b vdd vdd pmos_rvt l=20n nfin=2 $ 8 fins of gate on each enable
Nen4_bn en4_b dtrim4 vss vss nmos_rvt l=20n nfin=4 $ 16 fins of gate on each enable
Nen4_bp en4_b dtrim4 vdd vdd pmos_rvt l=20n nfin=4 $ 16 fins of gate on each enable
Nen4_n en4 en4_b vss vss nmos_rvt l=20n nfin=4 $ 16 fins of gate on each enable
Nen4_p en4 en4_b vdd vdd pmos_rvt l=20n nfin=4 $ 16 fins of gate on each enable
Nen5_bn en5_b dtrim5 vss vss nmos_rvt l=20n nfin=8 $ 32 fins of gate on each enable
Nen5_bp en5_b dtrim5 vdd vdd pmos_rvt l=20n nfin=8 $ 32 fins of gate on each enable
Nen5_n en5 en5_b vss vss nmos_rvt l=20n nfin=8 $ 32 fins of gate on each enable
Nen5_p en5 en5_b vdd vdd pmos_rvt l=20n nfin=8 $ 32 fins of gate on each enable

* edge buffers
Nreset_edge_n reset_edge trim vss vss nmos_rvt l=20n nfin=4 $ sharpens the slow edge of trim for the 8-fin stack
Nreset_edge_p reset_edge trim vdd vdd pmos_rvt l=20n nfin=4 $ same as the n device
Nset_edge_n set_edge fixed vss vss nmos_rvt l=20n nfin=4 $ same as the reset side
Nset_edge_p set_edge fixed vdd vdd pmos_rvt l=20n nfin=4 $ same as the reset side

* pulse width
* Three minimum inverters end each pulse about 20 ps after it starts at ss, well inside the 40 ps
* or more between a set and a reset.
Nreset_delay1_n reset_delay1 reset_edge vss vss nmos_rvt l=20n nfin=1
Nreset_delay1_p reset_delay1 reset_edge vdd vdd pmos_rvt l=20n nfin=1
Nreset_delay2_n reset_delay2 reset_delay1 vss vss nmos_rvt l=20n nfin=1
Nreset_delay2_p reset_delay2 reset_delay1 vdd vdd pmos_rvt l=20n nfin=1
Nreset_end_n reset_end reset_delay2 vss vss nmos_rvt l=20n nfin=1
Nreset_end_p reset_end reset_delay2 vdd vdd pmos_rvt l=20n nfin=1
Nset_delay1_n set_delay1 set_edge vss vss nmos_rvt l=20n nfin=1
Nset_delay1_p set_delay1 set_edge vdd vdd pmos_rvt l=20n nfin=1
Nset_delay2_n set_delay2 set_delay1 vss vss nmos_rvt l=20n nfin=1
Nset_delay2_p set_delay2 set_delay1 vdd vdd pmos_rvt l=20n nfin=1
Nset_end_n set_end set_delay2 vss vss nmos_rvt l=20n nfin=1
Nset_end_p set_end set_delay2 vdd vdd pmos_rvt l=20n nfin=1

* set and reset stacks
* reset_edge falls and set_edge rises with their pad edges, and the _end gates close each stack a
* pulse width later. The _end devices sit next to the held node, so the far edges of the paths
* (the pad's falling edges) couple only into the closed stack's inner node and leave the duty alone.
Nreset_end hold reset_end reset_mid vdd pmos_rvt l=20n nfin=8 $ flips hold within the pulse at ss
Nreset_edge reset_mid reset_edge vdd vdd pmos_rvt l=20n nfin=8 $ same as its series partner
Nset_end hold set_end set_mid vss nmos_rvt l=20n nfin=6 $ flips hold within the pulse at ss, as fast as the reset stack
Nset_edge set_mid set_edge vss vss nmos_rvt l=20n nfin=6 $ same as its series partner

* keeper
* There is no reset. hold keeps its level through idle, and the first rising edge of in_t resets it.
Nkeep_n hold out vss vss nmos_sram l=20n nfin=1 $ weakest device, holds the state between pulses and through idle
Nkeep_p hold out vdd vdd pmos_sram l=20n nfin=1 $ weakest device, holds the state between pulses and through idle

* output
Nout_n out hold vss vss nmos_rvt l=20n nfin=3 $ drives the input of rx_delay and its wire
Nout_p out hold vdd vdd pmos_rvt l=20n nfin=3 $ same as the n device

* wire loads
Ct0 t0 vss {0.15f*wire_scale*cap_scale}
Cc0 c0 vss {0.15f*wire_scale*cap_scale}
Ctrim trim vss {0.15f*wire_scale*cap_scale}
Cfixed fixed vss {0.15f*wire_scale*cap_scale}
Ccap0 cap0 vss {0.15f*wire_scale*cap_scale}
Ccap1 cap1 vss {0.15f*wire_scale*cap_scale*2}
Ccap2 cap2 vss {0.15f*wire_scale*cap_scale*4}
Ccap3 cap3 vss {0.15f*wire_scale*cap_scale*8}
Ccap4 cap4 vss {0.15f*wire_scale*cap_scale*16}
Ccap5 cap5 vss {0.15f*wire_scale*cap_scale*32}
Cfixed_cap0 fixed_cap0 vss {0.15f*wire_scale*cap_scale}
Cfixed_cap1 fixed_cap1 vss {0.15f*wire_scale*cap_scale*2}
Cfixed_cap2 fixed_cap2 vss {0.15f*wire_scale*cap_scale*4}
Cfixed_cap3 fixed_cap3 vss {0.15f*wire_scale*cap_scale*8}
Cfixed_cap4 fixed_cap4 vss {0.15f*wire_scale*cap_scale*16}
Cfixed_cap5 fixed_cap5 vss {0.15f*wire_scale*cap_scale*32}
Cen0_b en0_b vss {0.15f*wire_scale*cap_scale}
Cen1_b en1_b vss {0.15f*wire_scale*cap_scale}
Cen2_b en2_b vss {0.15f*wire_scale*cap_scale}
Cen3_b en3_b vss {0.15f*wire_scale*cap_scale}
Cen4_b en4_b vss {0.15f*wire_scale*cap_scale}
Cen5_b en5_b vss {0.15f*wire_scale*cap_scale}
Cen0 en0 vss {0.15f*wire_scale*cap_scale}
Cen1 en1 vss {0.15f*wire_scale*cap_scale}
Cen2 en2 vss {0.15f*wire_scale*cap_scale}
Cen3 en3 vss {0.15f*wire_scale*cap_scale}
Cen4 en4 vss {0.15f*wire_scale*cap_scale}
Cen5 en5 vss {0.15f*wire_scale*cap_scale}
Creset_edge reset_edge vss {0.15f*wire_scale*cap_scale}
Creset_delay1 reset_delay1 vss {0.15f*wire_scale*cap_scale}
Creset_delay2 reset_delay2 vss {0.15f*wire_scale*cap_scale}
Creset_end reset_end vss {0.15f*wire_scale*cap_scale}
Creset_mid reset_mid vss {0.15f*wire_scale*cap_scale}
Cset_edge set_edge vss {0.15f*wire_scale*cap_scale}
Cset_delay1 set_delay1 vss {0.15f*wire_scale*cap_scale}
Cset_delay2 set_delay2 vss {0.15f*wire_scale*cap_scale}
Cset_end set_end vss {0.15f*wire_scale*cap_scale}
Cset_mid set_mid vss {0.15f*wire_scale*cap_scale}
Chold hold vss {0.15f*wire_scale*cap_scale}
Cout out vss {0.15f*wire_scale*cap_scale}
.ends rx_strobe_merge
