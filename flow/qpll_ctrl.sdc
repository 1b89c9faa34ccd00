source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name ref_clk -period 10 [get_ports ref_clk]

# fb runs at 100 MHz in lock and up to the top of band 7 over 32 (3.59 GHz at ff) while a band is
# searched. The period carries 5% above that.
create_clock -name fb -period 8.5 [get_ports fb]

# refmon raises ref_lost about 30 ns after the last reference edge, so only while the reference
# is stopped, and releases it about 1 ns after the first edge back. It clocks the gap flag and the
# ref_lost half of lol. It is timed in step with ref_clk, which gives its paths into and out of
# the reference domain a bound of one reference period.
create_clock -name ref_lost -period 10 -waveform {0 1} [get_ports ref_lost]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# PORT ENVIRONMENT
set clock_ports [get_ports {ref_clk fb ref_lost}]
set data_inputs [get_ports {en standby reg_addr* reg_wdata* reg_we}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $clock_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.02 [all_outputs]

# PORT DELAYS
# The register bus comes from logic on the same reference, which leaves up to 3 ns of the
# period to its flops and wiring, and never less than 0.1 ns. The outputs drive the
# analog blocks' code and enable inputs and the chip's status logic, both of which are given
# 3 ns of setup and no hold requirement. en and standby are asynchronous and get the same
# delays only so that their paths have a start point.
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 3.0 $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# CROSSINGS
# Each of these ends on the first stage of a qpll_sync synchroniser (the reset synchroniser for
# en). Hold is not checked and setup is replaced by a bound on the wire and gate delay alone.
# The fb count is Gray coded, so its bits must arrive within one fb period of each other.
set_max_delay -ignore_clock_latency 8.5 -from [get_clocks fb] -to [get_pins {fb_sync_stage.first*/D}]
set_false_path -hold -from [get_clocks fb] -to [get_pins {fb_sync_stage.first*/D}]

set_max_delay -ignore_clock_latency 10 -from [get_clocks ref_lost] -to [get_pins {gap_sync_stage.first*/D}]
set_false_path -hold -from [get_clocks ref_lost] -to [get_pins {gap_sync_stage.first*/D}]

set_max_delay -ignore_clock_latency 10 -from [get_ports standby] -to [get_pins {standby_sync_stage.first*/D}]
set_false_path -hold -from [get_ports standby] -to [get_pins {standby_sync_stage.first*/D}]

# en clears every register at once and is released through the reset synchroniser. Its other
# paths end on the clears of the two flops clocked by ref_lost.
set_max_delay -ignore_clock_latency 10 -from [get_ports en]
set_false_path -hold -from [get_ports en]

# The fb counter shares the synchronised reset. The reset is released while div_rst_n still holds
# the divider, so fb has no edge near the release, and the recovery check against an fb edge is
# replaced by a bound of one reference period.
set_max_delay -ignore_clock_latency 10 -from [get_pins {reset_sync.rst_n*/CLK}] -to [get_clocks fb]
set_false_path -hold -from [get_pins {reset_sync.rst_n*/CLK}] -to [get_clocks fb]

# lock is cleared while ref_lost is high. ref_lost falls about 1 ns after a reference edge, which
# can lie inside the flop's removal window once the tree's latency is added. The flop's D is low
# then, because the gap flag is still set, so the release leaves lock low either way. Only the
# removal check is dropped and recovery is still timed.
set_false_path -hold -from [get_clocks ref_lost] -to [get_pins {lock$*/RESET_B}]

# ref_lost also forces pfd_rst through one gate. It rises only while the reference is stopped,
# so its hold check against a reference edge at the detector is dropped, and its setup is still timed.
set_false_path -hold -from [get_clocks ref_lost] -to [get_ports pfd_rst]
