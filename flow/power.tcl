set results $::env(QPLL_RESULTS)

# ROUTED DESIGN AT THE TYPICAL LIBERTY CORNER
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(QPLL_SDC)
set_propagated_clock [all_clocks]

# VECTORLESS ACTIVITY
# The clocks toggle at the SDC's periods, so fb counts at 117.6 MHz where lock gives 100 MHz.
# Data inputs toggle on one clock edge in ten, and the registers' activity is propagated from
# them, so the figure is an estimate without vectors.
set_power_activity -input -activity 0.1

puts "==== power tt"
report_power -digits 4
puts "==== end tt"
