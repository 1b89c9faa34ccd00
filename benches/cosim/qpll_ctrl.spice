* The controller for simulation: its RTL in Icarus through d_cosim (benches/cosim/qpll_ctrl_cosim.sv,
* compiled as ctrl.vvp in the run folder). Inputs cross at vdd/2 with both thresholds equal, so
* Icarus never sees x on a slow edge, and every output reaches its pin through a kit buffer.
* The deck must define the parameter vdd.

.subckt qpll_ctrl vdd vss ref_in fb en standby ref_lost reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_we
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ band0 band1 band2 icp0 icp1 icp2 hold0 hold1 level0 level1 level2 level3 level4 level5 level6
+ pfd_rst cp_en osc_en div_en buf_en div_rst_n
+ lock lol status0 status1 status2 status3

.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
* The RTL's outputs leave 5 ps after the edge that clocks them. A delay of 1 ps is refused
* against the bridges' 1 ps.
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=5p

* INPUT PINS
cin_ref ref_in vss 3f
cin_fb fb vss 3f
abridge_in [reg_we reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_addr3 reg_addr2 reg_addr1 reg_addr0 ref_lost standby en fb ref_in]
+ [d_we d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_ad3 d_ad2 d_ad1 d_ad0 d_lost d_stby d_en d_fb d_ref] ctrl_in

* RTL
* Icarus's shim reads at most 32 bits a port, so the level code leaves through a second output
* port, whose bits follow the first port's in the list.
artl [d_we d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_ad3 d_ad2 d_ad1 d_ad0 d_lost d_stby d_en d_fb d_ref]
+ [q_unknown q_st3 q_st2 q_st1 q_st0 q_lol q_lock q_divrst q_bufen q_diven q_oscen q_cpen q_pfdrst
+ q_hold1 q_hold0 q_icp2 q_icp1 q_icp0 q_band2 q_band1 q_band0 q_rd7 q_rd6 q_rd5 q_rd4 q_rd3 q_rd2 q_rd1 q_rd0
+ q_lvl6 q_lvl5 q_lvl4 q_lvl3 q_lvl2 q_lvl1 q_lvl0] ctrl_rtl

* OUTPUT BRIDGES
abridge_out [q_unknown q_st3 q_st2 q_st1 q_st0 q_lol q_lock q_divrst q_bufen q_diven q_oscen q_cpen q_pfdrst
+ q_lvl6 q_lvl5 q_lvl4 q_lvl3 q_lvl2 q_lvl1 q_lvl0
+ q_hold1 q_hold0 q_icp2 q_icp1 q_icp0 q_band2 q_band1 q_band0 q_rd7 q_rd6 q_rd5 q_rd4 q_rd3 q_rd2 q_rd1 q_rd0]
+ [input_unknown s_st3 s_st2 s_st1 s_st0 s_lol s_lock s_divrst s_bufen s_diven s_oscen s_cpen s_pfdrst
+ s_lvl6 s_lvl5 s_lvl4 s_lvl3 s_lvl2 s_lvl1 s_lvl0 s_hold1 s_hold0
+ s_icp2 s_icp1 s_icp0 s_band2 s_band1 s_band0 s_rd7 s_rd6 s_rd5 s_rd4 s_rd3 s_rd2 s_rd1 s_rd0] ctrl_out

* OUTPUT BUFFERS
xout_band0 s_band0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xout_band1 s_band1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xout_band2 s_band2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xout_icp0 s_icp0 vss vss vdd vdd icp0 sky130_fd_sc_hd__buf_2
xout_icp1 s_icp1 vss vss vdd vdd icp1 sky130_fd_sc_hd__buf_2
xout_icp2 s_icp2 vss vss vdd vdd icp2 sky130_fd_sc_hd__buf_2
xout_hold0 s_hold0 vss vss vdd vdd hold0 sky130_fd_sc_hd__buf_2
xout_hold1 s_hold1 vss vss vdd vdd hold1 sky130_fd_sc_hd__buf_2
xout_level0 s_lvl0 vss vss vdd vdd level0 sky130_fd_sc_hd__buf_2
xout_level1 s_lvl1 vss vss vdd vdd level1 sky130_fd_sc_hd__buf_2
xout_level2 s_lvl2 vss vss vdd vdd level2 sky130_fd_sc_hd__buf_2
xout_level3 s_lvl3 vss vss vdd vdd level3 sky130_fd_sc_hd__buf_2
xout_level4 s_lvl4 vss vss vdd vdd level4 sky130_fd_sc_hd__buf_2
xout_level5 s_lvl5 vss vss vdd vdd level5 sky130_fd_sc_hd__buf_2
xout_level6 s_lvl6 vss vss vdd vdd level6 sky130_fd_sc_hd__buf_2
xout_pfd_rst s_pfdrst vss vss vdd vdd pfd_rst sky130_fd_sc_hd__buf_2
xout_cp_en s_cpen vss vss vdd vdd cp_en sky130_fd_sc_hd__buf_2
xout_osc_en s_oscen vss vss vdd vdd osc_en sky130_fd_sc_hd__buf_2
xout_div_en s_diven vss vss vdd vdd div_en sky130_fd_sc_hd__buf_2
xout_buf_en s_bufen vss vss vdd vdd buf_en sky130_fd_sc_hd__buf_2
xout_div_rst_n s_divrst vss vss vdd vdd div_rst_n sky130_fd_sc_hd__buf_2
xout_lock s_lock vss vss vdd vdd lock sky130_fd_sc_hd__buf_2
xout_lol s_lol vss vss vdd vdd lol sky130_fd_sc_hd__buf_2
xout_status0 s_st0 vss vss vdd vdd status0 sky130_fd_sc_hd__buf_2
xout_status1 s_st1 vss vss vdd vdd status1 sky130_fd_sc_hd__buf_2
xout_status2 s_st2 vss vss vdd vdd status2 sky130_fd_sc_hd__buf_2
xout_status3 s_st3 vss vss vdd vdd status3 sky130_fd_sc_hd__buf_2
xout_rdata0 s_rd0 vss vss vdd vdd reg_rdata0 sky130_fd_sc_hd__buf_2
xout_rdata1 s_rd1 vss vss vdd vdd reg_rdata1 sky130_fd_sc_hd__buf_2
xout_rdata2 s_rd2 vss vss vdd vdd reg_rdata2 sky130_fd_sc_hd__buf_2
xout_rdata3 s_rd3 vss vss vdd vdd reg_rdata3 sky130_fd_sc_hd__buf_2
xout_rdata4 s_rd4 vss vss vdd vdd reg_rdata4 sky130_fd_sc_hd__buf_2
xout_rdata5 s_rd5 vss vss vdd vdd reg_rdata5 sky130_fd_sc_hd__buf_2
xout_rdata6 s_rd6 vss vss vdd vdd reg_rdata6 sky130_fd_sc_hd__buf_2
xout_rdata7 s_rd7 vss vss vdd vdd reg_rdata7 sky130_fd_sc_hd__buf_2
.ends qpll_ctrl
