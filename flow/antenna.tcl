# Antenna repair after global routing

# The stock repair here takes no ratio margin, so the detailed router's own wires left nets over
# the ratio, and each repair pass after routing repeated the pin access of every instance. Repair
# against the ratio less a margin instead, while diodes still cost only a global reroute.
repair_antennas -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT) \
  -ratio_margin $::env(DQ_ANTENNA_RATIO_MARGIN)
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
