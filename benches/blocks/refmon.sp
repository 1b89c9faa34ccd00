Reference monitor: detection time and no false alarm
.options method=trap

* SUPPLY AND ENABLE
vsupply vdd_source 0 {vdd}
vsense_supply vdd_source vdd 0
ven en 0 {vdd}

* REFERENCE THROUGH 50 OHM: RUNS, STOPS LOW, RUNS, STOPS HIGH
vref_run ref_run 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vgate gate 0 pwl(0 1 204n 1 204.01n 0 300n 0 300.01n 1 406n 1 406.01n 2)
bref ref_source 0 v=(v(gate) < 0.5 ? 0 : (v(gate) > 1.5 ? {vdd} : v(ref_run)))
rref ref_source ref 50

xdut vdd 0 en ref ref_lost refmon

.control
set num_threads=1
tran 10p 520n 0 10p
let half = v(vdd)[0] / 2
foreach name run_max detect_low detect_high release supply_run
  let $name = 1e99
end
meas tran run_max max v(ref_lost) from=30n to=200n
meas tran detect_low when v(ref_lost)=$&half rise=1 td=200n
meas tran release when v(ref_lost)=$&half fall=1 td=300n
meas tran detect_high when v(ref_lost)=$&half rise=1 td=400n
meas tran supply_run avg i(vsense_supply) from=100n to=200n
let tend = time[length(time) - 1]
if tend < 519e-9
  echo "transient stopped early"
  quit 1
end
foreach name run_max detect_low detect_high release supply_run
  if $name > 1e90
    echo "missing $name"
    quit 1
  end
end
* last rising edges: 195.05 ns before the low stop, 405.05 ns before the high stop
let low_ns = (detect_low - 195.05e-9) * 1e9
let high_ns = (detect_high - 405.05e-9) * 1e9
let release_ns = (release - 305.05e-9) * 1e9
let run_v = run_max
let supply_ua = supply_run * 1e6
echo "refmon_detect_low_ns = $&low_ns"
echo "refmon_detect_high_ns = $&high_ns"
echo "refmon_release_ns = $&release_ns"
echo "refmon_running_max_v = $&run_v"
echo "refmon_supply_ua = $&supply_ua"
quit 0
.endc
.end
