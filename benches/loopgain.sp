Ashquad cross-coupling loop gain with both batteries broken
.include $HEADER
.include $NETLIST
.include $OPEN
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/static_logic.inc
.include $ROOT/benches/include/mid_codes.inc
Vvdda vdda 0 {vdd}

* CIRCUIT
* running state, both ladders at 128, trim at 100000, outputs on their pins
xlow logic_low low vccd logic_drive
xhigh logic_high high vccd logic_drive
xladder_true code_msb code_low code_low code_low code_low code_low code_low code_low vrefh vrefl inp vdda 0 aq_ladder
xladder_inverted code_msb code_low code_low code_low code_low code_low code_low code_low vrefh vrefl inn vdda 0 aq_ladder
xbias ibias vrefl vb vbp vbn vcn vcp ibias_trim ibias_comp vdda 0 aq_bias
xvi inp inn outp_i outn_i low vb vbp vbn vcn vcp vdda 0 break_a break_b aq_vi_open
xtrim high low low low low low low outp_i outn_i ibias_trim vdda 0 aq_trim
xcalload outp_i outn_i outp outn legp legn low low vdda 0 aq_calload
xcomp legn legp low low comp_out ibias_comp vdda 0 aq_comp
Ccomp_out comp_out 0 5f
Vcm vcm 0 0.9
Rloadp outp vcm 1k
Rloadn outn vcm 1k
Cloadp outp 0 1p
Cloadn outn 0 1p

* GATE HOLD
* an AC run has no calibration to set the floating gates, and at -40 C leakage moves them by hundreds of mV, so 1 GOhm holds each at VB as the QFG short does before release
Rhold_a xvi.ga vb 1g
Rhold_b xvi.gb vb 1g

* TEST SIGNAL
* antiphase on the two battery plates, with the DC level of the source nodes they replace
Vtest_a break_a 0 dc 0.8 ac -0.5
Vtest_b break_b 0 dc 0.8 ac 0.5

.control
set num_threads=1
ac dec 20 1k 1g
let gain = (v(xvi.xb) - v(xvi.xa)) / (v(break_b) - v(break_a))
let magnitude = mag(gain)
meas ac loop_gain max magnitude
meas ac loop_gain_1mhz find magnitude at=1meg
.endc
.end
