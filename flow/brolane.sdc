# brolane_logic constraints, in ps and fF as the ASAP7 libraries are
current_design brolane_logic

# Clocks
set byte_period 500
set word_period 1000
set pclk_period 4000

create_clock -name tx_clk -period $byte_period [get_ports tx_clk_i]
create_clock -name rx_clk -period $byte_period [get_ports rx_clk_i]
create_clock -name pclk -period $pclk_period [get_ports pclk_i]

# Each word clock comes from a divider outside the block and rises with every other rising edge
# of its byte clock, so it is a clock of twice the period at its own port, with the same origin.
# The byte-to-word paths are then timed as synchronous, 500 ps either way. A generated clock would
# say the same, but no path inside the block leads from the byte clock's port to the word clock's,
# and OpenSTA's check_setup flags such a generated clock (STA-1062). Each word clock gets a tree of
# its own, so the skew between the two trees lands on the byte-to-word paths.
create_clock -name tx_word_clk -period $word_period [get_ports tx_word_clk_i]
create_clock -name rx_word_clk -period $word_period [get_ports rx_word_clk_i]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_clock_transition 20 [all_clocks]

# Five percent on every cell, net and check, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The transmit and receive pairs never meet: rx_clk comes from the received strobe, and the two
# sides only talk through pclk
set_clock_groups -asynchronous -name lanes \
  -group [get_clocks {tx_clk tx_word_clk}] -group [get_clocks {rx_clk rx_word_clk}]

# Crossings between pclk and the lane clocks go through two-flop synchronisers or the handshake
# of brolane_sync_bus, whose holding register is stable from the request until the destination
# has seen it through two flops. Each crossing is bounded to one period of the destination clock,
# counted without clock latency, and its hold check is dropped, which means nothing between
# unrelated clocks.
foreach {clock period} [list tx_clk $byte_period rx_clk $byte_period \
    tx_word_clk $word_period rx_word_clk $word_period] {
  set_max_delay $period -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks $clock]
  set_false_path -hold -from [get_clocks pclk] -to [get_clocks $clock]
  set_max_delay $pclk_period -ignore_clock_latency -from [get_clocks $clock] -to [get_clocks pclk]
  set_false_path -hold -from [get_clocks $clock] -to [get_clocks pclk]
}

# rst_ni reaches the lane clocks only through the reset synchronisers, which assert
# asynchronously and release on their own clock
set_false_path -from [get_ports rst_ni] -to [get_clocks {tx_clk tx_word_clk rx_clk rx_word_clk}]

# Drive and load at the ports
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# Port budgets count from the mean clock arrival at the registers, as the blocks on the other
# side are clocked from the same roots; before the tree is built they count from the clock
source /opt/signoff/sdc.tcl
set at_pclk [at_mean_arrival pclk]
set at_tx [at_mean_arrival tx_clk]
set at_tx_word [at_mean_arrival tx_word_clk]
set at_rx [at_mean_arrival rx_clk]
set at_rx_word [at_mean_arrival rx_word_clk]

# APB and the analog controls on pclk. The delay line, merge trim and driver codes only move
# while the lanes are idle or between training steps, but they are still held to a cycle.
set pclk_inputs [get_ports {rst_ni psel_i penable_i pwrite_i paddr_i* pwdata_i* zq_cmp_i}]
set_input_delay {*}$at_pclk -max 1600 $pclk_inputs
set_input_delay {*}$at_pclk -min 0 $pclk_inputs
set pclk_outputs [get_ports {prdata_o* pready_o pslverr_o rx_rst_o delay_code_o* delay_en_o*
  dtrim_o* drv_pu_code_o* drv_pd_code_o* zq_cmp_short_o zq_cmp_sel_o zq_cmp_clk_o zq_os_code_o*
  zq_pu_code_o* zq_pd_code_o*}]
set_output_delay {*}$at_pclk -max 1600 $pclk_outputs
set_output_delay {*}$at_pclk -min 0 $pclk_outputs

# Serial bytes go to the 8:4 latch muxes and come from the 1:4 demux flops, both clocked from
# the same 2 GHz clocks a short wire away, so 150 ps of the 500 ps byte period is left outside
set tx_byte_outputs [get_ports {tx_data_o* tx_strobe_t_o* tx_strobe_c_o*}]
set_output_delay {*}$at_tx -max 150 $tx_byte_outputs
set_output_delay {*}$at_tx -min 0 $tx_byte_outputs

set rx_byte_inputs [get_ports rx_data_i*]
set_input_delay {*}$at_rx -max 150 $rx_byte_inputs
set_input_delay {*}$at_rx -min 20 $rx_byte_inputs

# Words come from and go to the core on the 1 GHz word clocks, with the same 30 percent of the
# period left outside
set tx_word_inputs [get_ports tx_word_i*]
set_input_delay {*}$at_tx_word -max 300 $tx_word_inputs
set_input_delay {*}$at_tx_word -min 20 $tx_word_inputs
set tx_word_outputs [get_ports tx_ready_o]
set_output_delay {*}$at_tx_word -max 300 $tx_word_outputs
set_output_delay {*}$at_tx_word -min 0 $tx_word_outputs

set rx_word_outputs [get_ports {rx_word_o* rx_valid_o}]
set_output_delay {*}$at_rx_word -max 300 $rx_word_outputs
set_output_delay {*}$at_rx_word -min 0 $rx_word_outputs
