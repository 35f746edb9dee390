.include supplies.inc
.include loads.inc
.include static_logic.inc
.include mid_codes.inc
.include ../../analog/ashquad_analog.spice

* CONTROLS
* QFG short on, trim at 100000 and the outputs on the pins, as in the settle phase but with the loads on the ammeters
xlow logic_low low vccd logic_drive
xhigh logic_high high vccd logic_drive
xanalog code_msb code_low code_low code_low code_low code_low code_low code_low
+ code_msb code_low code_low code_low code_low code_low code_low code_low
+ high low low low low low low high low low low low comp_out
+ outp outn vrefh vrefl ibias vdda 0 ashquad_analog
Ccomp_out comp_out 0 5f
