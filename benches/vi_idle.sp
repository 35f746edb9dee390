Ashquad converter with its bias: output bias current at midscale with the QFG short closed
.include include/supplies.inc
.include include/loads.inc
Vvdda vdda 0 {vdd}

* INPUTS
* both inputs at midscale through the ladder's 20 kOhm
Vmid mid_source 0 {(vrefh_level + vrefl_level) / 2}
Rinp mid_source inp 20k
Rinn mid_source inn 20k

* CONTROLS
* the QFG short closed, as during calibration, holds both floating gates at VB
Rshort vccd qfg_short 1k

* CIRCUIT
xbias ibias vrefh vb vbp vbn vcn vcp ibias_trim ibias_comp vdda 0 aq_bias
xvi inp inn outp outn qfg_short vb vbp vbn vcn vcp vdda 0 aq_vi

* BIAS OUTPUT LOADS
* the trim array's diode and the comparator's tail stand in as resistors to their rails
Rtrim_load vdda ibias_trim 100k
Rcomp_load ibias_comp 0 100k

.control
set num_threads=1
op
let iout_ua = (i(vmeasp) + i(vmeasn)) / 2 * 1e6
let iout_diff_ua = (i(vmeasp) - i(vmeasn)) * 1e6
print iout_ua iout_diff_ua
.endc
