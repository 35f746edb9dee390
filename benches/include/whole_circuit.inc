.include supplies.inc
.include loads.inc
.include static_logic.inc
.include ../../analog/ashquad_analog.spice

* POWER-UP
* both supplies ramp from 0 V over 1 us
Vvdda vdda 0 pwl(0 0 1u {vdd})
Vvccd_ramp vccd_ramped 0 pwl(0 0 1u {vccd})
Vgnd vgnd 0 0

* CLOCK
Aclock 0 clk_d clock
.model clock d_osc cntl_array=[-1 1] freq_array=[32Meg 32Meg] duty_cycle=0.5 init_phase=0 rise_delay=200p fall_delay=200p

* RESET AND ENABLE
Vreset rst_n 0 pwl(0 0 1.2u 0 1.2002u {vccd})
Venable enable 0 pwl(0 0 1.5u 0 1.5002u {vccd})
Acontrol [enable rst_n] [enable_d rst_d] threshold
.model threshold adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=1p fall_delay=1p

* CODE STREAM
* the sensor's 32 MS/s codes, full-scale 1 MHz sine, from t = 0
Astream [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] stream_source
.model stream_source d_source(input_file = "$ROOT/benches/data/stream.txt")

* COMPARATOR INPUT
Acomp [comp_out] [comp_d] threshold

* CALIBRATION LOGIC
Acal [comp_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d enable_d rst_d clk_d]
+ [ready_d comp_clk_d comp_az_d cal_swap_d cal_load_d qfg_short_d trim_half_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ cn7_d cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d
+ cp7_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d] aq_cal
.model aq_cal d_cosim simulation="$ROOT/build/cosim/aq_cal_cosim.so"

* LOGIC TO ANALOG
Abridge [ready_d comp_clk_d comp_az_d cal_swap_d cal_load_d qfg_short_d trim_half_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ cn7_d cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d
+ cp7_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d]
+ [ready_a comp_clk_a comp_az_a cal_swap_a cal_load_a qfg_short_a trim_half_a
+ trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a
+ cn7_a cn6_a cn5_a cn4_a cn3_a cn2_a cn1_a cn0_a
+ cp7_a cp6_a cp5_a cp4_a cp3_a cp2_a cp1_a cp0_a] level
.model level dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd} t_rise=200p t_fall=200p
xready ready_a ready vccd_ramped code_drive
xcomp_clk comp_clk_a comp_clk vccd_ramped code_drive
xcomp_az comp_az_a comp_az vccd_ramped code_drive
xcal_swap cal_swap_a cal_swap vccd_ramped code_drive
xcal_load cal_load_a cal_load vccd_ramped code_drive
xqfg_short qfg_short_a qfg_short vccd_ramped code_drive
xtrim_half trim_half_a trim_half vccd_ramped code_drive
xtrim5 trim5_a trim5 vccd_ramped code_drive
xtrim4 trim4_a trim4 vccd_ramped code_drive
xtrim3 trim3_a trim3 vccd_ramped code_drive
xtrim2 trim2_a trim2 vccd_ramped code_drive
xtrim1 trim1_a trim1 vccd_ramped code_drive
xtrim0 trim0_a trim0 vccd_ramped code_drive
xcn7 cn7_a cn7 vccd_ramped code_drive
xcn6 cn6_a cn6 vccd_ramped code_drive
xcn5 cn5_a cn5 vccd_ramped code_drive
xcn4 cn4_a cn4 vccd_ramped code_drive
xcn3 cn3_a cn3 vccd_ramped code_drive
xcn2 cn2_a cn2 vccd_ramped code_drive
xcn1 cn1_a cn1 vccd_ramped code_drive
xcn0 cn0_a cn0 vccd_ramped code_drive
xcp7 cp7_a cp7 vccd_ramped code_drive
xcp6 cp6_a cp6 vccd_ramped code_drive
xcp5 cp5_a cp5 vccd_ramped code_drive
xcp4 cp4_a cp4 vccd_ramped code_drive
xcp3 cp3_a cp3 vccd_ramped code_drive
xcp2 cp2_a cp2 vccd_ramped code_drive
xcp1 cp1_a cp1 vccd_ramped code_drive
xcp0 cp0_a cp0 vccd_ramped code_drive
Cready ready 0 5f

* ANALOG
xanalog cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_half qfg_short cal_load cal_swap comp_az comp_clk comp_out
+ outp outn vrefh vrefl ibias vdda 0 ashquad_analog
