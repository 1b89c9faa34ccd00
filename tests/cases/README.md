# Test cases

Inputs written by the project for its own tests.

| File | Contents |
|---|---|
| tuning_tt.csv, tuning_ss.csv, tuning_ff.csv | Tuning curves of the eight bands (band, vd, f_hz), copied unchanged from the vco bench's tuning.csv (`signoff sim signoff/qpll.toml vco --corner tt`, and ss, ff, schematic, 2026-12-20). The logic bench closes the controller's loops around these curves. |
| phase_error_tt.csv | Phase error at the detector's clocks (time_s, error_s) of a loop settling run at tt (`signoff sim signoff/qpll.toml loop --corner tt`, schematic, 2026-12-20), for the model comparison's tests; doc/notes/model.md says how it was cut from the run's waves |
| vco_gains_differential.sp, vco_gains_common_mode.sp | The differential and common-mode decks that vcobench.gains wrote for band 4 on commit 64e6957, before the line offsets, with the project's root written as ROOT, the header as header.spice and the netlist as netlist.spice. Without an offset the bench must still write them as they are. |
| wrdata_*.txt | Good and damaged ngspice wrdata files for the table reader |
| rc_step.sp, failed_measure.sp, unknown_subckt.sp, quit_code.sp | Small decks for the ngspice runner: a known RC step, a failed measure, an unknown subcircuit, a non-zero quit code |
