Ashquad start-up of the converter's bias and fold cascode boosters from a 1 us supply ramp
.include include/startup_circuit.inc

* SUPPLY RAMP
* every node starts at zero, so a loop with a zero-current state would stay in it
* the ramp lifts the PMOS bias line with vdda through the gates of the top sources, and at ss_cold the master's 10 uA takes until 3.5 us to pull it down; VB then overshoots to 0.73 V and settles through the batteries, so the bench judges the last microsecond of 20
Vvdda vdda 0 pwl(0 0 1u {vdd})

.tran 5n 20u
.control
set num_threads=1
run
wrdata startup_wave.txt v(vdda) v(xanalog.vcn) v(xanalog.xvi.fa) v(xanalog.xvi.fb) v(xanalog.xvi.sa) v(xanalog.xvi.sb) v(xanalog.vb) v(vrefh) v(xanalog.xvi.ga) v(xanalog.xvi.gb) i(vmeasp) i(vmeasn) v(xanalog.xvi.cga) v(xanalog.xvi.cgb)
.endc
