* Bring-up core: transistor detector, pump, filter and bias around a behavioural oscillator and
* divider. For loop bring-up only; no sign-off figure comes from it.

.param kvco_b=90e6 fcenter_b=3.2e9

.subckt qpll_core vdd vss en ref_in pfd_rst band0 band1 band2 icp0 icp1 icp2 hold0 hold1 div_rst_n
+ out_ip out_in out_qp out_qn ref_lost
xbias vdd vss en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3
+ ib_c2c vcm vhi vlo bias
xrefmon vdd vss en ref_in ref_lost refmon
xpfd vdd vss en pfd_rst ref_in fb up upb dn dnb pfd
xcp vdd vss en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp
xlf vdd vss vctp vctn vcm vhi vlo hold0 hold1 lf
cport_p vctp vss 0.25p
cport_n vctn vss 0.25p

* BIAS SINKS
* Diode loads for the bias outputs that the behavioural blocks do not take.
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

* OSCILLATOR PHASE
* Phase in cycles on a 1 F capacitor, so the divided edge is at every 32nd whole cycle.
bphase vss phase i=fcenter_b + kvco_b*(v(vctp)-v(vctn))
cphase phase vss 1
bfb fb vss v=v(vdd)*0.5*(1+tanh(30*sin(2*pi*v(phase)/32)))
rout_ip out_ip vdd 1k
rout_in out_in vdd 1k
rout_qp out_qp vdd 1k
rout_qn out_qn vdd 1k
.ends qpll_core

.subckt sink d vss
xm d d vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sink
