* CODE STREAM
* 32 MS/s codes from a file, with 200 ps edges, through 1 kOhm into kit buffers
Acodes [cp7_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d cn7_d cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d] code_source
.model code_source d_source(input_file = "$ROOT/benches/data/codes.txt")
Acode_bridge [cp7_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d cn7_d cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d]
+ [cp7_a cp6_a cp5_a cp4_a cp3_a cp2_a cp1_a cp0_a cn7_a cn6_a cn5_a cn4_a cn3_a cn2_a cn1_a cn0_a] code_bridge
.model code_bridge dac_bridge(out_low = 0 out_high = {vccd} t_rise = 200p t_fall = 200p)
xcp7 cp7_a cp7 vccd code_drive
xcp6 cp6_a cp6 vccd code_drive
xcp5 cp5_a cp5 vccd code_drive
xcp4 cp4_a cp4 vccd code_drive
xcp3 cp3_a cp3 vccd code_drive
xcp2 cp2_a cp2 vccd code_drive
xcp1 cp1_a cp1 vccd code_drive
xcp0 cp0_a cp0 vccd code_drive
xcn7 cn7_a cn7 vccd code_drive
xcn6 cn6_a cn6 vccd code_drive
xcn5 cn5_a cn5 vccd code_drive
xcn4 cn4_a cn4 vccd code_drive
xcn3 cn3_a cn3 vccd code_drive
xcn2 cn2_a cn2 vccd code_drive
xcn1 cn1_a cn1 vccd code_drive
xcn0 cn0_a cn0 vccd code_drive
