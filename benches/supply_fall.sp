Ashquad sine after a supply fall from 1.98 V, at calibration, to 1.62 V
.include include/supplies.inc
.include include/loads.inc
.include include/static_logic.inc
.include include/code_stream.inc
.include ../analog/ashquad_analog.spice
* SUPPLY FALL
* the QFG short opens at 1.98 V, then the supply falls to the bottom of its range before the sine is measured
Vvdda vdda 0 pwl(0 1.98 0.6u 1.98 1.6u 1.62)

.include include/converter.inc

* one whole period from 2 us
.tran 1n 3u 0 4n
.control
set num_threads=1
run
wrdata supply_wave.txt i(vmeasp) i(vmeasn)
.endc
