Ashquad noise estimates at the calibration decision and at the release of the QFG short
.include include/supplies.inc
.include include/loads.inc
.include include/static_logic.inc
.param short=1 load=1 autozero=0 swap=1 half=1 drive=0 probe=0
Vvdda vdda 0 {vdd}

* LADDER REFERENCES
* each ladder gets its own high reference so that an antiphase AC drive reaches the converter through the ladders' own 20 kOhm
Vrefh_true refh_true_source 0 {vrefh_level} ac {drive}
Rrefh_true refh_true_source vrefh_true 20
Vrefh_inverted refh_inverted_source 0 {vrefh_level} ac {-drive}
Rrefh_inverted refh_inverted_source vrefh_inverted 20

* CODES AT 128
xd7 logic_high d7 vccd logic_drive
xd6 logic_low d6 vccd logic_drive
xladder_true d7 d6 d6 d6 d6 d6 d6 d6 vrefh_true vrefl inp vdda 0 aq_ladder
xladder_inverted d7 d6 d6 d6 d6 d6 d6 d6 vrefh_inverted vrefl inn vdda 0 aq_ladder

* CONTROLS
* Each control is a static level through a kit buffer. The states are the decision
* (short, legs crossed, autozero off, half step in), release (legs straight, half step
* out, autozero off) and running (short open, pins served).
xlow logic_low low vccd logic_drive
xhigh logic_high high vccd logic_drive
Vshort short_source 0 {short*vccd}
Rshort short_source short_in 1k
xshort short_in qfg_short vccd logic_drive
Vload load_source 0 {load*vccd}
Rload load_source load_in 1k
xload load_in cal_load vccd logic_drive
Vswap swap_source 0 {swap*vccd}
Rswap swap_source swap_in 1k
xswap swap_in cal_swap vccd logic_drive
Vautozero autozero_source 0 {autozero*vccd}
Rautozero autozero_source autozero_in 1k
xautozero autozero_in comp_az vccd logic_drive
Vhalf half_source 0 {half*vccd}
Rhalf half_source half_in 1k
xhalf half_in trim_half vccd logic_drive

* CIRCUIT
xbias ibias vrefl vb vbp vbn vcn vcp ibias_trim ibias_comp vdda 0 aq_bias
xvi inp inn outp_i outn_i qfg_short vb vbp vbn vcn vcp vdda 0 aq_vi
xtrim high low low low low low trim_half outp_i outn_i ibias_trim vdda 0 aq_trim
xcalload outp_i outn_i outp outn legp legn cal_load cal_swap vdda 0 aq_calload
xcomp legn legp comp_az low comp_out ibias_comp vdda 0 aq_comp
Ccomp_out comp_out 0 5f

* GATE HOLD
* With the short open an operating point has nothing to set the floating gates, so
* 1 GOhm holds each at VB, as the short did before release. Its noise is negligible.
Rhold_a xvi.ga vb 1g
Rhold_b xvi.gb vb 1g

* PROBES
* Test current between the legs, zero except in the gain run of the comparator
Iprobe legp legn dc 0 ac {probe}
* Difference of the two battery voltages, a sense element outside the circuit
Ebattery battery 0 vol='v(xvi.ga) - v(xvi.xb) - v(xvi.gb) + v(xvi.xa)'
Rbattery battery 0 1meg

* KLU breaks .noise, so the whole bench solves with the sparse solver.
.options sparse

.control
set num_threads=1
let kb = 1.380649e-23
let tk = 273.15 + $temp
let ccoup = 0.25e-12

* DECISION POINT
* A decision compares the preamplifier output at the latch clock (t2, legs crossed)
* with the one stored when autozero ended 17 cycles before (t1, legs straight). The
* converter's noise turns sign with the crossing and enters as n(t1) + n(t2), weight
* 4 cos^2(pi f T); the comparator's own noise and the Rcal legs', which stay put,
* enter as n(t2) - n(t1), weight 4 sin^2(pi f T). Both are read here in the decision
* state, autozero off and legs crossed. The latch inputs float at their gmin level;
* holding them at the bias diode's level through 1 GOhm moved the tt figures by 0.1%.
op
let r_legs = @r.xcalload.xrcal_p.rhead[resistance] + @r.xcalload.xrcal_p.rbody[resistance] + @r.xcalload.xrcal_n.rhead[resistance] + @r.xcalload.xrcal_n.rbody[resistance]
let leg_level_v = max(v(legp), v(legn))
set legs = "$&r_legs"
print leg_level_v r_legs

* Leg-to-preamplifier gain, from a test current between the legs
alterparam probe=1
reset
ac lin 1 1k 1k
let preamp_gain = abs(v(xcomp.dn) - v(xcomp.dp))/abs(v(legn) - v(legp))
set gain = "$&preamp_gain"
print preamp_gain
alterparam probe=0
reset

* kT/C of the two storage capacitors, sampled when autozero opens, referred to the legs
let storage_v = sqrt(2*kb*tk/ccoup)/$gain
set storage = "$&storage_v"

* Every device's noise at the preamplifier output, 10 Hz to 10 GHz. The summary
* argument (the last 1) keeps each device's own spectrum in the plot, so one run
* separates the parts without changing any device. noise_post.py groups them by
* instance path, the comparator (xcomp) and the legs (Rcal and their capacitor
* switches) against everything ahead of the crossing, weights each group, divides by
* the gain and adds the groups and the kT/C as powers. The trim, bias, ladders, logic
* and transmission gates count with the converter.
noise v(xcomp.dn, xcomp.dp) vrefh_true dec 20 10 10g 1
setplot noise1
write noise_decision.raw
echo "preamp_gain $gain" > noise_decision.txt
echo "r_legs $legs" >> noise_decision.txt
echo "storage_v $storage" >> noise_decision.txt
echo "temperature_c $temp" >> noise_decision.txt

* RELEASE POINT
* Legs straight, half step out and autozero off, the short still closed. What the
* short leaves on the two batteries when it opens is frozen, so their difference is
* integrated from 10 kHz, about one calibration time, to 10 GHz.
alterparam swap=0
alterparam half=0
alterparam autozero=0
reset
noise v(battery) vrefh_true dec 20 10k 10g
setplot noise4
set battery_rms = "$&onoise_total"

* Battery difference to differential output, in running with the pins served, at 1 MHz
alterparam short=0
alterparam load=0
alterparam drive=1
reset
ac lin 1 1meg 1meg
let conductance = abs(i(vmeasp) - i(vmeasn))/abs(v(inp) - v(inn))
print conductance
let battery_noise_uv = $battery_rms*1e6
let release_noise_na = 3*$battery_rms*conductance*1e9
print battery_noise_uv
echo "release_noise_na is a .noise estimate: 3 sigma of the battery difference frozen at release, times the output conductance"
print release_noise_na
.endc
.end
