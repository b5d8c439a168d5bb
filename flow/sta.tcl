# Routed timing at one corner

# load the routed design with one corner's Liberty
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
if {[llength [get_clocks -quiet clk62]] == 0} {
  error "sta: clk62 was not created on the clock gate"
}

# worst paths and slacks
set report $::env(REPORT)
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_tns -digits 4 >> $report
report_checks -path_delay max -digits 4 -fields {slew cap fanout} >> $report
report_checks -path_delay min -digits 4 -fields {slew cap fanout} >> $report

# crossings from rclk, for the record
report_checks -path_delay max -digits 4 -from [get_clocks rclk] -to [get_clocks {clk250 clk62}] \
  -group_path_count 5 -format end >> $report

# constraints as applied, derate included
write_sdc $::env(SDC_OUT)
