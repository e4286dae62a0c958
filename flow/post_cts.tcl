# Repair after the clock tree

# The design may miss setup by far more than a repair can recover, so each repair is bounded
# by passes rather than left to chase the worst path.
set ::clock_tree_built 1
estimate_parasitics -placement
repair_timing_helper -setup -max_passes $::env(FLOW_REPAIR_PASSES)
repair_timing_helper -hold -max_passes $::env(FLOW_REPAIR_PASSES)

# legalise what the repair moved
detailed_placement
check_placement -verbose
