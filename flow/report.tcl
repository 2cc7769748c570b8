# Sign-off timing of the routed block, one Liberty corner at a time. Both corners are read
# here, whatever corners the flow itself repaired at.
define_corners slow fast
foreach lib $::env(WC_NLDM_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(BC_NLDM_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/5_route.odb
source $::env(PLATFORM_DIR)/setRC.tcl

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/brolane_route.spef
read_spef $::env(RESULTS_DIR)/brolane_route.spef

# The tree is built, so the SDC counts port budgets from the registers' mean clock arrival
set ::clock_tree_built 1
read_sdc $::env(BROLANE_SDC)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    report_checks -scenes $corner -path_delay $delay -format end -group_path_count 1 \
      > $::env(REPORTS_DIR)/brolane_${check}_${corner}.rpt
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 -fields {slew cap} \
      > $::env(REPORTS_DIR)/brolane_${check}_${corner}_paths.rpt
  }
}

# Each word clock has a tree of its own, so the paths between a byte clock and its word clock
# carry the skew between two trees
foreach corner {slow fast} {
  set pairs $::env(REPORTS_DIR)/brolane_pairs_${corner}.rpt
  report_clock_latency -scenes $corner > $pairs
  foreach {from to} {tx_clk tx_word_clk tx_word_clk tx_clk rx_clk rx_word_clk rx_word_clk rx_clk} {
    foreach delay {max min} {
      report_checks -scenes $corner -path_delay $delay -from [get_clocks $from] \
        -to [get_clocks $to] >> $pairs
    }
  }
}

# check_setup writes nothing when every check is clean, so the report is closed with a line of
# its own, which tells an empty result from a missing one
set checks $::env(REPORTS_DIR)/brolane_checks.rpt
check_setup -verbose > $checks
set report [open $checks a]
puts $report "check_setup finished"
close $report

# Instances after placement, by kind
set place_db [odb::dbDatabase_create]
odb::read_db $place_db $::env(RESULTS_DIR)/3_place.odb
set kinds [dict create]
set insts [[[$place_db getChip] getBlock] getInsts]
foreach inst $insts {
  dict incr kinds [[$inst getMaster] getType]
}
set report [open $::env(REPORTS_DIR)/brolane_instances.rpt w]
puts $report "instances [llength $insts]"
dict for {kind count} $kinds {
  puts $report "$kind $count"
}
close $report
odb::dbDatabase_destroy $place_db
