Ashquad case: one MSB leg of the true ladder 1% long, offset after calibration against the trim law
.include ../../benches/include/whole_circuit.inc

* ANALYSIS
.tran 1n 23u
.save v(enable) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vmeasp) i(vmeasn)
.control
set num_threads=1

* LONGER MSB LEG
* Both units of the 2R leg of bit 7 are stretched by 1%, their heads kept. alter takes
* a length in the kit's unit of 1 um (its .option scale), and ngspice reads it back in metres.
let body_a = @r.xanalog.xladder_true.xra7.rbody[l]
let body_b = @r.xanalog.xladder_true.xrb7.rbody[l]
alter @r.xanalog.xladder_true.xra7.rbody[l] = body_a*1.01e6
alter @r.xanalog.xladder_true.xrb7.rbody[l] = body_b*1.01e6
run

* CODE AND OFFSET
let trim_code = 0
let weight = 32
foreach bit trim5 trim4 trim3 trim2 trim1 trim0
  meas tran level find v($bit) at=20.5u > /dev/null
  if level > 0.8
    let trim_code = trim_code + weight
  end
  let weight = weight / 2
end
let difference = i(vmeasp) - i(vmeasn)
meas tran offset_mean avg difference from=21u to=23u
let msb_case_offset_na = offset_mean*1e9

* CHANGE
* The calibration runs with both ladders at 128 and cannot see the step that the
* batteries store at release, so the offset moves from the trim law's value at the
* code reached, (2k - 63) x 47.6 nA, by the stored step.
let msb_case_change_na = msb_case_offset_na - (2*trim_code - 63)*47.6
print trim_code msb_case_offset_na msb_case_change_na
.endc
