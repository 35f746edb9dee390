Ashquad spurious-free dynamic range of a full-scale 1 MHz sine
.include include/supplies.inc
.include include/loads.inc
.include include/static_logic.inc
.include include/code_stream.inc
.include ../analog/ashquad_analog.spice
Vvdda vdda 0 {vdd}

.include include/converter.inc

* one whole period from 1.5 us; without a maximum step ngspice would hold every step to 1 ns
.tran 1n 2.5u 0 4n
.control
set num_threads=1
run
wrdata sfdr_wave.txt i(vmeasp) i(vmeasn) v(xanalog.inp) v(xanalog.inn)
.endc
