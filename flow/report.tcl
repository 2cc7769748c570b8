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

# check_setup writes nothing when every endpoint is constrained, so the report is closed with
# a line of its own, which tells an empty result from a missing one
set unconstrained $::env(REPORTS_DIR)/brolane_unconstrained.rpt
check_setup -verbose -unconstrained_endpoints > $unconstrained
set report [open $unconstrained a]
puts $report "check_setup finished"
close $report
