* rx_strobe_merge: strobe clock set by rising edges of in_c and reset by rising edges of in_t, with a duty trim on the reset path

.subckt rx_strobe_merge in_t in_c dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 out vdd vss

* inputs
Nin_t_n t0 in_t vss vss nmos_rvt l=20n nfin=2 $ light load on the front end
Nin_t_p t0 in_t vdd vdd pmos_rvt l=20n nfin=2 $ light load on the front end
* The pass gate is always on and stands in for the inverter on in_t, so both chains start alike.
Nin_c_n c0 vdd in_c vss nmos_rvt l=20n nfin=2 $ same size as the inverter on in_t
Nin_c_p c0 vss in_c vdd pmos_rvt l=20n nfin=2 $ same size as the inverter on in_t

* trim chain on the reset path
* Eight stages, because a node can take only about 32 fins of load before its edge is too slow
* for the 49 ps low phase of the stretched strobe. Four fins a stage and the 1-fin unit load give
* 0.61 to 0.77 ps a code at ss. With three fins the steps reached 1.02 ps at ss and fell to 0.33 ps
* near code 63, where the loaded nodes no longer settled within the short phase.
Ntrim1_n trim1 t0 vss vss nmos_rvt l=20n nfin=4
Ntrim1_p trim1 t0 vdd vdd pmos_rvt l=20n nfin=4
Ntrim2_n trim2 trim1 vss vss nmos_rvt l=20n nfin=4
Ntrim2_p trim2 trim1 vdd vdd pmos_rvt l=20n nfin=4
Ntrim3_n trim3 trim2 vss vss nmos_rvt l=20n nfin=4
Ntrim3_p trim3 trim2 vdd vdd pmos_rvt l=20n nfin=4
Ntrim4_n trim4 trim3 vss vss nmos_rvt l=20n nfin=4
Ntrim4_p trim4 trim3 vdd vdd pmos_rvt l=20n nfin=4
Ntrim5_n trim5 trim4 vss vss nmos_rvt l=20n nfin=4
Ntrim5_p trim5 trim4 vdd vdd pmos_rvt l=20n nfin=4
Ntrim6_n trim6 trim5 vss vss nmos_rvt l=20n nfin=4
Ntrim6_p trim6 trim5 vdd vdd pmos_rvt l=20n nfin=4
Ntrim7_n trim7 trim6 vss vss nmos_rvt l=20n nfin=4
Ntrim7_p trim7 trim6 vdd vdd pmos_rvt l=20n nfin=4
Ntrim8_n trim8 trim7 vss vss nmos_rvt l=20n nfin=4
Ntrim8_p trim8 trim7 vdd vdd pmos_rvt l=20n nfin=4

* fixed chain on the set path, a copy of the trim chain
Nfixed1_n fixed1 c0 vss vss nmos_rvt l=20n nfin=4
Nfixed1_p fixed1 c0 vdd vdd pmos_rvt l=20n nfin=4
Nfixed2_n fixed2 fixed1 vss vss nmos_rvt l=20n nfin=4
Nfixed2_p fixed2 fixed1 vdd vdd pmos_rvt l=20n nfin=4
Nfixed3_n fixed3 fixed2 vss vss nmos_rvt l=20n nfin=4
Nfixed3_p fixed3 fixed2 vdd vdd pmos_rvt l=20n nfin=4
Nfixed4_n fixed4 fixed3 vss vss nmos_rvt l=20n nfin=4
Nfixed4_p fixed4 fixed3 vdd vdd pmos_rvt l=20n nfin=4
Nfixed5_n fixed5 fixed4 vss vss nmos_rvt l=20n nfin=4
Nfixed5_p fixed5 fixed4 vdd vdd pmos_rvt l=20n nfin=4
Nfixed6_n fixed6 fixed5 vss vss nmos_rvt l=20n nfin=4
Nfixed6_p fixed6 fixed5 vdd vdd pmos_rvt l=20n nfin=4
Nfixed7_n fixed7 fixed6 vss vss nmos_rvt l=20n nfin=4
Nfixed7_p fixed7 fixed6 vdd vdd pmos_rvt l=20n nfin=4
Nfixed8_n fixed8 fixed7 vss vss nmos_rvt l=20n nfin=4
Nfixed8_p fixed8 fixed7 vdd vdd pmos_rvt l=20n nfin=4

* trim loads
* Each load is a PMOS gate on a chain node with source and drain on its enable, as in rx_delay.
* Bit 0 puts one fin on each of nodes 3 to 6, and bit b above it 2^(b-1) fins on every one of the
* eight nodes, so each bit is spread along the chain and the steps stay even across the carries.
* Half the loaded nodes rise and half fall, so both edges see the same load.
Nload1_1 en1 trim1 en1 vdd pmos_slvt l=20n nfin=1
Nload1_2 en2 trim1 en2 vdd pmos_slvt l=20n nfin=2
Nload1_3 en3 trim1 en3 vdd pmos_slvt l=20n nfin=4
Nload1_4 en4 trim1 en4 vdd pmos_slvt l=20n nfin=8
Nload1_5 en5 trim1 en5 vdd pmos_slvt l=20n nfin=16
Nload2_1 en1 trim2 en1 vdd pmos_slvt l=20n nfin=1
Nload2_2 en2 trim2 en2 vdd pmos_slvt l=20n nfin=2
Nload2_3 en3 trim2 en3 vdd pmos_slvt l=20n nfin=4
Nload2_4 en4 trim2 en4 vdd pmos_slvt l=20n nfin=8
Nload2_5 en5 trim2 en5 vdd pmos_slvt l=20n nfin=16
Nload3_0 en0 trim3 en0 vdd pmos_slvt l=20n nfin=1
Nload3_1 en1 trim3 en1 vdd pmos_slvt l=20n nfin=1
Nload3_2 en2 trim3 en2 vdd pmos_slvt l=20n nfin=2
Nload3_3 en3 trim3 en3 vdd pmos_slvt l=20n nfin=4
Nload3_4 en4 trim3 en4 vdd pmos_slvt l=20n nfin=8
Nload3_5 en5 trim3 en5 vdd pmos_slvt l=20n nfin=16
Nload4_0 en0 trim4 en0 vdd pmos_slvt l=20n nfin=1
Nload4_1 en1 trim4 en1 vdd pmos_slvt l=20n nfin=1
Nload4_2 en2 trim4 en2 vdd pmos_slvt l=20n nfin=2
Nload4_3 en3 trim4 en3 vdd pmos_slvt l=20n nfin=4
Nload4_4 en4 trim4 en4 vdd pmos_slvt l=20n nfin=8
Nload4_5 en5 trim4 en5 vdd pmos_slvt l=20n nfin=16
Nload5_0 en0 trim5 en0 vdd pmos_slvt l=20n nfin=1
Nload5_1 en1 trim5 en1 vdd pmos_slvt l=20n nfin=1
Nload5_2 en2 trim5 en2 vdd pmos_slvt l=20n nfin=2
Nload5_3 en3 trim5 en3 vdd pmos_slvt l=20n nfin=4
Nload5_4 en4 trim5 en4 vdd pmos_slvt l=20n nfin=8
Nload5_5 en5 trim5 en5 vdd pmos_slvt l=20n nfin=16
Nload6_0 en0 trim6 en0 vdd pmos_slvt l=20n nfin=1
Nload6_1 en1 trim6 en1 vdd pmos_slvt l=20n nfin=1
Nload6_2 en2 trim6 en2 vdd pmos_slvt l=20n nfin=2
Nload6_3 en3 trim6 en3 vdd pmos_slvt l=20n nfin=4
Nload6_4 en4 trim6 en4 vdd pmos_slvt l=20n nfin=8
Nload6_5 en5 trim6 en5 vdd pmos_slvt l=20n nfin=16
Nload7_1 en1 trim7 en1 vdd pmos_slvt l=20n nfin=1
Nload7_2 en2 trim7 en2 vdd pmos_slvt l=20n nfin=2
Nload7_3 en3 trim7 en3 vdd pmos_slvt l=20n nfin=4
Nload7_4 en4 trim7 en4 vdd pmos_slvt l=20n nfin=8
Nload7_5 en5 trim7 en5 vdd pmos_slvt l=20n nfin=16
Nload8_1 en1 trim8 en1 vdd pmos_slvt l=20n nfin=1
Nload8_2 en2 trim8 en2 vdd pmos_slvt l=20n nfin=2
Nload8_3 en3 trim8 en3 vdd pmos_slvt l=20n nfin=4
Nload8_4 en4 trim8 en4 vdd pmos_slvt l=20n nfin=8
Nload8_5 en5 trim8 en5 vdd pmos_slvt l=20n nfin=16

* fixed loads, the trim chain's load at code 32
Nfixed_on1 vdd fixed1 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off1 vss fixed1 vss vdd pmos_slvt l=20n nfin=15
Nfixed_on2 vdd fixed2 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off2 vss fixed2 vss vdd pmos_slvt l=20n nfin=15
Nfixed_on3 vdd fixed3 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off3 vss fixed3 vss vdd pmos_slvt l=20n nfin=16
Nfixed_on4 vdd fixed4 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off4 vss fixed4 vss vdd pmos_slvt l=20n nfin=16
Nfixed_on5 vdd fixed5 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off5 vss fixed5 vss vdd pmos_slvt l=20n nfin=16
Nfixed_on6 vdd fixed6 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off6 vss fixed6 vss vdd pmos_slvt l=20n nfin=16
Nfixed_on7 vdd fixed7 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off7 vss fixed7 vss vdd pmos_slvt l=20n nfin=15
Nfixed_on8 vdd fixed8 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off8 vss fixed8 vss vdd pmos_slvt l=20n nfin=15

* enable drivers
* The loads pump their channel charge into the enables at the strobe rate, which shrank the
* MSB step when the logic drove them through its own output resistance. Each bit has a driver here.
Nen0_bn en0_b dtrim0 vss vss nmos_rvt l=20n nfin=1
Nen0_bp en0_b dtrim0 vdd vdd pmos_rvt l=20n nfin=1
Nen0_n en0 en0_b vss vss nmos_rvt l=20n nfin=1
Nen0_p en0 en0_b vdd vdd pmos_rvt l=20n nfin=1
Nen1_bn en1_b dtrim1 vss vss nmos_rvt l=20n nfin=1
Nen1_bp en1_b dtrim1 vdd vdd pmos_rvt l=20n nfin=1
Nen1_n en1 en1_b vss vss nmos_rvt l=20n nfin=1
Nen1_p en1 en1_b vdd vdd pmos_rvt l=20n nfin=1
Nen2_bn en2_b dtrim2 vss vss nmos_rvt l=20n nfin=1
Nen2_bp en2_b dtrim2 vdd vdd pmos_rvt l=20n nfin=1
Nen2_n en2 en2_b vss vss nmos_rvt l=20n nfin=1
Nen2_p en2 en2_b vdd vdd pmos_rvt l=20n nfin=1
Nen3_bn en3_b dtrim3 vss vss nmos_rvt l=20n nfin=1
Nen3_bp en3_b dtrim3 vdd vdd pmos_rvt l=20n nfin=1
Nen3_n en3 en3_b vss vss nmos_rvt l=20n nfin=2 $ half the load of bit 4
Nen3_p en3 en3_b vdd vdd pmos_rvt l=20n nfin=2 $ half the load of bit 4
Nen4_bn en4_b dtrim4 vss vss nmos_rvt l=20n nfin=1
Nen4_bp en4_b dtrim4 vdd vdd pmos_rvt l=20n nfin=1
Nen4_n en4 en4_b vss vss nmos_rvt l=20n nfin=4 $ half the load of bit 5
Nen4_p en4 en4_b vdd vdd pmos_rvt l=20n nfin=4 $ half the load of bit 5
Nen5_bn en5_b dtrim5 vss vss nmos_rvt l=20n nfin=2 $ drives the 8-fin inverter below
Nen5_bp en5_b dtrim5 vdd vdd pmos_rvt l=20n nfin=2 $ drives the 8-fin inverter below
Nen5_n en5 en5_b vss vss nmos_rvt l=20n nfin=8 $ 128 fins of load, 16 on each chain node
Nen5_p en5 en5_b vdd vdd pmos_rvt l=20n nfin=8 $ 128 fins of load, 16 on each chain node

* edge buffers
* Two fins give the stack gates a sharp edge. Driven from a loaded chain node, the slow edge let
* the keeper fight the stack and bent the trim.
Nreset_buf_n reset_buf trim8 vss vss nmos_rvt l=20n nfin=2
Nreset_buf_p reset_buf trim8 vdd vdd pmos_rvt l=20n nfin=2
Nreset_edge_n reset_edge reset_buf vss vss nmos_rvt l=20n nfin=2
Nreset_edge_p reset_edge reset_buf vdd vdd pmos_rvt l=20n nfin=2
Nset_buf_n set_buf fixed8 vss vss nmos_rvt l=20n nfin=2
Nset_buf_p set_buf fixed8 vdd vdd pmos_rvt l=20n nfin=2
Nset_edge_n set_edge set_buf vss vss nmos_rvt l=20n nfin=2
Nset_edge_p set_edge set_buf vdd vdd pmos_rvt l=20n nfin=2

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
* pulse width later. The _end devices sit next to the held node, so the far edges of the chains
* (the pad's falling edges) couple only into the closed stack's inner node and leave the duty alone.
Nreset_end hold reset_end reset_mid vdd pmos_rvt l=20n nfin=6 $ flips hold within the pulse at ss
Nreset_edge reset_mid reset_edge vdd vdd pmos_rvt l=20n nfin=6 $ same as its series partner
Nset_end hold set_end set_mid vss nmos_rvt l=20n nfin=4 $ flips hold within the pulse at ss, as fast as the reset stack
Nset_edge set_mid set_edge vss vss nmos_rvt l=20n nfin=4 $ same as its series partner

* keeper
* There is no reset. hold keeps its level through idle, and the first rising edge of in_t resets it.
Nkeep_n hold out vss vss nmos_sram l=20n nfin=1 $ weakest device, holds the state between pulses and through idle
Nkeep_p hold out vdd vdd pmos_sram l=20n nfin=1 $ weakest device, holds the state between pulses and through idle

* output
Nout_n out hold vss vss nmos_rvt l=20n nfin=2 $ drives the 2-fin input of rx_delay
Nout_p out hold vdd vdd pmos_rvt l=20n nfin=2 $ drives the 2-fin input of rx_delay

* wire loads
Ct0 t0 vss {0.15f*wire_scale*cap_scale}
Cc0 c0 vss {0.15f*wire_scale*cap_scale}
Ctrim1 trim1 vss {0.15f*wire_scale*cap_scale}
Ctrim2 trim2 vss {0.15f*wire_scale*cap_scale}
Ctrim3 trim3 vss {0.15f*wire_scale*cap_scale}
Ctrim4 trim4 vss {0.15f*wire_scale*cap_scale}
Ctrim5 trim5 vss {0.15f*wire_scale*cap_scale}
Ctrim6 trim6 vss {0.15f*wire_scale*cap_scale}
Ctrim7 trim7 vss {0.15f*wire_scale*cap_scale}
Ctrim8 trim8 vss {0.15f*wire_scale*cap_scale}
Cfixed1 fixed1 vss {0.15f*wire_scale*cap_scale}
Cfixed2 fixed2 vss {0.15f*wire_scale*cap_scale}
Cfixed3 fixed3 vss {0.15f*wire_scale*cap_scale}
Cfixed4 fixed4 vss {0.15f*wire_scale*cap_scale}
Cfixed5 fixed5 vss {0.15f*wire_scale*cap_scale}
Cfixed6 fixed6 vss {0.15f*wire_scale*cap_scale}
Cfixed7 fixed7 vss {0.15f*wire_scale*cap_scale}
Cfixed8 fixed8 vss {0.15f*wire_scale*cap_scale}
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
Creset_buf reset_buf vss {0.15f*wire_scale*cap_scale}
Creset_edge reset_edge vss {0.15f*wire_scale*cap_scale}
Creset_delay1 reset_delay1 vss {0.15f*wire_scale*cap_scale}
Creset_delay2 reset_delay2 vss {0.15f*wire_scale*cap_scale}
Creset_end reset_end vss {0.15f*wire_scale*cap_scale}
Creset_mid reset_mid vss {0.15f*wire_scale*cap_scale}
Cset_buf set_buf vss {0.15f*wire_scale*cap_scale}
Cset_edge set_edge vss {0.15f*wire_scale*cap_scale}
Cset_delay1 set_delay1 vss {0.15f*wire_scale*cap_scale}
Cset_delay2 set_delay2 vss {0.15f*wire_scale*cap_scale}
Cset_end set_end vss {0.15f*wire_scale*cap_scale}
Cset_mid set_mid vss {0.15f*wire_scale*cap_scale}
Chold hold vss {0.15f*wire_scale*cap_scale}
Cout out vss {0.15f*wire_scale*cap_scale}
.ends rx_strobe_merge
