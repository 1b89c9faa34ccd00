.subckt qvco vdd vss en osc_en buf_en div_en vcm vctp vctn band0 band1 band2 ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q
+ out_ip out_in out_qp out_qn div_p div_n istart_i=0 istart_q=0

* CORES AND TANKS
xcore vdd vss osc_en ip in qp qn ib_vco_i ib_vco_q qvco_core
xcoil_i ip in vss coil istart={istart_i}
xcoil_q qp qn vss coil istart={istart_q}
xbank_i vdd vss ip in vctp vctn vb1 vb2 band0 band1 band2 varbank
xbank_q vdd vss qp qn vctp vctn vb1 vb2 band0 band1 band2 varbank
* The varactor biases settle through large resistors, so they stay on with en through standby.
xvarbias vdd vss en vcm vb1 vb2 varbias

* BUFFERS
xoutbuf_i vdd vss buf_en ip in out_ip out_in ib_buf_i outbuf
xoutbuf_q vdd vss buf_en qp qn out_qp out_qn ib_buf_q outbuf
xdivbuf_i vdd vss div_en ip in div_p div_n ib_dbuf_i divbuf
xdivbuf_q vdd vss div_en qp qn dummy_p dummy_n ib_dbuf_q divbuf

* DUMMY DIVIDER LOAD
* The divider clock input looks like about 18 fF per side at 3.2 GHz, with about 55 uS in
* parallel that is left out here. Placing it on the Q divbuf gives both tanks the same load.
cdummy_p dummy_p vss 18f
cdummy_n dummy_n vss 18f

* WIRE LOADS
* Tank nodes run from the cores to the coil, bank and buffers, and the coupling lines cross between cores.
cwire_ip ip vss 10f
cwire_in in vss 10f
cwire_qp qp vss 10f
cwire_qn qn vss 10f
cwire_vb1 vb1 vss 10f
cwire_vb2 vb2 vss 10f
cwire_out_ip out_ip vss 10f
cwire_out_in out_in vss 10f
cwire_out_qp out_qp vss 10f
cwire_out_qn out_qn vss 10f
.ends qvco
