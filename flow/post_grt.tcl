# Nets within 20% of an antenna limit get diodes now, so that the detailed router's own repair
# finds nothing and the router runs once. Diodes protect the gate whatever route the detailed
# router takes, while a jumper holds only if the router keeps to its guide. route.guide is
# already written at this point and misses the new diodes, but the detailed router takes its
# guides from the database, which repair_antennas updates.
repair_antennas -ratio_margin 20 -diode_only -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
