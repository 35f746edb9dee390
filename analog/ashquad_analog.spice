.subckt ashquad_analog cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_half qfg_short cal_load cal_swap comp_az comp_clk comp_out
+ outp outn vrefh vrefl ibias vdda vssa

* LADDERS
xladder_true cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 vrefh vrefl inp vdda vssa aq_ladder
xladder_inverted cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 vrefh vrefl inn vdda vssa aq_ladder

* BIAS
xbias ibias vrefl vb vbp vbn vcn vcp ibias_trim ibias_comp vdda vssa aq_bias

* CONVERTER
xvi inp inn outp_i outn_i qfg_short vb vbp vbn vcn vcp vdda vssa aq_vi

* TRIM
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_half outp_i outn_i ibias_trim vdda vssa aq_trim

* CALIBRATION LOAD
xcalload outp_i outn_i outp outn legp legn cal_load cal_swap vdda vssa aq_calload

* COMPARATOR
* legn on the positive input, so a crossed step reads 1 when outp_i carries more current
xcomp legn legp comp_az comp_clk comp_out ibias_comp vdda vssa aq_comp

* WIRE LOADS
Cwireinp inp vssa 20f
Cwireinn inn vssa 20f
Cwireoutp outp_i vssa 30f
Cwireoutn outn_i vssa 30f
.ends ashquad_analog
