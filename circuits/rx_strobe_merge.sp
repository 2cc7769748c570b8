* rx_strobe_merge: strobe clock set by rising edges of in_c and reset by rising edges of in_t, with a duty trim on the reset path

.subckt rx_strobe_merge in_t in_c dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 out vdd vss

* inputs
Nin_t_n t0 in_t vss vss nmos_rvt l=20n nfin=2 $ light load on the front end
Nin_t_p t0 in_t vdd vdd pmos_rvt l=20n nfin=2 $ light load on the front end
* The pass gate is always on and stands in for the inverter on in_t, so both chains start alike.
Nin_c_n c0 vdd in_c vss nmos_rvt l=20n nfin=2 $ same size as the inverter on in_t
Nin_c_p c0 vss in_c vdd pmos_rvt l=20n nfin=2 $ same size as the inverter on in_t

* trim chain on the reset path
* The drive per stage and the 1-fin unit load give 0.9 ps a code at ss.
Ntrim1_n trim1 t0 vss vss nmos_rvt l=20n nfin=3
Ntrim1_p trim1 t0 vdd vdd pmos_rvt l=20n nfin=3
Ntrim2_n trim2 trim1 vss vss nmos_rvt l=20n nfin=3
Ntrim2_p trim2 trim1 vdd vdd pmos_rvt l=20n nfin=3
Ntrim3_n trim3 trim2 vss vss nmos_rvt l=20n nfin=3
Ntrim3_p trim3 trim2 vdd vdd pmos_rvt l=20n nfin=3
Ntrim4_n trim4 trim3 vss vss nmos_rvt l=20n nfin=3
Ntrim4_p trim4 trim3 vdd vdd pmos_rvt l=20n nfin=3

* fixed chain on the set path, a copy of the trim chain
Nfixed1_n fixed1 c0 vss vss nmos_rvt l=20n nfin=3
Nfixed1_p fixed1 c0 vdd vdd pmos_rvt l=20n nfin=3
Nfixed2_n fixed2 fixed1 vss vss nmos_rvt l=20n nfin=3
Nfixed2_p fixed2 fixed1 vdd vdd pmos_rvt l=20n nfin=3
Nfixed3_n fixed3 fixed2 vss vss nmos_rvt l=20n nfin=3
Nfixed3_p fixed3 fixed2 vdd vdd pmos_rvt l=20n nfin=3
Nfixed4_n fixed4 fixed3 vss vss nmos_rvt l=20n nfin=3
Nfixed4_p fixed4 fixed3 vdd vdd pmos_rvt l=20n nfin=3

* trim loads
* Each load is a PMOS gate on a chain node with source and drain on its enable, as in rx_delay.
* Bit b puts 2^b fins on every one of the four nodes, so all bits share one layout and the
* steps stay even across the carries. Two nodes rise and two fall, so both edges see the same load.
Nload1_0 en0 trim1 en0 vdd pmos_slvt l=20n nfin=1
Nload1_1 en1 trim1 en1 vdd pmos_slvt l=20n nfin=2
Nload1_2 en2 trim1 en2 vdd pmos_slvt l=20n nfin=4
Nload1_3 en3 trim1 en3 vdd pmos_slvt l=20n nfin=8
Nload1_4 en4 trim1 en4 vdd pmos_slvt l=20n nfin=16
Nload2_0 en0 trim2 en0 vdd pmos_slvt l=20n nfin=1
Nload2_1 en1 trim2 en1 vdd pmos_slvt l=20n nfin=2
Nload2_2 en2 trim2 en2 vdd pmos_slvt l=20n nfin=4
Nload2_3 en3 trim2 en3 vdd pmos_slvt l=20n nfin=8
Nload2_4 en4 trim2 en4 vdd pmos_slvt l=20n nfin=16
Nload3_0 en0 trim3 en0 vdd pmos_slvt l=20n nfin=1
Nload3_1 en1 trim3 en1 vdd pmos_slvt l=20n nfin=2
Nload3_2 en2 trim3 en2 vdd pmos_slvt l=20n nfin=4
Nload3_3 en3 trim3 en3 vdd pmos_slvt l=20n nfin=8
Nload3_4 en4 trim3 en4 vdd pmos_slvt l=20n nfin=16
Nload4_0 en0 trim4 en0 vdd pmos_slvt l=20n nfin=1
Nload4_1 en1 trim4 en1 vdd pmos_slvt l=20n nfin=2
Nload4_2 en2 trim4 en2 vdd pmos_slvt l=20n nfin=4
Nload4_3 en3 trim4 en3 vdd pmos_slvt l=20n nfin=8
Nload4_4 en4 trim4 en4 vdd pmos_slvt l=20n nfin=16

* fixed loads, the trim chain's load at code 16
Nfixed_on1 vdd fixed1 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off1 vss fixed1 vss vdd pmos_slvt l=20n nfin=15
Nfixed_on2 vdd fixed2 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off2 vss fixed2 vss vdd pmos_slvt l=20n nfin=15
Nfixed_on3 vdd fixed3 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off3 vss fixed3 vss vdd pmos_slvt l=20n nfin=15
Nfixed_on4 vdd fixed4 vdd vdd pmos_slvt l=20n nfin=16
Nfixed_off4 vss fixed4 vss vdd pmos_slvt l=20n nfin=15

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
Nen4_n en4 en4_b vss vss nmos_rvt l=20n nfin=4 $ 16 fins of load on each of four nodes
Nen4_p en4 en4_b vdd vdd pmos_rvt l=20n nfin=4 $ 16 fins of load on each of four nodes

* edge buffers
* Two fins give the stack gates a sharp edge. Driven from a loaded chain node, the slow edge let
* the keeper fight the stack and bent the trim.
Nreset_buf_n reset_buf trim4 vss vss nmos_rvt l=20n nfin=2
Nreset_buf_p reset_buf trim4 vdd vdd pmos_rvt l=20n nfin=2
Nreset_edge_n reset_edge reset_buf vss vss nmos_rvt l=20n nfin=2
Nreset_edge_p reset_edge reset_buf vdd vdd pmos_rvt l=20n nfin=2
Nset_buf_n set_buf fixed4 vss vss nmos_rvt l=20n nfin=2
Nset_buf_p set_buf fixed4 vdd vdd pmos_rvt l=20n nfin=2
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
Cfixed1 fixed1 vss {0.15f*wire_scale*cap_scale}
Cfixed2 fixed2 vss {0.15f*wire_scale*cap_scale}
Cfixed3 fixed3 vss {0.15f*wire_scale*cap_scale}
Cfixed4 fixed4 vss {0.15f*wire_scale*cap_scale}
Cen0_b en0_b vss {0.15f*wire_scale*cap_scale}
Cen1_b en1_b vss {0.15f*wire_scale*cap_scale}
Cen2_b en2_b vss {0.15f*wire_scale*cap_scale}
Cen3_b en3_b vss {0.15f*wire_scale*cap_scale}
Cen4_b en4_b vss {0.15f*wire_scale*cap_scale}
Cen0 en0 vss {0.15f*wire_scale*cap_scale}
Cen1 en1 vss {0.15f*wire_scale*cap_scale}
Cen2 en2 vss {0.15f*wire_scale*cap_scale}
Cen3 en3 vss {0.15f*wire_scale*cap_scale}
Cen4 en4 vss {0.15f*wire_scale*cap_scale}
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
