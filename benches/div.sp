div bench: divide ratio of the divider level from a divbuf-like CML source
.include $ROOT/spice/divider.spice

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 {vdd}
vreset rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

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
.csparam tstop={50n}
.csparam tsettle={20n}
.csparam vhalf={vdd/2}
.options method=trap

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep

* EDGE FLAGS
* Edges are counted on samples with vector arithmetic rather than meas, because meas
* prints a line for every result and those lines would read as figures.
let samples = length(time)
let last = samples - 1
let before = samples - 2
let fb_high = v(fb) gt vhalf
let in_high = (v(inp) - v(inn)) gt 0
let late = time[1,$&last] gt tsettle
let fb_rise = (fb_high[1,$&last] gt fb_high[0,$&before]) * late
let in_rise = (in_high[1,$&last] gt in_high[0,$&before]) * late

* INPUT EDGES IN THE FIRST FB PERIOD AFTER START-UP
* avg() is a running mean, so avg times the sample number is a running sum.
let count = vector(last) + 1
let fb_count = floor(avg(fb_rise) * count + 0.5)
let in_period = fb_count eq 1
let edges = floor(mean(in_rise * in_period) * last + 0.5)
if vecmax(fb_count) < 2
  echo div bench failed: fewer than two fb edges after start-up
  quit 1
end
echo ratio = $&edges
.endc
.end
