Ashquad model parameters of the converter and the trim DAC: offset, Gm over frequency, the QFG corners and the full-scale Gm
.include $HEADER
.include $NETLIST
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/loads.inc
.include $ROOT/benches/include/static_logic.inc
.param short_dc=0 hold=1g t5_level={vccd} t4_level=0 t3_level=0 t2_level=0 t1_level=0 t0_level=0 half_level=0
Vvdda vdda 0 {vdd}

* LADDER REFERENCES
* Each ladder gets its own high reference, so an antiphase drive reaches the converter through the
* ladders' own 20 kOhm. At code 128 a ladder passes half its high reference, so a sine of $AMPLITUDE V
* on each reference gives the differential fundamental of the full-scale code stream at the inputs.
Vrefh_true refh_true_source 0 dc {vrefh_level} ac 1 sin({vrefh_level} $AMPLITUDE 1meg 1u)
Rrefh_true refh_true_source vrefh_true 20
Vrefh_inverted refh_inverted_source 0 dc {vrefh_level} ac -1 sin({vrefh_level} -$AMPLITUDE 1meg 1u)
Rrefh_inverted refh_inverted_source vrefh_inverted 20

* CODES AT 128
xd7 logic_high d7 vccd logic_drive
xd6 logic_low d6 vccd logic_drive
xladder_true d7 d6 d6 d6 d6 d6 d6 d6 vrefh_true vrefl inp vdda 0 aq_ladder
xladder_inverted d7 d6 d6 d6 d6 d6 d6 d6 vrefh_inverted vrefl inn vdda 0 aq_ladder

* CONTROLS
* outputs on their pins; the QFG short is open in the small-signal runs unless short_dc says so,
* and in the transient closed at its operating point and open from 0.4 us, as in the sfdr bench
xlow logic_low low vccd logic_drive
Vshort short_source 0 dc {short_dc} pwl(0 {vccd} 0.4u {vccd} 0.4002u 0)
Rshort short_source short_in 1k
xshort short_in qfg_short vccd logic_drive

* TRIM WORD
Vt5 t5_source 0 {t5_level}
Vt4 t4_source 0 {t4_level}
Vt3 t3_source 0 {t3_level}
Vt2 t2_source 0 {t2_level}
Vt1 t1_source 0 {t1_level}
Vt0 t0_source 0 {t0_level}
Vhalf half_source 0 {half_level}
xt5 t5_source t5 vccd code_drive
xt4 t4_source t4 vccd code_drive
xt3 t3_source t3 vccd code_drive
xt2 t2_source t2 vccd code_drive
xt1 t1_source t1 vccd code_drive
xt0 t0_source t0 vccd code_drive
xhalf half_source trim_half vccd code_drive

* CIRCUIT
xbias ibias vrefl vb vbp vbn vcn vcp ibias_trim ibias_comp vdda 0 aq_bias
xvi inp inn outp_i outn_i qfg_short vb vbp vbn vcn vcp vdda 0 aq_vi
xtrim t5 t4 t3 t2 t1 t0 trim_half outp_i outn_i ibias_trim vdda 0 aq_trim
xcalload outp_i outn_i outp outn legp legn low low vdda 0 aq_calload
xcomp legn legp low low comp_out ibias_comp vdda 0 aq_comp
Ccomp_out comp_out 0 5f

* GATE HOLD
* With the short open an operating point has nothing to set the floating gates, and at -40 C
* leakage moves them by hundreds of mV, so a large resistor holds each at VB. Its corner with the
* battery is taken out of the measured one, from two runs at 1 and 10 GOhm.
Rhold_a xvi.ga vb {hold}
Rhold_b xvi.gb vb {hold}

.control
set num_threads=1

* OFFSET, COMMON MODE AND REFERENCES
* gates at VB, trim at 100000 with trim_half off, as the calibration sees them
op
let model_offset_100000_a = i(vmeasp) - i(vmeasn)
let model_common_a = (i(vmeasp) + i(vmeasn)) / 2
let model_vrefh_v = (v(vrefh_true) + v(vrefh_inverted)) / 2
let model_vrefl_v = v(vrefl)
let rcal_p = @r.xcalload.xrcal_p.rhead[resistance] + @r.xcalload.xrcal_p.rbody[resistance]
let rcal_n = @r.xcalload.xrcal_n.rhead[resistance] + @r.xcalload.xrcal_n.rbody[resistance]
let model_rcal_ohm = (rcal_p + rcal_n) / 2
print model_offset_100000_a model_common_a model_vrefh_v model_vrefl_v model_rcal_ohm

* BODY SHARES
* the review cases stretch a resistor's body and keep its heads
let model_rcal_body_share = @r.xcalload.xrcal_p.rbody[resistance] / rcal_p
let msb_head = @r.xladder_true.xra7.rhead[resistance] + @r.xladder_true.xrb7.rhead[resistance]
let msb_body = @r.xladder_true.xra7.rbody[resistance] + @r.xladder_true.xrb7.rbody[resistance]
let model_msb_body_share = msb_body / (msb_head + msb_body)
print model_rcal_body_share model_msb_body_share

* GM OVER FREQUENCY
* 0.01 Hz to 10 MHz, ten points a decade, holds at 1 GOhm
ac dec 10 0.01 10meg
let vdiff = v(inp) - v(inn)
let gm = (i(vmeasp) - i(vmeasn)) / vdiff
let coupling = v(xvi.ga) / v(xvi.xb)
let bootstrap = v(xvi.pba) / v(xvi.xb)
wrdata model_ac_hold1.txt vdiff gm coupling bootstrap

* HOLDS AT 10 GOHM
alterparam hold = 10g
reset
ac dec 10 0.01 10meg
let vdiff = v(inp) - v(inn)
let gm = (i(vmeasp) - i(vmeasn)) / vdiff
let coupling = v(xvi.ga) / v(xvi.xb)
let bootstrap = v(xvi.pba) / v(xvi.xb)
wrdata model_ac_hold10.txt vdiff gm coupling bootstrap
alterparam hold = 1g

* GATES HELD BY THE SHORT
alterparam short_dc = $VCCD
reset
ac dec 10 10 100k
let vdiff = v(inp) - v(inn)
let gm = (i(vmeasp) - i(vmeasn)) / vdiff
let coupling = v(xvi.ga) / v(xvi.xb)
let bootstrap = v(xvi.pba) / v(xvi.xb)
wrdata model_ac_short.txt vdiff gm coupling bootstrap
alterparam short_dc = 0

* TRIM LAW
* codes 0 and 63 for the unit, then 32 with the half step; 32 without it is the first operating point
alterparam t5_level = 0
reset
op
let model_trim_0_a = i(vmeasp) - i(vmeasn)
print model_trim_0_a
alterparam t4_level = $VCCD
alterparam t3_level = $VCCD
alterparam t2_level = $VCCD
alterparam t1_level = $VCCD
alterparam t0_level = $VCCD
alterparam t5_level = $VCCD
reset
op
let model_trim_63_a = i(vmeasp) - i(vmeasn)
print model_trim_63_a
alterparam t4_level = 0
alterparam t3_level = 0
alterparam t2_level = 0
alterparam t1_level = 0
alterparam t0_level = 0
alterparam half_level = $VCCD
reset
op
let model_trim_32_half_a = i(vmeasp) - i(vmeasn)
print model_trim_32_half_a
alterparam half_level = 0

* FULL-SCALE SINE
* one whole period from 1.5 us, 1.1 us after the short opens, as the sfdr bench takes it
reset
tran 1n 2.5u 0 4n
wrdata model_sine.txt i(vmeasp) i(vmeasn) v(inp) v(inn)
.endc
