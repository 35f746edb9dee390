Ashquad case: one calibration leg 1% long, change of the offset that the first decision trims to
.include ../../benches/include/whole_circuit.inc

* ANALYSIS
* to just after the first decision, at 10.8 us
.tran 1n 11u 0 10n
.save v(comp_az) v(comp_clk) v(xanalog.legp) v(xanalog.legn)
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

  * Chopped leg difference at the first decision
  * What the comparator compares, the crossed legs just before the latch clock against
  * the straight legs when autozero ended.
  let legs = v(xanalog.legp) - v(xanalog.legn)
  meas tran t_stored when v(comp_az)=0.8 fall=1
  meas tran t_latch when v(comp_clk)=0.8 rise=1
  let t_crossed = t_latch - 5n
  meas tran legs_stored find legs at=$&t_stored
  meas tran legs_crossed find legs at=$&t_crossed
  let chopped = legs_crossed - legs_stored
  if $stretch < 1.005
    set chopped_equal = "$&chopped"
  else
    set chopped_long = "$&chopped"
  end
end
let r_legs = @r.xanalog.xcalload.xrcal_p.rhead[resistance] + @r.xanalog.xcalload.xrcal_p.rbody[resistance] + @r.xanalog.xcalload.xrcal_n.rhead[resistance] + @r.xanalog.xcalload.xrcal_n.rbody[resistance]

* CHANGE
* The chopped load removes the leg mismatch, so the chopped difference that the first
* decision reads should not move. Its change over Rp + Rn is the change of the offset
* that the search trims to. Unchopped, 1% of 41.5 uA would read as 415 nA.
let leg_case_change_na = abs($chopped_long - $chopped_equal)/r_legs*1e9
print leg_case_change_na
.endc
