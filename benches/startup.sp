Ashquad start-up of the converter's bias and fold cascode boosters from a supply ramp
.include include/supplies.inc
.include include/loads.inc
.include include/static_logic.inc
.include include/mid_codes.inc
.include ../analog/ashquad_analog.spice

* SUPPLY RAMP
* every node starts at zero, so a loop with a zero-current state would stay in it
* at ss_cold VB charges both batteries through the QFG short and is still 150 mV high at 6 us, so the bench judges the last microsecond of 20
Vvdda vdda 0 pwl(0 0 1u {vdd})

* CONTROLS
* settle state of the calibration, QFG short on, trim at 100000
xlow logic_low low vccd logic_drive
xhigh logic_high high vccd logic_drive
xanalog code_msb code_low code_low code_low code_low code_low code_low code_low
+ code_msb code_low code_low code_low code_low code_low code_low code_low
+ high low low low low low low high low low low low comp_out
+ outp outn vrefh vrefl ibias vdda 0 ashquad_analog
Ccomp_out comp_out 0 5f

.tran 5n 20u
.save v(xanalog.xvi.fa) v(xanalog.xvi.fb) v(xanalog.vcn) v(xanalog.vb) v(vrefh) v(xanalog.xvi.cga) v(xanalog.xvi.cgb) i(vmeasp) i(vmeasn)
.control
set num_threads=1
run
let fold_error_a = abs(v(xanalog.xvi.fa) - v(xanalog.vcn)) * 1e3
let fold_error_b = abs(v(xanalog.xvi.fb) - v(xanalog.vcn)) * 1e3
meas tran fold_error_a_mv max fold_error_a from=19u to=20u
meas tran fold_error_b_mv max fold_error_b from=19u to=20u
let fold_error_mv = fold_error_a_mv
if fold_error_b_mv > fold_error_mv
let fold_error_mv = fold_error_b_mv
end
let shift = (v(xanalog.vb) - v(vrefh)) * 1e3
meas tran vb_shift_mv avg shift from=19u to=20u
meas tran outp_ua avg i(vmeasp) from=19u to=20u
meas tran outn_ua avg i(vmeasn) from=19u to=20u
let output_ua = outp_ua * 1e6
print fold_error_mv vb_shift_mv output_ua
.endc
