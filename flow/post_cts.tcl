# Repair after the clock tree

# The logic misses setup by several word-clock periods, where a repair iteration took about
# 18 s and gained a few picoseconds, so only hold is repaired here. Setup repair belongs here
# again once the slack is within its reach.
set ::clock_tree_built 1
estimate_parasitics -placement
repair_timing_helper -hold

# legalise what the repair moved
detailed_placement
check_placement -verbose
