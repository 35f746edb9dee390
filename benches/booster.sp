Ashquad loop gain of a fold cascode booster or a bootstrap branch, broken at one gate or capacitor plate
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
xvi inp inn outp_i outn_i low vb vbp vbn vcn vcp vdda 0 aq_vi_booster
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
* an AC run has no calibration to set the floating gates, so 1 GOhm holds each at VB as the QFG short does before release
Rhold_a xvi.ga vb 1g
Rhold_b xvi.gb vb 1g

.control
set num_threads=1
ac dec 40 1k 10g
let gain = (0 - v(xvi.$FOLD)) / v(xvi.$SENSE)
let magnitude = mag(gain)
let phase = 180 / pi * ph(gain)
meas ac peak_gain max magnitude
print peak_gain
* a bootstrap run has no crossover, so the measures below fail there and only peak_gain is read
meas ac dc_gain find magnitude at=1k
meas ac unity_hz when magnitude=1 fall=1
meas ac unity_phase find phase when magnitude=1 fall=1
meas ac dc_phase_deg find phase at=1k
* the phase is wrapped, so a lag beyond 180 degrees reads positive and gives a negative margin
let phase_margin_deg = 180 + unity_phase
if unity_phase > 0
let phase_margin_deg = unity_phase - 180
end
let unity_mhz = unity_hz / 1e6
print dc_gain unity_mhz phase_margin_deg dc_phase_deg
.endc
.end
