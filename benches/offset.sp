Ashquad differential output offset before trim
.include include/supplies.inc
.include include/loads.inc
.include include/static_logic.inc
.include include/mid_codes.inc
.include ../analog/ashquad_analog.spice
Vvdda vdda 0 {vdd}

* CONTROLS
* trim at 100000 with trim_half off; the QFG short opens at 1 us with both ladders at 128
xlow logic_low low vccd logic_drive
xhigh logic_high high vccd logic_drive
Vshort short_source 0 pwl(0 {vccd} 1u {vccd} 1.0002u 0)
Rshort short_source short_in 1k
xshort short_in qfg_short vccd logic_drive

xanalog code_msb code_low code_low code_low code_low code_low code_low code_low
+ code_msb code_low code_low code_low code_low code_low code_low code_low
+ high low low low low low low qfg_short low low low low comp_out
+ outp outn vrefh vrefl ibias vdda 0 ashquad_analog
Ccomp_out comp_out 0 5f

.tran 2n 2.5u 0 10n
.control
set num_threads=1
run
let difference = i(vmeasp) - i(vmeasn)
meas tran offset_mean avg difference from=1.5u to=2.5u
let offset_before_ua = offset_mean * 1e6
print offset_before_ua
.endc
