# Timing repair on the built tree

source $::env(EGGWAKE_FLOW)/tie_padding.tcl

# Repair setup and hold at both corners with propagated clocks
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
