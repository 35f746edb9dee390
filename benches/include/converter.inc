* CONTROLS
* running state, trim at 100000; the QFG short opens at 0.4 us with both ladders at 128, and the
* measured period starts 1.1 us after that, since the sfdr read 6 dB low 0.6 us after it
xlow logic_low low vccd logic_drive
xhigh logic_high high vccd logic_drive
Vshort short_source 0 pwl(0 {vccd} 0.4u {vccd} 0.4002u 0)
Rshort short_source short_in 1k
xshort short_in qfg_short vccd logic_drive

xanalog cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ high low low low low low low qfg_short low low low low comp_out
+ outp outn vrefh vrefl ibias vdda 0 ashquad_analog
Ccomp_out comp_out 0 5f
