* Core for the settling run: detector, pump, filter, bias, monitor and both varactor banks as
* transistors, around an oscillator and divider that follow the tuning curve fitted at the corner.
* f0, k1 and k2 give the oscillator frequency as f0 + k1*vd + k2*vd^2 in the calibrated band.

.subckt settling_core vdd vss en ref_in pfd_rst band0 band1 band2 icp0 icp1 icp2 hold0 hold1 div_rst_n
+ ref_lost f0=3.2e9 k1=90e6 k2=0

* BIAS AND MONITOR
xbias vdd vss en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3
+ ib_c2c vcm vhi vlo bias
xrefmon vdd vss en ref_in ref_lost refmon

* DETECTOR, PUMP AND FILTER
xpfd vdd vss en pfd_rst ref_in fb up upb dn dnb pfd
xcp vdd vss en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp
xlf vdd vss vctp vctn vcm vhi vlo hold0 hold1 lf

* VARACTOR PORTS
* Both banks load the control lines as in the oscillator. Their tank sides sit at the tank's
* common mode, taken here as vcm.
xbank_i vdd vss vcm vcm vctp vctn vb1 vb2 band0 band1 band2 varbank
xbank_q vdd vss vcm vcm vctp vctn vb1 vb2 band0 band1 band2 varbank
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
* The phase, in oscillator cycles, is the voltage on 1 pF, and fb rises at every 32nd whole cycle.
* The integrator works in pA per Hz, because amperes per hertz on 1 F put gigaamperes into the
* matrix and Newton then needs ten iterations a step. It is off at the operating point, and the
* leak only gives that point a solution.
bphase vss phase i=1e-12*(time>0)*(f0 + k1*max(-0.7, min(0.7, v(vctp)-v(vctn))) + k2*pow(max(-0.7, min(0.7, v(vctp)-v(vctn))), 2))
rphase phase vss 1e15
cphase phase vss 1p
bfb fb vss v=v(vdd)*0.5*(1+tanh(30*sin(2*pi*v(phase)/32)))

* WIRE LOADS
cwire_vctp vctp vss 30f
cwire_vctn vctn vss 30f
cwire_fb fb vss 15f
cwire_vcm vcm vss 40f
.ends settling_core

.subckt sink d vss
xmsink d d vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends sink
