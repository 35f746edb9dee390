Ashquad supply ripple to differential output at 1 MHz
.include include/supplies.inc
.include include/loads.inc
.include include/static_logic.inc
.include include/mid_codes.inc
.include ../analog/ashquad_analog.spice

* RIPPLE
* 20 mV peak at 1 MHz on the analog supply only
Vvdda vdda 0 {vdd} ac 0.02

* CONTROLS
* running state with the trim at 100000
xlow logic_low low vccd logic_drive
xhigh logic_high high vccd logic_drive

xanalog code_msb code_low code_low code_low code_low code_low code_low code_low
+ code_msb code_low code_low code_low code_low code_low code_low code_low
+ high low low low low low low low low low low low comp_out
+ outp outn vrefh vrefl ibias vdda 0 ashquad_analog
Ccomp_out comp_out 0 5f

* GATE HOLD
* an AC run has no calibration to set the floating gates, and at -40 C leakage moves them by hundreds of mV, so 1 GOhm holds each at VB as the QFG short does before release
Rhold_a xanalog.xvi.ga xanalog.vb 1g
Rhold_b xanalog.xvi.gb xanalog.vb 1g

.control
set num_threads=1
ac lin 1 1meg 1meg
let ripple_na = mag(i(vmeasp) - i(vmeasn)) * 1e9
let common_na = mag(i(vmeasp) + i(vmeasn)) * 0.5e9
print ripple_na common_na
.endc
