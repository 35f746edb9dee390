Ashquad calibration logic in d_cosim: enable to ready through transistor-level buffers

* SUPPLIES
Vccd vccd 0 {vccd}
Vgnd vgnd 0 0
Vhigh high 0 {vccd}

* CLOCK
aclock 0 clk_d clock
.model clock d_osc cntl_array=[-1 1] freq_array=[32Meg 32Meg] duty_cycle=0.5
+ init_phase=0 rise_delay=200p fall_delay=200p

* LOGIC INPUTS
* comp_out stays low, so the search keeps every trim bit and ends at 111111.
Vreset rst_n 0 PWL(0 0 100n 0 100.2n {vccd})
Venable enable 0 PWL(0 0 300n 0 300.2n {vccd})
acomp [vgnd] [comp_d] threshold
acode [vgnd high vgnd high high vgnd high vgnd] [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] threshold
acontrol [enable rst_n] [enable_d rst_d] threshold
.model threshold adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=1p fall_delay=1p

* CALIBRATION LOGIC
* Both vectors are listed from the most significant bit down.
acal [comp_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d enable_d rst_d clk_d]
+ [ready_d comp_clk_d comp_az_d cal_swap_d cal_load_d qfg_short_d trim_half_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ cn7_d cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d
+ cp7_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d] aq_cal
.model aq_cal d_cosim simulation="$ROOT/build/cosim/aq_cal_cosim.so"

* OUTPUT BRIDGES
abridge [ready_d comp_clk_d comp_az_d cal_swap_d cal_load_d qfg_short_d trim_half_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ cn7_d cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d
+ cp7_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d]
+ [ready_a comp_clk_a comp_az_a cal_swap_a cal_load_a qfg_short_a trim_half_a
+ trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a
+ cn7_a cn6_a cn5_a cn4_a cn3_a cn2_a cn1_a cn0_a
+ cp7_a cp6_a cp5_a cp4_a cp3_a cp2_a cp1_a cp0_a] level
.model level dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd} t_rise=200p t_fall=200p

* OUTPUT BUFFERS
xb_ready ready_a vgnd vgnd vccd vccd ready sky130_fd_sc_hd__buf_2
xb_comp_clk comp_clk_a vgnd vgnd vccd vccd comp_clk sky130_fd_sc_hd__buf_2
xb_comp_az comp_az_a vgnd vgnd vccd vccd comp_az sky130_fd_sc_hd__buf_2
xb_cal_swap cal_swap_a vgnd vgnd vccd vccd cal_swap sky130_fd_sc_hd__buf_2
xb_cal_load cal_load_a vgnd vgnd vccd vccd cal_load sky130_fd_sc_hd__buf_2
xb_qfg_short qfg_short_a vgnd vgnd vccd vccd qfg_short sky130_fd_sc_hd__buf_2
xb_trim_half trim_half_a vgnd vgnd vccd vccd trim_half sky130_fd_sc_hd__buf_2
xb_trim5 trim5_a vgnd vgnd vccd vccd trim5 sky130_fd_sc_hd__buf_2
xb_trim4 trim4_a vgnd vgnd vccd vccd trim4 sky130_fd_sc_hd__buf_2
xb_trim3 trim3_a vgnd vgnd vccd vccd trim3 sky130_fd_sc_hd__buf_2
xb_trim2 trim2_a vgnd vgnd vccd vccd trim2 sky130_fd_sc_hd__buf_2
xb_trim1 trim1_a vgnd vgnd vccd vccd trim1 sky130_fd_sc_hd__buf_2
xb_trim0 trim0_a vgnd vgnd vccd vccd trim0 sky130_fd_sc_hd__buf_2
xb_cn7 cn7_a vgnd vgnd vccd vccd cn7 sky130_fd_sc_hd__buf_2
xb_cn6 cn6_a vgnd vgnd vccd vccd cn6 sky130_fd_sc_hd__buf_2
xb_cn5 cn5_a vgnd vgnd vccd vccd cn5 sky130_fd_sc_hd__buf_2
xb_cn4 cn4_a vgnd vgnd vccd vccd cn4 sky130_fd_sc_hd__buf_2
xb_cn3 cn3_a vgnd vgnd vccd vccd cn3 sky130_fd_sc_hd__buf_2
xb_cn2 cn2_a vgnd vgnd vccd vccd cn2 sky130_fd_sc_hd__buf_2
xb_cn1 cn1_a vgnd vgnd vccd vccd cn1 sky130_fd_sc_hd__buf_2
xb_cn0 cn0_a vgnd vgnd vccd vccd cn0 sky130_fd_sc_hd__buf_2
xb_cp7 cp7_a vgnd vgnd vccd vccd cp7 sky130_fd_sc_hd__buf_2
xb_cp6 cp6_a vgnd vgnd vccd vccd cp6 sky130_fd_sc_hd__buf_2
xb_cp5 cp5_a vgnd vgnd vccd vccd cp5 sky130_fd_sc_hd__buf_2
xb_cp4 cp4_a vgnd vgnd vccd vccd cp4 sky130_fd_sc_hd__buf_2
xb_cp3 cp3_a vgnd vgnd vccd vccd cp3 sky130_fd_sc_hd__buf_2
xb_cp2 cp2_a vgnd vgnd vccd vccd cp2 sky130_fd_sc_hd__buf_2
xb_cp1 cp1_a vgnd vgnd vccd vccd cp1 sky130_fd_sc_hd__buf_2
xb_cp0 cp0_a vgnd vgnd vccd vccd cp0 sky130_fd_sc_hd__buf_2

* LOADS
* Each control drives a few switch gates of its analog block.
Cload_ready ready 0 5f
Cload_comp_clk comp_clk 0 5f
Cload_comp_az comp_az 0 5f
Cload_cal_swap cal_swap 0 5f
Cload_cal_load cal_load 0 5f
Cload_qfg_short qfg_short 0 5f
Cload_trim_half trim_half 0 5f
Cload_trim5 trim5 0 5f
Cload_trim4 trim4 0 5f
Cload_trim3 trim3 0 5f
Cload_trim2 trim2 0 5f
Cload_trim1 trim1 0 5f
Cload_trim0 trim0 0 5f
Cload_cn7 cn7 0 5f
Cload_cn6 cn6 0 5f
Cload_cn5 cn5 0 5f
Cload_cn4 cn4 0 5f
Cload_cn3 cn3 0 5f
Cload_cn2 cn2 0 5f
Cload_cn1 cn1 0 5f
Cload_cn0 cn0 0 5f
Cload_cp7 cp7 0 5f
Cload_cp6 cp6 0 5f
Cload_cp5 cp5 0 5f
Cload_cp4 cp4 0 5f
Cload_cp3 cp3 0 5f
Cload_cp2 cp2 0 5f
Cload_cp1 cp1 0 5f
Cload_cp0 cp0 0 5f

* ANALYSIS
.tran 1n 18.5u
.save v(enable) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* MEASUREMENTS
.meas tran t_enable when v(enable)='0.5*vccd' rise=1
.meas tran t_ready when v(ready)='0.5*vccd' rise=1
.meas tran cal_time_us param='(t_ready - t_enable) * 1e6'
.meas tran trim5_v find v(trim5) at=18.4u
.meas tran trim4_v find v(trim4) at=18.4u
.meas tran trim3_v find v(trim3) at=18.4u
.meas tran trim2_v find v(trim2) at=18.4u
.meas tran trim1_v find v(trim1) at=18.4u
.meas tran trim0_v find v(trim0) at=18.4u
.meas tran trim_code param='32*(trim5_v > 0.5*vccd) + 16*(trim4_v > 0.5*vccd) + 8*(trim3_v > 0.5*vccd) + 4*(trim2_v > 0.5*vccd) + 2*(trim1_v > 0.5*vccd) + (trim0_v > 0.5*vccd)'

.end
