Ashquad spurious-free dynamic range of a full-scale 1 MHz sine
.include include/supplies.inc
.include include/loads.inc
.include include/static_logic.inc
.include include/code_stream.inc
.include ../analog/ashquad_analog.spice
Vvdda vdda 0 {vdd}

.include include/converter.inc

.tran 1n 6u
.control
run
wrdata sfdr_wave.txt i(vmeasp) i(vmeasn) v(xanalog.inp) v(xanalog.inn)
.endc
