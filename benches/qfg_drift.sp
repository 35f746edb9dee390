Ashquad QFG gate equilibrium under a full-scale 1 MHz sine
.include $HEADER
.include $NETLIST
.include $ROOT/analog/ashquad_analog.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/loads.inc
.include $ROOT/benches/include/static_logic.inc
.include $ROOT/benches/include/code_stream.inc
Vvdda vdda 0 {vdd}

* CONTROLS
* running state, trim at 100000; the QFG short is closed at the transient's operating point, opens at 0.4 us
* with both ladders at 128, and stays open in the DC sweeps
xlow logic_low low vccd logic_drive
xhigh logic_high high vccd logic_drive
Vshort short_source 0 dc 0 pwl(0 {vccd} 0.4u {vccd} 0.4002u 0)
Rshort short_source short_in 1k
xshort short_in qfg_short vccd logic_drive
xanalog cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ high low low low low low low qfg_short low low low low comp_out
+ outp outn vrefh vrefl ibias vdda 0 ashquad_analog
Ccomp_out comp_out 0 5f

* TEST CHARGE
* 12 fC, about 2 mV on each gate in opposite directions, at 2.5 us; the period from 2.6 us measures its effect on the offset
Itest_a 0 xanalog.xvi.ga pwl(0 0 2.5u 0 2.501u 1.2u 2.51u 1.2u 2.511u 0)
Itest_b xanalog.xvi.gb 0 pwl(0 0 2.5u 0 2.501u 1.2u 2.51u 1.2u 2.511u 0)

* FORCING
* Each gate, and each pseudo-resistor's bias node, can be forced to VB plus the swept offset through an ammeter.
* The 1e30 Ohm links leave the transient untouched and are set to 1 MOhm for the sweeps, which keeps the ammeters'
* rounding near 1e-22 A where 1 mOhm would leave 1e-13 A; each sweep records the gate's own level.
Vforce force xanalog.vb 0
Vgate_a force gate_force_a 0
Rgate_a gate_force_a xanalog.xvi.ga 1e30
Vgate_b force gate_force_b 0
Rgate_b gate_force_b xanalog.xvi.gb 1e30
Vnode_a force node_force_a 0
Rnode_a node_force_a xanalog.xvi.$NODE_A 1e30
Vnode_b force node_force_b 0
Rnode_b node_force_b xanalog.xvi.$NODE_B 1e30

.control
set num_threads=1

* DC CURVES
* The pseudo-resistor's conductance is near 1e-13 S at -40 C, where the operating point fails to converge with
* gmin at 1e-15 S. Each curve is swept at gmin and at twice gmin, and the measurement takes the currents to zero
* gmin. They are linear in gmin, since every junction at the forced gate lies between held nodes.
* The sweeps run before the transient, since a DC sweep after it starts from the logic's last state and fails.
* Steps of 3 mV read within 3 nA of offset of steps of 2 mV, in five ss_cold samples and three at tt.
option gmin=1e-13 abstol=1e-18
alter rgate_a = 1e6
alter rgate_b = 1e6
dc vforce -0.3 0.3 3m
wrdata drift_gate.txt v(xanalog.xvi.ga) v(xanalog.xvi.$NODE_A) i(vgate_a) v(xanalog.xvi.gb) v(xanalog.xvi.$NODE_B) i(vgate_b)
alter rnode_a = 1e6
alter rnode_b = 1e6
dc vforce -0.3 0.3 3m
wrdata drift_other.txt i(vgate_a) i(vgate_b)
option gmin=2e-13
dc vforce -0.3 0.3 3m
wrdata drift_other_twice.txt i(vgate_a) i(vgate_b)
alter rnode_a = 1e30
alter rnode_b = 1e30
dc vforce -0.3 0.3 3m
wrdata drift_gate_twice.txt i(vgate_a) i(vgate_b)

* SINE
option gmin=1e-12 abstol=1e-12
alter rgate_a = 1e30
alter rgate_b = 1e30
alter rnode_a = 1e30
alter rnode_b = 1e30
* the short's source takes the logic level at the operating point, read from the last sweep
let short_on = v(vccd)[0]
alter vshort dc = $&short_on
tran 0.5n 3.6u 0 4n
wrdata drift_wave.txt v(xanalog.xvi.ga) v(xanalog.xvi.$NODE_A) v(xanalog.xvi.gb) v(xanalog.xvi.$NODE_B) v(xanalog.vb) i(vmeasp) i(vmeasn)
.endc
.end
