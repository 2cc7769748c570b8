# Setup timing after global routing, one Liberty corner at a time, with global-route parasitics
define_corners slow fast
foreach lib $::env(WC_NLDM_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(BC_NLDM_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/5_1_grt.odb
source $::env(PLATFORM_DIR)/setRC.tcl
estimate_parasitics -global_routing

set ::clock_tree_built 1
read_sdc $::env(BROLANE_SDC)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format end -group_path_count 1 \
    > $::env(REPORTS_DIR)/brolane_grt_setup_${corner}.rpt
}
