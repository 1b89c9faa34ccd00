* pirouette-iq: the analog core and the controller, with the pins of the datasheet. The controller
* is the subcircuit qpll_ctrl, which a bench supplies (the RTL through d_cosim in simulation).

.subckt qpll vdd vss ref_in en standby reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_we
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ out_ip out_in out_qp out_qn lock lol status0 status1 status2 status3

xcore vdd vss en cp_en osc_en div_en buf_en ref_in pfd_rst band0 band1 band2 icp0 icp1 icp2
+ hold0 hold1 level0 level1 level2 level3 level4 level5 level6 div_rst_n fb out_ip out_in out_qp out_qn
+ ref_lost qpll_core

xctrl vdd vss ref_in fb en standby ref_lost reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_we
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ band0 band1 band2 icp0 icp1 icp2 hold0 hold1 level0 level1 level2 level3 level4 level5 level6
+ pfd_rst cp_en osc_en div_en buf_en div_rst_n
+ lock lol status0 status1 status2 status3 qpll_ctrl
.ends qpll
