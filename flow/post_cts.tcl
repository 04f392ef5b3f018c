# Geosyn calibration logic, repair after the tree

# Read the constraints again with the tree built
# SDC_FILE is unset at this stage, so the path comes under its own name.
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)

# Repair and legalise
repair_timing_helper
detailed_placement
