Ashquad whole circuit with its calibration logic: power-up, calibration and a full-scale 1 MHz sine
.include include/whole_circuit.inc

* ANALYSIS
* one whole period of the sine from 19.5 us, half a microsecond after ready; steps of at most 10 ns between edges
.tran 1n 20.5u 0 10n
.save v(enable) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vmeasp) i(vmeasn) i(vvdda)
.save v(comp_clk) v(qfg_short) v(cal_load) v(xanalog.xvi.ga) v(xanalog.xvi.gb) v(xanalog.vb) v(xanalog.legp) v(xanalog.legn)
.save v(comp_az) v(cal_swap) v(comp_out) v(xanalog.xvi.a) v(xanalog.xvi.b) v(xanalog.outp_i) v(xanalog.outn_i)
.save v(xanalog.xcomp.xp) v(xanalog.xcomp.xn) v(xanalog.xcomp.dp) v(xanalog.xcomp.dn)
.control
set num_threads=1
run
wrdata top_wave.txt i(vmeasp) i(vmeasn) i(vvdda)
wrdata trim_wave.txt v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
wrdata calibration_wave.txt v(cal_load) v(comp_az) v(cal_swap) v(comp_clk) v(comp_out) v(xanalog.xvi.ga) v(xanalog.xvi.gb) v(xanalog.vb) v(xanalog.xvi.a) v(xanalog.xvi.b) v(xanalog.legp) v(xanalog.legn) v(xanalog.outp_i) v(xanalog.outn_i) v(xanalog.xcomp.xp) v(xanalog.xcomp.xn) v(xanalog.xcomp.dp) v(xanalog.xcomp.dn)
rusage totcputime

* CALIBRATION TIME AND CODE
* 0.8 V lies near half of every corner's logic supply
meas tran t_enable when v(enable)=0.8 rise=1
meas tran t_ready when v(ready)=0.8 rise=1
let cal_time_us = (t_ready - t_enable) * 1e6
print cal_time_us
let trim_code = 0
let weight = 32
foreach bit trim5 trim4 trim3 trim2 trim1 trim0
  meas tran level find v($bit) at=20u
  if level > 0.8
    let trim_code = trim_code + weight
  end
  let weight = weight / 2
end
print trim_code

* QFG GATES AT THE FIRST DECISION
* Each gate is compared with the level of VB just before the short opens, which the
* batteries store, so a VB still on its way is counted too.
meas tran t_decide when v(comp_clk)=0.8 rise=1
meas tran t_open when v(qfg_short)=0.8 fall=1
let t_stored = t_open - 20n
meas tran gate_a find v(xanalog.xvi.ga) at=$&t_decide
meas tran gate_b find v(xanalog.xvi.gb) at=$&t_decide
meas tran bias_stored find v(xanalog.vb) at=$&t_stored
let qfg_gate_vb_mv = max(abs(gate_a - bias_stored), abs(gate_b - bias_stored))*1e3
let qfg_gate_pair_mv = abs(gate_a - gate_b)*1e3
print qfg_gate_vb_mv qfg_gate_pair_mv

* LEG LEVELS DURING CALIBRATION
* From the first search step to the fall of cal_load
meas tran t_unload when v(cal_load)=0.8 fall=1
meas tran t_swap when v(cal_swap)=0.8 rise=1
let t_search = t_swap - 0.8u
meas tran legp_high max v(xanalog.legp) from=$&t_search to=$&t_unload
meas tran legn_high max v(xanalog.legn) from=$&t_search to=$&t_unload
meas tran legp_low min v(xanalog.legp) from=$&t_search to=$&t_unload
meas tran legn_low min v(xanalog.legn) from=$&t_search to=$&t_unload
let leg_v_high = max(legp_high, legn_high)
let leg_v_low = min(legp_low, legn_low)
print leg_v_high leg_v_low
.endc
