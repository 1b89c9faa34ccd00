set corner $::env(QPLL_CORNER)
set results $::env(QPLL_RESULTS)

# ROUTED DESIGN, ONE LIBERTY CORNER
read_liberty $::env(QPLL_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(QPLL_SDC)
set_propagated_clock [all_clocks]

# CONSTRAINTS
puts "==== check_setup $corner"
check_setup -verbose

# SLACK
puts "==== setup $corner"
report_worst_slack -max -digits 4
report_tns -digits 4
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3

puts "==== hold $corner"
report_worst_slack -min -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

puts "==== limits $corner"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# AREA
puts "==== area $corner"
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts [format "die_area_um2 %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
puts [format "core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]

set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_ANTENNACELL ENDCAP}} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "cell_count $cells"
puts [format "cell_area_um2 %.1f" $cell_area]
puts "==== end $corner"
