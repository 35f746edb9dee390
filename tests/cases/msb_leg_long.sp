Ashquad case: one MSB leg of the true ladder 1% long, change of the offset after calibration
.include ../../benches/include/whole_circuit.inc

* ANALYSIS
* output step 1/1024 us, the whole-circuit bench's grid; steps of at most 10 ns between edges
.tran 0.9765625n 20.5u 0 10n
.save v(enable) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vmeasp) i(vmeasn)
.control
set num_threads=1

* TWO RUNS
* The same circuit runs with equal ladders, then with both units of the 2R leg of bit 7
* of the true ladder stretched by 1%, their heads kept. alter takes a length in the
* kit's unit of 1 um (its .option scale), and ngspice reads it back in metres. Each
* run makes its own plot, so the results are kept in shell variables.
let body_a = @r.xanalog.xladder_true.xra7.rbody[l]
let body_b = @r.xanalog.xladder_true.xrb7.rbody[l]
set length_a = "$&body_a"
set length_b = "$&body_b"
foreach stretch 1 1.01
  alter @r.xanalog.xladder_true.xra7.rbody[l] = $length_a*$stretch*1e6
  alter @r.xanalog.xladder_true.xrb7.rbody[l] = $length_b*$stretch*1e6
  run
  let length_ratio = @r.xanalog.xladder_true.xra7.rbody[l]/$length_a
  let resistance_now = @r.xanalog.xladder_true.xra7.rbody[resistance]
  print length_ratio resistance_now

  * Code and offset
  let trim_code = 0
  let weight = 32
  foreach bit trim5 trim4 trim3 trim2 trim1 trim0
    meas tran level find v($bit) at=20u > /dev/null
    if level > 0.8
      let trim_code = trim_code + weight
    end
    let weight = weight / 2
  end
  set code_now = "$&trim_code"
  * The mean is taken over the 1024 points of an even grid from 19.5 us, the whole-circuit
  * bench's period. meas avg starts at the first solver point after its from time and leaves out the
  * interval before it, up to 4 ns of a 17 uA difference here, which read as 32 nA.
  * linearize makes a new plot, so the code is kept in a shell variable first.
  linearize i(vmeasp) i(vmeasn)
  let difference = i(vmeasp) - i(vmeasn)
  let inside = (time ge 19.4995u) * (time lt 20.4995u)
  let offset_mean = mean(difference * inside) / mean(inside)
  if $stretch < 1.005
    set offset_equal = "$&offset_mean"
    set code_equal = "$code_now"
  else
    set offset_long = "$&offset_mean"
    set code_long = "$code_now"
  end
end

* CHANGE
* The calibration runs with both ladders at 128 and cannot see the step that the
* batteries store at release. A longer MSB leg lowers the true ladder's output at 128
* by a quarter of 1% of the 0.25 V span, 0.62 mV. Should the near tie of the last
* decision move the code, that step of the trim law, 100 nA a code (two units of 50 nA), is taken out.
let msb_case_code_equal = $code_equal
let msb_case_code_long = $code_long
let msb_case_offset_na = $offset_long*1e9
let msb_case_change_na = abs($offset_long - $offset_equal - ($code_long - $code_equal)*100e-9)*1e9
print msb_case_code_equal msb_case_code_long msb_case_offset_na msb_case_change_na
.endc
