Ashquad start-up of the converter's bias and fold cascode boosters from a 100 us supply ramp
.include include/startup_circuit.inc

* SUPPLY RAMP
* 100 us is over 30 times the slowest settling of the bias nodes (the bootstrap's 2.8 MOhm and 1 pF, and the 2.5 us in which the master's 10 uA pulls the PMOS bias line down), so every node follows the supply and no charge kicks a loop out of a zero-current state
* it is also longer than the whole calibration, 17.5 us
* the circuit wakes between 1.0 and 1.3 V and has settled within 2 us of the ramp's end at ss_cold, so the bench judges 109 to 110 us
Vvdda vdda 0 pwl(0 0 100u {vdd})

* steps of at most 20 ns, which hold the run near 30 s of CPU
.tran 20n 110u 0 20n
.control
set num_threads=1
run
wrdata startup_wave.txt v(vdda) v(xanalog.vcn) v(xanalog.xvi.fa) v(xanalog.xvi.fb) v(xanalog.xvi.sa) v(xanalog.xvi.sb) v(xanalog.vb) v(vrefh) v(xanalog.xvi.ga) v(xanalog.xvi.gb) i(vmeasp) i(vmeasn) v(xanalog.xvi.cga) v(xanalog.xvi.cgb)
.endc
