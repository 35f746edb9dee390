Ashquad whole circuit powered up over 100 us, with enable raised while the supply still ramps
.include include/whole_circuit.inc

* ANALYSIS
* one whole period of the sine from 101.5 us, after the supply has settled; steps of at most 10 ns between edges
.tran 1n 102.5u 0 10n
.save v(vdda) v(enable) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vmeasp) i(vmeasn) i(vvdda)
.save v(qfg_short) v(comp_clk) v(comp_out) v(xanalog.vb) v(xanalog.xvi.ga) v(xanalog.xvi.gb) v(xanalog.legp) v(xanalog.legn)
.control
set num_threads=1

* SLOW POWER-UP
* both supplies ramp over 100 us in place of 1 us, and enable rises at 80 us, where a power-on reset at 80% of the supply would release it
* so the settle phase and the search run while the supply rises from 1.44 to 1.75 V at tt
let supply = @vvdda[pwl]
let vdda_level = supply[3]
let logic = @vvccd_ramp[pwl]
let vccd_level = logic[3]
alter @vvdda[pwl] = [ 0 0 100u $&vdda_level ]
alter @vvccd_ramp[pwl] = [ 0 0 100u $&vccd_level ]
alter @venable[pwl] = [ 0 0 80u 0 80.0002u $&vccd_level ]
run
wrdata top_wave.txt i(vmeasp) i(vmeasn) i(vvdda)
wrdata power_up_wave.txt v(vdda) v(enable) v(ready) v(qfg_short) v(comp_clk) v(comp_out) v(xanalog.vb) v(xanalog.xvi.ga) v(xanalog.xvi.gb) v(xanalog.legp) v(xanalog.legn) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* CALIBRATION TIME AND CODE
* 0.8 V lies near half of every corner's logic supply
meas tran t_enable when v(enable)=0.8 rise=1
meas tran t_ready when v(ready)=0.8 rise=1
let cal_time_us = (t_ready - t_enable) * 1e6
print cal_time_us
let trim_code = 0
let weight = 32
foreach bit trim5 trim4 trim3 trim2 trim1 trim0
  meas tran level find v($bit) at=102u
  if level > 0.8
    let trim_code = trim_code + weight
  end
  let weight = weight / 2
end
print trim_code

* SUPPLY AT EACH PHASE
meas tran t_search when v(comp_clk)=0.8 rise=1
meas tran t_open when v(qfg_short)=0.8 fall=1
meas tran vdda_at_search find v(vdda) at=$&t_search
meas tran vdda_at_release find v(vdda) at=$&t_open
meas tran vb_at_release find v(xanalog.vb) at=$&t_open
print vdda_at_search vdda_at_release vb_at_release
.endc
