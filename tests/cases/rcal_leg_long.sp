Ashquad case: one calibration leg 1% long, offset after calibration against the trim law
.include ../../benches/include/whole_circuit.inc

* ANALYSIS
.tran 1n 23u
.save v(enable) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vmeasp) i(vmeasn)
.control
set num_threads=1

* LONGER LEG
* The body of legp is stretched by 1%, its head kept. alter takes a length in the
* kit's unit of 1 um (its .option scale), and ngspice reads it back in metres.
let body = @r.xanalog.xcalload.xrcal_p.rbody[l]
alter @r.xanalog.xcalload.xrcal_p.rbody[l] = body*1.01e6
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
let leg_case_offset_na = offset_mean*1e9

* CHANGE
* A circuit without mismatch ends at code 32 or 31, with 47.6 nA either way, since
* its first decision is a tie. A leg mismatch that the chopping leaves would move the
* code away from them; 1% of 41.5 uA unchopped would read as 415 nA.
let leg_case_change_na = abs(leg_case_offset_na) - 47.6
print trim_code leg_case_offset_na leg_case_change_na
.endc
