# Port budgets follow the built tree, so the SDC is read again before timing repair
set ::clock_tree_built 1
read_sdc $::env(BROLANE_SDC)

# Setup repair is bounded, because it can spend many minutes without moving the worst slack
repair_timing_helper -setup -max_iterations 100
repair_timing_helper -hold
detailed_placement
