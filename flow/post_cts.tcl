# Timing repair after the clock tree

# The stock repair after the tree is skipped, because SDC_FILE is unset by then. Source the
# constraints from our own path with the tree marked built, so that clocks are propagated.
set ::clock_tree_built 1
source $::env(DQ_SDC)
if {[llength [get_clocks -quiet clk62]] == 0} {
  error "post_cts: clk62 was not created on the clock gate"
}
estimate_parasitics -placement
repair_timing_helper

# legalise what the repair moved
source $::env(DQ_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose
