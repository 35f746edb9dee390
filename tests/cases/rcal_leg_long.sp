Ashquad case: one calibration leg 1% long, change of the offset after calibration
.include ../../benches/include/whole_circuit.inc

* ANALYSIS
.tran 1n 23u
.save v(enable) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vmeasp) i(vmeasn)
.control
set num_threads=1

* TWO RUNS
* The same circuit runs with equal legs, then with the body of legp stretched by 1%
* and its head kept. alter takes a length in the kit's unit of 1 um (its .option
* scale), and ngspice reads it back in metres. Each run makes its own plot, so the
* results are kept in shell variables.
let body = @r.xanalog.xcalload.xrcal_p.rbody[l]
set body_length = "$&body"
foreach stretch 1 1.01
  alter @r.xanalog.xcalload.xrcal_p.rbody[l] = $body_length*$stretch*1e6
  run
  let length_ratio = @r.xanalog.xcalload.xrcal_p.rbody[l]/$body_length
  let resistance_now = @r.xanalog.xcalload.xrcal_p.rbody[resistance]
  print length_ratio resistance_now

  * Code and offset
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
  if $stretch < 1.005
    set offset_equal = "$&offset_mean"
    set code_equal = "$&trim_code"
  else
    set offset_long = "$&offset_mean"
    set code_long = "$&trim_code"
  end
end

* CHANGE
* The chopped load removes the leg mismatch, so the search should end within half a
* step of where it did with equal legs. A circuit without mismatch makes the last
* decision a near tie, so the code may move by one and the offset change its sign
* at the same size. The figure is therefore the change of the offset's magnitude.
* Unchopped, 1% of 41.5 uA would move the code by about four steps.
let leg_case_code_equal = $code_equal
let leg_case_code_long = $code_long
let leg_case_offset_na = $offset_long*1e9
let leg_case_change_na = abs(abs($offset_long) - abs($offset_equal))*1e9
print leg_case_code_equal leg_case_code_long leg_case_offset_na leg_case_change_na
.endc
