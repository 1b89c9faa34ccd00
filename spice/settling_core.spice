* Core for the settling run: detector, pump, filter, bias, monitor, both varactor banks and the
* divider's last stage with its fb driver as transistors, around an oscillator and divider that
* follow the tuning curve fitted at the corner. f0, k1 and k2 give the oscillator frequency as
* f0 + k1*vd + k2*vd^2 in the calibrated band, tabulated every 0.1 V from vd = -0.7 to +0.7 V.
* vdd is the corner's supply parameter, and spice/divider.spice must be included first.

.subckt settling_core vdd vss en ref_in pfd_rst band0 band1 band2 icp0 icp1 icp2 hold0 hold1 div_rst_n
+ ref_lost f0=3.2e9 k1=90e6 k2=0

* BIAS AND MONITOR
* The hold level is tied to the trim's code 64.
xbias vdd vss en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3
+ ib_c2c vcm vhi vlo vss vss vss vss vss vss vdd bias
xrefmon vdd vss en ref_in ref_lost refmon

* DETECTOR, PUMP AND FILTER
xpfd vdd vss en pfd_rst ref_in fb up upb dn dnb pfd
xcp vdd vss en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp
xlf vdd vss vctp vctn vcm vhi vlo hold0 hold1 lf

* VARACTOR PORTS
* Both banks load the control lines as in the oscillator. Their tank sides sit at the tank's
* common mode, taken here as vcm. The deck defines varactor_ports. In a transient it simulates
* the I bank alone and copies its pin currents into the same nodes as the Q bank's load, which is
* exact because both banks share every node and the corners run with mismatch off. The operating
* point keeps both instances, because gmin stepping through the copy overflowed the varactor model
* at ss.
xports vdd vss vcm vctp vctn vb1 vb2 band0 band1 band2 varactor_ports
xvarbias vdd vss en vcm vb1 vb2 varbias

* BIAS LOADS
* Diodes stand for the oscillator, buffer and divider mirrors that take the other bias outputs.
xsink1 ib_vco_i vss sink
xsink2 ib_vco_q vss sink
xsink3 ib_buf_i vss sink
xsink4 ib_buf_q vss sink
xsink5 ib_dbuf_i vss sink
xsink6 ib_dbuf_q vss sink
xsink7 ib_div1 vss sink
xsink8 ib_div2 vss sink
xsink9 ib_div3 vss sink
xsink10 ib_c2c vss sink

* OSCILLATOR AND DIVIDER
* A controlled digital oscillator stands for the oscillator, the two CML stages, the converter and
* the first two CMOS stages, and gives div16 as the fourth CMOS stage would. Its edges are time
* breakpoints. A behavioural clock without breakpoints is sampled by the time step, which moved
* fb by 3 ps at a 20 ps maximum step and by up to 100 ps at 200 ps.
bvd vd vss v=v(vctp)-v(vctn)
aosc vd div16_digital oscillator
.model oscillator d_osc(cntl_array=[-0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7]
+ freq_array=[
+ {(f0+k1*(-0.7)+k2*0.49)/16} {(f0+k1*(-0.6)+k2*0.36)/16} {(f0+k1*(-0.5)+k2*0.25)/16} {(f0+k1*(-0.4)+k2*0.16)/16}
+ {(f0+k1*(-0.3)+k2*0.09)/16} {(f0+k1*(-0.2)+k2*0.04)/16} {(f0+k1*(-0.1)+k2*0.01)/16} {(f0+k1*(0.0)+k2*0.00)/16}
+ {(f0+k1*(0.1)+k2*0.01)/16} {(f0+k1*(0.2)+k2*0.04)/16} {(f0+k1*(0.3)+k2*0.09)/16} {(f0+k1*(0.4)+k2*0.16)/16}
+ {(f0+k1*(0.5)+k2*0.25)/16} {(f0+k1*(0.6)+k2*0.36)/16} {(f0+k1*(0.7)+k2*0.49)/16}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adiv16 [div16_digital] [div16] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12)
xdivider vdd vss div_rst_n div16 fb divider_output

* WIRE LOADS
cwire_vctp vctp vss 30f
cwire_vctn vctn vss 30f
cwire_div16 div16 vss 3f
cwire_fb fb vss 15f
cwire_vcm vcm vss 40f
.ends settling_core

.subckt sink d vss
xmsink d d vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends sink
