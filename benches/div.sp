div bench: divide ratio and first fb period of the divider level from a divbuf-like CML source
.include $ROOT/spice/divider.spice

* SUPPLY AND CONTROLS
* rst_n is released on a rising zero crossing of the input at both frequencies, half an input
* period from the falling edges that clock the first stage.
.param trelease=10n
vsupply vdd 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 {vdd}
vreset rst_n 0 pwl(0 0 {trelease-50p} 0 {trelease+50p} {vdd})

* BIAS CURRENTS
ibias1 vbias ib_div1 50u
ibias2 vbias ib_div2 50u
ibias3 vbias ib_div3 50u

* DIVBUF STAND-IN
* Lowest common mode and smallest swing of divbuf (0.6 Vppd) behind its 500 ohm output resistance.
.param vcm_in={vdd-0.45} amp_in=0.15
vsourcep sourcep 0 sin({vcm_in} {amp_in} {fin})
vsourcen sourcen 0 sin({vcm_in} {-amp_in} {fin})
rsourcep sourcep inp 500
rsourcen sourcen inn 500

* DEVICE UNDER TEST
xdiv vdd 0 en rst_n inp inn fb ib_div1 ib_div2 ib_div3 divider
xdetector fb 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_2

* TIMING
.csparam tstep={1/(50*fin)}
.csparam tstop={40n}
.csparam vhalf={vdd/2}
.options method=trap

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep

* EDGE FLAGS
* Edges are found on samples with vector arithmetic rather than meas, because meas prints a
* line for every result and those lines would read as figures. Each flag marks the first
* sample past a crossing.
let samples = length(time)
let last = samples - 1
let before = samples - 2
let count = vector(last) + 1
let sample_time = time[1,$&last]

let high_reset = v(rst_n) gt vhalf
let high_fb = v(fb) gt vhalf
let high_div32 = v(xdiv.xoutput.div32) gt vhalf
let high_div16 = v(xdiv.div16) gt vhalf
let high_div8 = v(xdiv.div8) gt vhalf
let high_div4 = v(xdiv.div4) gt vhalf
let high_div4_cml = (v(xdiv.div4p) - v(xdiv.div4n)) gt 0
let high_div2_cml = (v(xdiv.div2p) - v(xdiv.div2n)) gt 0
let high_in = (v(inp) - v(inn)) gt 0

foreach node reset fb div32 div16 div8 div4 div4_cml in
  let high = high_$node
  let rise_$node = high[1,$&last] gt high[0,$&before]
end
foreach node div8 div2_cml in
  let high = high_$node
  let fall_$node = high[0,$&before] gt high[1,$&last]
end

* RELEASE AND THE FIRST TWO FB RISES
* avg() is a running mean, so avg times the sample number is a running sum.
let release = mean(sample_time * rise_reset) * last
let after_release = sample_time gt release
let fb_count = floor(avg(rise_fb * after_release) * count + 0.5)
if vecmax(fb_count) < 2
  echo div bench failed: fewer than two fb rises after the release
  quit 1
end
let first_rise = mean(sample_time * rise_fb * after_release * (fb_count eq 1)) * last
let second_rise = mean(sample_time * rise_fb * after_release * (fb_count eq 2)) * last

* INPUT EDGES IN THE FIRST FB PERIOD
let in_period = (sample_time gt first_rise) * (sample_time le second_rise)
let edges = floor(mean(rise_in * in_period) * last + 0.5)
echo ratio = $&edges

* INPUT EDGE THAT STARTS THE FIRST FB RISE
* Each stage toggles well within its own clock period, so the edge that caused a stage's output
* edge is the last clock edge at or before it. The first stage changes state on falling input
* edges, the second stage on falling edges of div2, and stage 4 on falling edges of div8.
let cause = first_rise
let lost = 0
foreach edge rise_div32 rise_div16 fall_div8 rise_div4 rise_div4_cml fall_div2_cml fall_in
  let edge_count = floor(avg($edge) * count + 0.5)
  let index = floor(mean($edge * (sample_time le cause)) * last + 0.5)
  if index < 1
    let lost = 1
  end
  let cause = mean(sample_time * $edge * (edge_count eq index)) * last
end
* A broken chain leaves first_cycles unprinted, so that the ratio still stands alone.
if lost > 0
  echo div bench: a stage edge has no clock edge before it, no first_cycles
else
  let first_edges = floor(mean(fall_in * after_release * (sample_time le cause)) * last + 0.5)
  echo first_cycles = $&first_edges
end
.endc
.end
