Ashquad settled offset: calibration through the logic, then the QFG gates' equilibrium under the full-scale sine
.include $HEADER
.include $NETLIST
.include $ROOT/benches/include/whole_circuit.inc

* TEST CHARGE
* 12 fC, about 2 mV on each gate in opposite directions, at 20.5 us; the period from 20.6 us measures its effect on the offset
Itest_a 0 xanalog.xvi.ga pwl(0 0 20.5u 0 20.501u 1.2u 20.51u 1.2u 20.511u 0)
Itest_b xanalog.xvi.gb 0 pwl(0 0 20.5u 0 20.501u 1.2u 20.51u 1.2u 20.511u 0)

* FORCING
* Each gate, and each pseudo-resistor's bias node, can be forced to VB plus the swept offset through an ammeter.
* The 1e30 Ohm links leave the transient untouched. For the sweeps the gate's link is 1 MOhm, which keeps its
* ammeter's rounding near 1e-22 A where 1 mOhm would leave 1e-13 A, and the bias node's is 1 Ohm, so that node
* holds the gate's level against its 2.8 MOhm Rb; each sweep records the levels it reached.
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
save v(xanalog.xvi.ga) v(xanalog.xvi.$NODE_A) v(xanalog.xvi.gb) v(xanalog.xvi.$NODE_B) v(xanalog.vb)
save i(vgate_a) i(vgate_b) i(vmeasp) i(vmeasn) v(ready) v(qfg_short) v(comp_clk) v(comp_out)
save v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* DC CURVES
* A DC sweep after a transient with the logic starts from the logic's last state and fails, so the sweeps come
* first. Their supplies take DC values; the drivers' own supply stays at 0 V, so every control, the QFG short
* among them, is low while the logic sits in reset. Each sweep runs at gmin and at twice gmin, from which the
* measurement takes the junctions' gmin current out at the levels each sweep reached. Every setting of gmin and
* reltol repeats the four sweeps, and the figures' change between settings is their resolution.
alter vvdda dc = $VDD
alter vvccd_ramp dc = 0
alter rgate_a = 1e6
alter rgate_b = 1e6
set names = ( $NAMES )
set gmins = ( $GMINS )
set reltols = ( $RELTOLS )
let setting = 0
foreach name $names
  let setting = setting + 1
  set gmin_once = $gmins[$&setting]
  let gmin_twice = 2 * $gmin_once
  option gmin=$gmin_once reltol=$reltols[$&setting] abstol=1e-18
  dc vforce -0.3 0.3 3m
  wrdata settled_gate_{$name}.txt v(xanalog.xvi.ga) v(xanalog.xvi.$NODE_A) i(vgate_a) v(xanalog.xvi.gb) v(xanalog.xvi.$NODE_B) i(vgate_b) v(xanalog.vb)
  alter rnode_a = 1
  alter rnode_b = 1
  dc vforce -0.3 0.3 3m
  wrdata settled_other_{$name}.txt v(xanalog.xvi.ga) v(xanalog.xvi.$NODE_A) i(vgate_a) v(xanalog.xvi.gb) v(xanalog.xvi.$NODE_B) i(vgate_b) v(xanalog.vb)
  option gmin=$&gmin_twice
  dc vforce -0.3 0.3 3m
  wrdata settled_other_twice_{$name}.txt v(xanalog.xvi.ga) v(xanalog.xvi.$NODE_A) i(vgate_a) v(xanalog.xvi.gb) v(xanalog.xvi.$NODE_B) i(vgate_b) v(xanalog.vb)
  alter rnode_a = 1e30
  alter rnode_b = 1e30
  dc vforce -0.3 0.3 3m
  wrdata settled_gate_twice_{$name}.txt v(xanalog.xvi.ga) v(xanalog.xvi.$NODE_A) i(vgate_a) v(xanalog.xvi.gb) v(xanalog.xvi.$NODE_B) i(vgate_b) v(xanalog.vb)
end

* CALIBRATION AND SINE
* from power-up, as in the whole-circuit bench. The operating point would start from the last sweep's solution and
* could find the comparator's latch in another state, so reset takes the circuit back to the deck as written, with
* its mismatch kept, and the options go back to the whole-circuit bench's.
reset
option gmin=1e-12 abstol=1e-12 reltol=$RELTOL
tran 1n 21.6u 0 10n
wrdata settled_wave.txt v(xanalog.xvi.ga) v(xanalog.xvi.$NODE_A) v(xanalog.xvi.gb) v(xanalog.xvi.$NODE_B) v(xanalog.vb) i(vmeasp) i(vmeasn)
wrdata settled_logic.txt v(ready) v(qfg_short) v(comp_clk) v(comp_out) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
