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

# endpoints that no check reaches, between markers so that an empty list still reads
set stream [open $report a]
puts $stream "unconstrained endpoints begin"
close $stream
check_setup -verbose -unconstrained_endpoints >> $report
set stream [open $report a]
puts $stream "unconstrained endpoints end"
close $stream

# crossings from rclk, for the record
report_checks -path_delay max -digits 4 -from [get_clocks rclk] -to [get_clocks {clk250 clk62}] \
  -group_path_count 5 -format end >> $report

# constraints as applied, derate included
write_sdc $::env(SDC_OUT)

# driver code steps against 2 ns from the clk62 edge
# The step condition holds the pin high for two UI after the clk62 edge at clk250_i, which is
# where the serialiser's phases are timed from, so the code register's clock latency counts.
# The limit is taken against the next clk250 edge, because an output delay against clk62 adds
# the clock gate's source latency to the required time. It replaces the register bus's output
# delay only after the reports above and the written constraints are done, so neither sees it.
set zq_steps [get_pins -quiet {u_zq_update.code_o*/CLK}]
if {[llength $zq_steps] != 6} {
  error "sta: expected the six clock pins of u_zq_update.code_o, found [llength $zq_steps]"
}
set_output_delay -max 2 -clock clk250 [get_ports zq_code_o*]
set zq_paths [find_timing_paths -from $zq_steps -to [get_ports zq_code_o*] -path_delay max \
  -sort_by_slack]
if {[llength $zq_paths] == 0} {
  error "sta: no timed path from u_zq_update.code_o to zq_code_o"
}
set stream [open $report a]
puts $stream [format "zq_code_o slack max %.4f" [get_property [lindex $zq_paths 0] slack]]
close $stream
report_checks -from $zq_steps -to [get_ports zq_code_o*] -path_delay max -digits 4 >> $report
