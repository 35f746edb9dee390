Ashquad datasheet
=================

Ashquad is a self-calibrating 8-bit excitation DAC for an inductive position sensor on SKY130. It turns the sensor's 32 MS/s code stream into a differential 1 MHz sine of ±25 µA peak on each output, in antiphase. Two R-2R ladders of res_high_po turn the true and inverted codes into voltages 0.25 V apart at full scale, a quasi-floating-gate cross-quad converts their difference into current through 10 kΩ, and cascoded PMOS mirrors drive the pins. At enable the logic aq_cal nulls the output offset with a comparator on a chopped on-chip load and a 6-bit trim DAC.

The converter aq_vi is drawn (layout/aq_vi.tcl) and simulated from its extracted layout, capacitance only. The other analog blocks are simulated from their schematics, and the logic through Verilator in the whole-circuit bench. Each figure below names the run that made it and says whether it comes from transistors with the converter extracted, from the model, or from the routed logic.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vdda, vccd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 °C
   * - Code stream
     - 32 MS/s, 200 ps edges, from sky130_fd_sc_hd drivers
   * - Load on each output
     - 1 kΩ to 0.9 V and 1 pF
   * - Bias
     - 10 µA into ibias
   * - References
     - vrefh 0.31 V and vrefl 0.06 V, each through 20 Ω

Corners in CI are tt (1.8 V, 27 °C), ss_cold (1.62 V, -40 °C, resistors and capacitors high) and ff_hot (1.98 V, 125 °C, low), with six fixed-seed mismatch samples at each corner where a row asks for them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdda, vssa
     - supply
     - 1.62 to 1.98 V
     - analog supply
   * - vccd
     - supply
     - 1.62 to 1.98 V
     - logic supply
   * - ibias
     - in
     - 10 µA into the pin
     - bias current
   * - vrefh, vrefl
     - in
     - 0.31 V, 0.06 V
     - ladder references, low enough that the stack closes at ss_cold behind the regulated fold cascodes; vrefl also sets the fold level through the M1 replica in aq_bias
   * - clk, rst_n, code[7:0]
     - in
     - vccd
     - logic inputs of aq_cal; rst_n may be released at any phase of clk
   * - enable
     - in
     - vccd
     - starts the calibration at any phase of clk, once vdda and vccd are both within 1.62 to 1.98 V (Start-up)
   * - ready
     - out
     - vccd
     - calibration done
   * - outp, outn
     - out
     - current
     - DC ± 25 µA peak into 1 kΩ to 0.9 V and 1 pF

The DC current of each output is 44.4 µA at tt, 45.3 µA at ss_cold and 43.7 µA at ff_hot (model bench, common_a, converter extracted, CI run of commit 3699ecf).

Inner interfaces
----------------

.. list-table::
   :header-rows: 1

   * - Signal
     - Meaning
   * - trim[5:0]
     - a set bit k steers 2^k units to outp_i, a clear bit to outn_i, so the differential trim is (2k - 63) units; the unit is 49.7 nA at tt, 48.9 nA at ss_cold and 49.9 nA at ff_hot (model bench, CI run of commit 3699ecf), so the trim reaches 3.08 to 3.15 µA either way
   * - trim_half
     - 1 adds one unit to outn_i during the search, 0 turns it off
   * - comp_out
     - 1 when outp_i carries more current than outn_i; the logic clears the bit under test on 1
   * - qfg_short
     - 1 ties both floating gates to VB, each through one nfet_01v8_lvt of 0.6/1 µm
   * - cal_load, cal_swap
     - outputs on the legs, and crossed onto them
   * - comp_az, comp_clk
     - comparator output offset storage, and the latch's deciding edge

Transconductance
----------------

The cross-quad makes each output current (inp - inn)/R with R = 10 kΩ, through the batteries (89 × 89 µm MIM). M1 is pfet_01v8_lvt at 225/1.5 µm. The transconductance keeps a few losses: M2's output conductance (about 3.6% at every corner), M1's (about 2% at tt, more at 125 °C, where its intrinsic gain falls), the battery coupling loss 1 - α (0.8 to 1.4%) and the bootstrap branch (0.2%). The output mirrors of 30 fingers to 28 make them up, together with the 1.9% full-scale compression of the fundamental, so that gm_r sits at 1.006 at tt, 1.020 at ss_cold and 0.990 at ff_hot, and 0.991 to 1.013 at the crossings (CI run and `make crossings` of commit 3699ecf). M1's loss and 1 - α do not track the corners, so gm_r still moves by about 3% between ff_hot and ss_cold.

The offset before trim comes mostly from the Vt mismatch of the output mirrors' main devices and of the fold sinks. Each mirror's main devices stand on source resistors of about 1.65 kΩ, 14 parallel res_high_po strips under the input device and 15 under the output device, so the 28 to 30 ratio holds over the resistor corners. The resistors divide the devices' mismatch by 1 + gm Rs without a larger gate, so the mirror pole stays where it was, and their own mismatch averages over the strips. The mirror cascode bias vcp moves down with them through one strip at 5 µA. The fold sinks are 585/3, built of the bias master's 30/3 fingers as every NMOS copy is, and a 50 fF capacitor on each fold cascode's gate keeps the boosters' phase margin.

The fold level vcn comes from an M1 replica in aq_bias. Two M1 fingers at 2.5 µA with their gate at vrefl sit where node X does at the trough of the sine, and a diode of five M1 fingers at the same current hangs below them, so vcn is vrefl plus the difference of the two VSG, 0.115 V at ss_cold, 0.129 V at tt and 0.142 V at ff_hot (nominal), and M1 keeps a drain room that follows its own VSG. Each fold cascode is regulated by a small booster from its fold node to vcn, whose 15 µA tail is held still above a few MHz by 1 pF, so that the fold sink takes 0.16 to 0.38% of the signal over the corners and crossings (0.21, 0.19 and 0.31% at tt, ss_cold and ff_hot; gm bench in the CI run and `make crossings` of commit 3699ecf), above the plan's 0.2% since the 50 fF that keeps the boosters' margin with the larger sinks lowers their gain at 1 MHz, and each pseudo-resistor returns to a bootstrapped bias node that follows its gate's battery above about 60 kHz. A 1 pF capacitor on each converter input keeps the M1 gates from following their sources at high frequency, which with the ladder's 20 kΩ would otherwise raise the cross-coupling loop gain above one.

The QFG bias VB is the drop of two currents on two resistor strips in parallel that return to vssa. Four times a PTAT current grows with temperature as M2's saturation voltage does. The VSG of a regular pfet_01v8 diode less that of an lvt device at M2's density, across a third strip, sets a current that is nearly flat in temperature and rises as the lvt threshold falls. A quarter of it joins the PTAT current through an NMOS mirror at the input of the four-fold PMOS mirror into R2, so the lvt device keeps its drain room where VB sits high. M2 then keeps its drain room at the fast corner, whose lower VSG leaves the top sources room to spare, while VB holds at ss_cold, where the top sources have least room. The PTAT pair takes its reference current from the third strip, less 2.5 µA of the bench current, so that current grows a little faster than the PTAT current as the resistors fall. VB so moves by less than 6 mV between the resistor corners, and at ss, 1.62 V, -40 °C it is about 6 mV higher with them low than with them high, since the lower Rdeg swings more current through M2 there; it rises by about 40 mV from 1.62 to 1.98 V (operating points of aq_bias without mismatch, commit 3699ecf). VB sits 0.33, 0.48 and 0.66 V above vrefh at ss_cold, tt and ff_hot (start_fast_vb, CI run of commit 3699ecf). Over six samples M2 keeps at least 148 mV of headroom at ff, 1.62 V, -40 °C, and 52.5 mV at ss, 1.62 V, -40 °C with the passives low, nominal (headroom benches, `make crossings` on commit 3699ecf). Its source resistance is low enough that VB and the batteries it charges settle within the settle phase at ss_cold, and the sine survives a supply fall from 1.98 V at calibration to 1.62 V (supply_fall bench).

Calibration sequence
--------------------

The logic runs from the 32 MHz code clock (31.25 ns). enable may change at any phase of the clock: it passes a two-register synchroniser, which the synchronised reset clears, and only the synchronised enable drives the state machine. A change of enable is taken by the first rising edge after it; one that falls close to a rising edge may be taken by that edge or the next (the synchroniser's one cycle of uncertainty). It reaches the state machine two cycles after the edge that takes it. Deasserting enable so returns every control to the settle state two cycles after the edge that takes the fall. rst_n clears every register at once, and its release reaches the logic two cycles later through a reset synchroniser, so a release at any time is safe.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - State
   * - settle
     - 256
     - cp = cn = 128, qfg_short = 1, cal_load = 1, cal_swap = 0, trim = 100000, trim_half = 1; VB and the batteries settle
   * - search, each of 6 bits
     - 48
     - the bit is set; comp_az for 24 cycles with the outputs straight on the legs; one idle cycle; cal_swap for 21 cycles with the legs crossed, comp_clk for 4 cycles after 16; the bit is kept or cleared
   * - release
     - 16
     - trim_half = 0, then qfg_short = 0 after 8 cycles with both ladders still at 128
   * - run
     -
     - cal_load = 0, cp follows the code and cn its inverse, ready = 1

Enable to ready is 562 cycles, 17.56 µs, from the rising edge that takes enable: two in the enable synchroniser and the 560 of the sequence above. From the change at the pin that is 562 to 563 cycles, 17.56 to 17.59 µs, against the specification's 25 µs; the whole-circuit bench at tt, which raises enable between edges, reads 17.58 µs (`signoff sim signoff/ashquad.toml top --corner tt --samples 0`, 2026-12-25). The figure calibration_tt.png shows a whole-circuit run at tt, with the trim code as the search sets and clears its bits.

The search finds the trim once, at enable, and the offset after calibration holds at the temperature and supplies at which it ran. Afterwards it moves with temperature, more than with the supplies, since the trim code stays while the converter's offset drifts. Dropping enable and raising it again calibrates anew, from the settle phase.

The pins during calibration and at ready
----------------------------------------

Each pin current, i(vmeasp) or i(vmeasn) in the benches, is the current flowing from the pin into its load, 41.5 µA DC plus the sine; outp rises with the code. During calibration the pins carry no current and sit at the return level (0.9 V into 1 kΩ), while the converter outputs are switched onto the on-chip 17 kΩ calibration legs at 0.6 to 0.8 V. At ready the calibration load lets go of its leg capacitors first, then opens both leg paths, and closes the pin paths a few ns later through slow gate lines, once the converter's own current has lifted its outputs toward the pins' level. Each pin current then rises to its running value within a few ns and follows the code stream from about 10 ns after ready. The changeover row holds the largest excursion of either pin's current beyond zero and its running current within 200 ns of ready to ±41.5 µA (results table). At ss_cold the outputs rise past the pins' level before the pins close, and each pin's current peaks at 68.0 to 78.4 µA about 3 ns after ready, alike on both pins. At tt outn peaks at 42.8 to 44.6 µA within about 12 ns of ready and outp rises without overshoot. At ff_hot the pins close early, and each pin's current reverses to -4.3 to -8.1 µA for about 2 ns (whole-circuit bench, nominal and six samples at each corner, read from its waves in the CI run of commit 3699ecf).

The peak at ss_cold does not follow the code, so its excess over the running value depends on the code at ready. The row's figure, 27.5 to 35.3 µA at ss_cold, is for the bench's code at ready, where the pins run near 48 and 41 µA. With the code at ready near the sine's crest or trough one pin runs near its trough, about 19 µA at ss_cold, the same peak lies some 49 to 60 µA above it, and the row fails its band.

Start-up
--------

The analog part starts from a supply ramp with every node at zero and ibias present. The start-up benches ramp vdda over 1 µs and over 100 µs, with the QFG short closed and the outputs on their loads, and judge the last microsecond of 20 and of 110 µs: both fold nodes on vcn, each booster's output branch in saturation, VB above vrefh by M2's drain room, both gates on VB and each output's DC current between 30 and 50 µA, at every corner (the start rows of the results table). After the fast ramp the PMOS bias line rises with vdda through the gates of the top sources and is pulled down only by the master's 10 µA, so at ss_cold the converter starts about 3.5 µs after the ramp, which the settle phase covers.

enable must rise only once vdda and vccd are both within 1.62 to 1.98 V. The QFG short is driven from the logic supply, and below about 1.2 V it cannot tie the gates to VB: a run at tt with a 100 µs ramp and enable at 0.9 V ended at code 0 with 13.5 µA of offset, while enable at 1.44 V calibrated to code 32 with 0.047 µA (whole-circuit bench after the slow ramp, nominal, `make slow-power-up` with enable moved for the first).

Results
-------

The table holds every row of the sign-off configuration at every corner, as `signoff run signoff/ashquad.toml` measured it through `.ci/run` in a clean clone of commit 3699ecf on 2026-12-26, which ended SIGNOFF OPEN, with the two passives_against rows of `signoff run signoff/passives.toml` in the same run, which ended SIGNOFF PASS (their ss figure in the ss_cold column, their ff figure in the ff_hot column). Rows with samples give the range over the fixed-seed mismatch samples. At ss_cold sample 2 the settled bench's sweep at gmin 5e-14 S did not converge, so offset_settled and offset_equilibrium hold five samples there, and that run stands open under their pending rows. "extracted" means transistors with the converter from its extracted layout and the other blocks from their schematics; "model and extracted" compares the model, fitted to block runs, with the transistor path; the logic rows come from the RTL against the model and the flow rows from the routed layout of aq_cal. calibration_noise and release_noise are estimates from .noise. The rows marked pending stand in signoff/pending with their best figures and attempts. The start rows judge the last microsecond after a supply ramp of 1 µs (start_fast) and of 100 µs (start_slow): the larger distance of either fold node from vcn (fold), the least drain room of either booster's output branch (booster), VB above vrefh (vb), the larger distance of either gate from VB (gates), and the lower and higher DC current of the two outputs (low, high).

The drawn converter passes DRC and LVS in `signoff run signoff/aq_vi.toml` in the same CI run. Its input capacitance is 1.705 pF at tt, 1.900 pF at ss_cold and 1.648 pF at ff_hot against 1.0 to 1.7 pF (extracted, pending), and it covers 130092 µm² against 150000 µm².

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - State
   * - function_typical
     - ≥ 23.75 and ≤ 26.25 µA
     - 24.74 to 24.74
     - 
     - 
     - extracted
     - met
   * - function
     - ≥ 20 and ≤ 30 µA
     - 24.74 to 24.74
     - 22.76 to 22.82
     - 26.66 to 26.67
     - extracted
     - met
   * - sfdr, differential (outp - outn)
     - ≥ 40 dB
     - 43.14
     - 44.82
     - 42.7
     - extracted
     - met
   * - gm_r
     - ≥ 0.97 and ≤ 1.03
     - 1.006
     - 1.02
     - 0.9905
     - extracted
     - met
   * - offset_after, 6 samples
     - ≤ 0.2 µA
     - 0.003445 to 0.06168
     - 0.02029 to 0.06175
     - 0.001733 to 0.08114
     - extracted
     - met
   * - cal_time
     - ≤ 25 us
     - 17.58
     - 17.58
     - 17.58
     - extracted
     - met
   * - ripple, 8 samples
     - ≤ 20 nA
     - 0.5187 to 3.118
     - 1.82 to 7.279
     - 0.3455 to 3.333
     - extracted
     - met
   * - supply_current
     - ≤ 0.7 mA
     - 0.4213
     - 
     - 
     - extracted
     - met
   * - model_agreement
     - ≤ 1 %
     - 0.1136
     - 0.1253
     - 0.1194
     - model and extracted
     - met
   * - loop_gain
     - ≤ 0.9
     - 0.5233
     - 0.5573
     - 0.6109
     - extracted
     - met
   * - offset_before, 8 samples
     - stated, µA
     - -0.4335 to 1.171
     - -0.4656 to 1.294
     - -0.4473 to 1.042
     - extracted
     - stated
   * - sfdr_stretch
     - ≥ 50 dB
     - 43.14
     - 
     - 
     - extracted
     - stretch
   * - ripple_stretch, 8 samples
     - ≤ 6 nA
     - 0.5187 to 3.118
     - 1.82 to 7.279
     - 0.3455 to 3.333
     - extracted
     - stretch, missed at ss_cold
   * - logic_bench
     - ≤ 0
     - 0
     - 
     - 
     - RTL and model
     - met
   * - logic_reset
     - ≤ 0
     - 0
     - 
     - 
     - RTL and model
     - met
   * - flow_violations
     - ≤ 0
     - 0
     - 
     - 
     - routed layout
     - met
   * - slack_slow_setup
     - ≥ 0 ns
     - 1.282
     - 
     - 
     - routed layout
     - met
   * - slack_slow_hold
     - ≥ 0 ns
     - 0.3809
     - 
     - 
     - routed layout
     - met
   * - slack_fast_setup
     - ≥ 0 ns
     - 1.811
     - 
     - 
     - routed layout
     - met
   * - slack_fast_hold
     - ≥ 0 ns
     - 0.1161
     - 
     - 
     - routed layout
     - met
   * - msb_mismatch_case
     - ≥ 100 and ≤ 125 nA
     - 124.3
     - 117.3
     - 132.7
     - extracted
     - listed miss
   * - offset_settled, 6 samples (magnitude plus the change over two sweep settings)
     - ≤ 0.2 µA
     - 0.009133 to 0.05797
     - 0.0769 to 0.4926, five samples
     - 0.01614 to 0.06768
     - extracted
     - pending, ss_cold unresolved
   * - offset_equilibrium, 6 samples (magnitude plus the change over two sweep settings)
     - ≤ 0.2 µA
     - 0.005087 to 0.05163
     - 0.04527 to 0.4371, five samples
     - 0.01291 to 0.04088
     - extracted
     - pending, ss_cold unresolved
   * - headroom, 6 samples
     - ≥ 0.03 V
     - 0.04653 to 0.05344
     - 0.04613 to 0.05272
     - 0.03873 to 0.04562
     - extracted
     - met
   * - sfdr_fast_cold, ff, 1.62 V, -40 °C, passives low
     - ≥ 40 dB
     - 
     - 
     - 44.96
     - extracted
     - met
   * - sfdr_passives_against, ss, 1.62 V, -40 °C, passives low, and ff, 1.98 V, 125 °C, passives high (signoff/passives.toml)
     - ≥ 40 dB
     - 
     - 42.62
     - 41.14
     - extracted
     - met
   * - headroom_passives_against, the same two crossings (signoff/passives.toml)
     - ≥ 0.03 V
     - 
     - 0.03595
     - 0.04635
     - extracted
     - met
   * - supply_fall
     - ≥ 20 and ≤ 30 µA
     - 24.94
     - 23.36
     - 26.71
     - extracted
     - met
   * - trim_span
     - ≥ 3 µA
     - 3.131
     - 3.079
     - 3.145
     - model bench, trim and bias from their schematics
     - met
   * - comp_step_share
     - ≤ 1
     - 0.05435
     - 0.03688
     - 0.09842
     - model and extracted
     - met
   * - comp_overload
     - ≥ 1
     - 1
     - 1
     - 1
     - extracted
     - met
   * - comp_recovery
     - ≥ 1
     - 1
     - 1
     - 1
     - extracted
     - met
   * - leg_mismatch_case
     - ≤ 50 nA
     - 0.05016
     - 0.1576
     - 0.07411
     - extracted
     - met
   * - calibration_noise
     - ≤ 25 nA
     - 38.98
     - 32.03
     - 54.1
     - extracted
     - pending
   * - release_noise
     - ≤ 40 nA
     - 19.03
     - 15.17
     - 23.51
     - extracted
     - met
   * - booster_margin
     - ≥ 45 deg
     - 54.26
     - 57.04
     - 50.77
     - extracted
     - met
   * - bootstrap_loop
     - ≤ 0.5
     - 0.05339
     - 0.06434
     - 0.0468
     - extracted
     - met
   * - function_samples, 6 samples
     - ≥ 20 and ≤ 30 µA
     - 24.59 to 24.81
     - 22.66 to 22.88
     - 26.5 to 26.74
     - extracted
     - met
   * - qfg_gate_vb, 6 samples
     - ≤ 12 mV
     - 0.0623 to 0.0734
     - 1.034 to 1.094
     - 0.0816 to 0.0925
     - extracted
     - met
   * - qfg_gate_pair, 6 samples
     - ≤ 0.3 mV
     - 0.0001 to 0.0006
     - 0.0019 to 0.0108
     - 0.0001 to 0.0009
     - extracted
     - met
   * - leg_high, 6 samples
     - ≤ 1.27 V
     - 0.7573 to 0.783
     - 0.846 to 0.8771
     - 0.6809 to 0.7016
     - extracted
     - met
   * - leg_low, 6 samples
     - ≥ 0.55 V
     - 0.7214 to 0.7481
     - 0.8062 to 0.8388
     - 0.6466 to 0.6672
     - extracted
     - met
   * - changeover, 6 samples
     - ≥ -41.5 and ≤ 41.5 µA
     - 4.061 to 4.301
     - 27.49 to 35.31
     - -8.144 to 6.997
     - extracted
     - met at the bench's code at ready; near the crest or trough pending (changeover_code)
   * - start_fast_fold
     - ≤ 10 mV
     - 0.905
     - 0.5166
     - 1.897
     - extracted
     - met
   * - start_slow_fold
     - ≤ 10 mV
     - 0.905
     - 0.5166
     - 1.897
     - extracted
     - met
   * - start_fast_booster
     - ≥ 0.4 V
     - 0.6596
     - 0.726
     - 0.5665
     - extracted
     - met
   * - start_slow_booster
     - ≥ 0.4 V
     - 0.6596
     - 0.726
     - 0.5665
     - extracted
     - met
   * - start_fast_vb
     - ≥ 290 mV
     - 482.7
     - 328.6
     - 657.8
     - extracted
     - met
   * - start_slow_vb
     - ≥ 290 mV
     - 482.7
     - 328.5
     - 657.8
     - extracted
     - met
   * - start_fast_gates
     - ≤ 12 mV
     - 0.0003128
     - 0.006902
     - 0.0005313
     - extracted
     - met
   * - start_slow_gates
     - ≤ 12 mV
     - 0.0006385
     - 0.0013
     - 0.0005774
     - extracted
     - met
   * - start_fast_low
     - ≥ 30 µA
     - 44.41
     - 45.26
     - 43.69
     - extracted
     - met
   * - start_slow_low
     - ≥ 30 µA
     - 44.41
     - 45.26
     - 43.69
     - extracted
     - met
   * - start_fast_high
     - ≤ 50 µA
     - 44.46
     - 45.31
     - 43.74
     - extracted
     - met
   * - start_slow_high
     - ≤ 50 µA
     - 44.46
     - 45.31
     - 43.74
     - extracted
     - met

Figures
-------

.. image:: spectrum.png
.. image:: gm_r.png
.. image:: calibration_tt.png
.. image:: offset.png
.. image:: aq_vi_layout.png

The figures come from the CI run of commit 3699ecf (doc/plots.py), whose analog figures are those of the table, apart from the layout picture (doc/layout_png.py). The spectrum shows each harmonic of the differential output within 16 MHz against the -40 dBc line. Each pin alone reads lower, 35.2 dB at ss_cold, because both pins carry the same second harmonic at -35.2 dBc, which the difference cancels (sfdr bench at ss_cold in the CI run of commit 3699ecf, each pin's current taken alone from its wave). Gm·R stays within the row's 0.97 to 1.03 from 10 kHz to a few MHz at every corner (1.006, 1.020 and 0.990 at 1 MHz); above 10 MHz it rises toward the cross-coupled loop's peak near 60 MHz, whose loop gain stays below 0.62 (loop_gain). The calibration trace shows power-up, the settle phase, the six search steps and the sine after ready at tt. The offset figure shows the signed offset before trim of eight samples and the magnitude after calibration of six samples at each corner, with the specification's ±3 µA trim span and the 0.2 µA limit; every sample ends within 0.082 µA.

Real-number model
-----------------

model/ashquad_model.sv carries the analog part from the ladder codes to the pin currents and the comparator's decisions, for the chip's simulations and for records too long for transistors. Each ladder gives vrefl + (vrefh - vrefl) code/256 and reaches the converter through one pole, ladder_pole_hz, which carries the ladders' whole loss at 1 MHz. A true-ladder MSB leg (1 + e) times too long weights the MSB against the rest of the ladder as 1 to 1 + e. With v the differential input at the converter, u the part of v above the level that the batteries stored when the QFG short opened, and w the part of u above the bootstrap's corner, the converter's differential current is

   i = gm_short v + (gm_dc - gm_short) u + (gm_s - gm_dc) w,   then   gm_s (x + c x^3) with x = i / gm_s,

where the stored level follows v through the pseudo-resistors' corner highpass_hz, w is u less its low-pass at bootstrap_hz, and c is cubic_per_v2. Each output carries common_a, half of i + offset_a, and the trim: a set bit steers its units of trim_unit_a to outp, a clear bit to outn, and trim_half steers trim_half_a to outn, so outp - outn gains (2k - 63) trim_unit_a - h trim_half_a. With cal_load high the outputs feed legs of rcal_ohm and 4 pF, straight or crossed with cal_swap. The comparator stores legn - legp when comp_az falls and, on the rising comp_clk, decides high when the legs' difference less the stored one, plus comp_offset_v and a seeded normal draw of comp_noise_v rms, is positive. So comp_out is high when outp carries more current, as in the transistor circuit, and holds until the next decision.

The model bench takes each parameter from block runs at the corner, with the converter extracted. The converter and the trim DAC run together: an operating point, AC from 0.01 Hz to 10 MHz with the gates held by 1 and by 10 GOhm (the two give the pseudo-resistors' own corner) and by the closed short, the trim at codes 0, 63 and 32, and one period of a full-scale 1 MHz sine through the ladders. A small-signal Gm would sit above the full-scale fundamental by about three times the third harmonic's share, so gm_s and the cubic term come from that sine run and together give its measured full-scale Gm; the AC Gm at 1 MHz lies within 0.3% of gm_s. The comparator runs alone: decisions at ±10 mV, nine halvings of the trip point and a .noise estimate. The model then runs in Icarus on the full-scale stream beside the transistor path (ladders, converter and loads, as in the sfdr bench), and the two fundamentals are compared. The bench takes 80 to 95 s of CPU a corner.

The figures below come from the model bench in the CI run of commit 3699ecf, converter extracted, nominal devices. comp_offset_v lies within the trip point's resolution of 39 µV, since the nominal comparator is symmetric. comp_step_share is the comparator's offset and 3σ of its noise, referred to the output through both legs, over one trim step of two units; the specification wants it below one.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - vrefh_v, vrefl_v (V)
     - 0.3099, 0.0601
     - 0.3099, 0.0601
     - 0.3099, 0.0601
   * - ladder_pole_hz (MHz)
     - 10.97
     - 7.14
     - 29.33
   * - gm_s (µS)
     - 201.4
     - 186.7
     - 217.2
   * - gm_dc_s (µS)
     - 201.7
     - 186.8
     - 217.9
   * - gm_short_s (µS)
     - -2.51
     - -2.63
     - -2.35
   * - cubic_per_v2 (1/V²)
     - -0.119
     - -0.145
     - -0.206
   * - highpass_hz (Hz)
     - 0.70
     - 0.018
     - 649
   * - bootstrap_hz (kHz)
     - 58.8
     - 48.9
     - 80.1
   * - offset_a (nA)
     - -0.039
     - -0.055
     - -1.9
   * - common_a (µA)
     - 44.43
     - 45.28
     - 43.71
   * - trim_unit_a, trim_half_a (nA)
     - 49.69, 49.70
     - 48.87, 48.87
     - 49.93, 49.94
   * - rcal_ohm (kOhm)
     - 17.01
     - 19.26
     - 14.58
   * - comp_offset_v (µV)
     - 20
     - -20
     - -20
   * - comp_noise_v (µV rms, .noise estimate)
     - 54.8
     - 39.8
     - 89.0
   * - comp_step_share
     - 0.054
     - 0.037
     - 0.098
   * - fundamental, model against transistors (µA)
     - 24.771, 24.743
     - 22.814, 22.786
     - 26.694, 26.662
   * - fund_error_pct (%)
     - 0.114
     - 0.125
     - 0.119
   * - H3, model against transistors (dBc)
     - -51.3, -43.1
     - -50.3, -45.6
     - -47.8, -42.7

The model's H3 is the converter's own; the ladders' code-edge overshoot and INL, which the model leaves out, make the rest of the transistors' H3.

`make model-cases` runs the two review cases on the model at each corner beside the transistor decks; the figures below are from its run on commit 3699ecf, the circuit of the CI run, and every corner passed its comparison. In the model the chopped load cancels a 1% long Rcal leg to 0.01 nA or less, against 0.050 to 0.158 nA in the transistors. The MSB case is the step that the batteries store at release, 0.62 mV, times gm_s - gm_short, less the compression that the full-scale sine gives a DC shift (1 + 1.5 c A²).

.. list-table::
   :header-rows: 1

   * - Case (nA)
     - tt
     - ss_cold
     - ff_hot
   * - MSB leg 1% long, model
     - 123.9
     - 114.8
     - 131.9
   * - MSB leg 1% long, transistors
     - 124.3
     - 117.3
     - 132.9
   * - Rcal leg 1% long, model
     - 0.0002
     - 0.0003
     - 0.009
   * - Rcal leg 1% long, transistors
     - 0.050
     - 0.158
     - 0.074

Calibration logic
-----------------

We check aq_cal in Icarus against the real-number model (the logic bench). The model's comparator decides on the chopped legs with 0.438 mV rms of noise from a fixed seed, the calibration_noise estimate at tt for converter and comparator together (38.7 nA at 3σ on the output, CI run of commit 46fabd0). The bench calibrates 251 offsets across the ±3.1 µA span and beyond it. It checks each final code, ready 562 cycles after the edge that takes enable and exactly 560 after the first edge that samples the synchronised enable, six decisions, the order of the controls, and the offset that the model leaves in run. It also drops enable and asserts reset in every phase (with enable held high, ready follows the release of reset by 564 cycles, two of them in the reset synchroniser and two in the enable synchroniser), and the reset test counts unknown outputs in and after reset. Enable is raised and dropped at twelve phases of the clock: at the rising edge itself, 0.1 and 0.4 ns after and before it, at 4, 8, 12, 19.5, 23.5 and 27.5 ns, and at the falling edge, in 60 calibrations on the centres of trim codes, where every decision lies at least a unit from its threshold so that noise cannot move the code, and 12 aborts in settle, search, release and run. In each, the synchronised enable must change on the edge after the one that takes enable, which is the first edge after the change or, for a change within 0.5 ns of a rising edge, that edge or the next; ready must follow it as above, every control must reach settle on the edge after the synchronised enable falls (and, when enable falls in run, not before), and the code must be that of the search without noise. Both read 0 (337 cases). The largest excess over half a step is 40.3 nA in the CI run of commit 46fabd0, from noise (16.9 nA with the earlier estimate's 0.372 mV). With the decision's sense inverted (the planted logic fault), all 337 cases fail. The RTL test of `make -C rtl test` runs the same phases around an ideal comparator (72 of its 242 cases).

aq_cal goes through the stock OpenROAD flow (OpenROAD-flow-scripts) on sky130_fd_sc_hd at 32 MHz, by benches/flow.py with the configuration in flow/, which signoff runs as the bench flow. The flow repairs the slow and fast corners together, ss_n40C_1v60 and ff_n40C_1v95, the slowest and fastest of the kit's Liberty over the logic's supply range, with a hold margin of 0.1 ns and 5% early and late derates on cells and nets. The bench then extracts the routed design with the kit's max RC rules for the slow corner and its min RC rules for the fast one, and times each corner alone in OpenSTA with the derates applied.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
   * - clk
     - 31.25 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold, driven by buf_2
   * - code[7:0]
     - arrive 0.5 to 12.5 ns after the clock, driven by buf_2
   * - enable
     - asynchronous, at most 2 ns from the pin to the first register of aq_cal's two-register enable synchroniser, no hold check, driven by buf_2
   * - rst_n
     - asynchronous, no timed path; it clears every register at once and is released through aq_cal's two-register reset synchroniser
   * - comp_out
     - asynchronous, at most 2 ns from the pin to the first synchroniser register, no hold check, driven by inv_1
   * - every output
     - required 15.6 ns after the clock and held 0 ns, 20 fF load

The routed block holds 51 registers, two of them the reset synchroniser and two the enable synchroniser, in 3090 µm² of cells on a die of 91 × 91 µm, and one flow run took 108 s of one core (flow bench at tt, 2026-12-25). Its slacks are in the results table. The worst setup paths at both corners are the two bounded wires, enable and comp_out to the first register of their synchronisers, each through one input buffer: 1.28 and 1.29 ns against the 2 ns bound at the slow corner, 1.81 ns each at the fast corner. The worst hold paths are the reset synchroniser's release of the output registers (removal checks), 0.38 ns at the slow corner and 0.12 ns at the fast corner.

Long records on the model
-------------------------

`make records` runs these on the model. The figures below were made on 2026-12-26 with the parameters that the model bench fitted at each corner in the CI run of commit 3699ecf, passed as plusargs (model). INL and DNL are judged against the record's own marks of 1 and 0.5 LSB, which are not rows of the specification.

.. list-table::
   :header-rows: 1

   * - Record
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - INL, endpoint (LSB)
     - ≤ 1, own mark
     - 0.37
     - 0.44
     - 0.64
   * - DNL (LSB)
     - ≤ 0.5, own mark
     - 0.015
     - 0.018
     - 0.026
   * - SFDR within 16 MHz, 256 periods (dB)
     - ≥ 40
     - 51.34
     - 50.32
     - 47.75
   * - Worst offset left within the span, 721 offsets (nA)
     - ≤ 200
     - 82.3
     - 72.8
     - 86.2
   * - Offsets beyond the span ending at code 0 or 63
     - all
     - 212 of 212
     - 220 of 220
     - 210 of 210

The model's INL at ff_hot comes from its cubic term, an H3 of -47.8 dBc. The model leaves out the ladders' code-edge overshoot, so its SFDR lies above the transistors'.

Known limits
------------

- The pseudo-resistors set the floating gates' DC level only weakly. At -40 °C leakage decides it within hundreds of millivolts, so every bench sets the gates with the QFG short at code 128 (or, in AC benches, with 1 GΩ to VB). Under a full-scale signal each gate settles about 4 mV above VB at tt and ff_hot, and the settled bench adds the offset that the two gates' equilibria leave to the offset after calibration in the same run and sample. That settled offset is at most 0.058 µA at tt and 0.068 µA at ff_hot over six samples (converter extracted, CI run of commit 3699ecf). At ss_cold the currents that set the equilibrium lie at the resolution of the simulator's DC sweeps: the bound reads 0.077 to 0.493 µA over five samples in that run, where the sixth sample's sweep at the finer setting did not converge, and by up to 0.45 µA over five gmin values in a study on the earlier converter (commit f96ab20), so the settled offset is not known there. With the codes idle at 128/128 after calibration the settled offset fails at ss, 1.62 V, 125 °C: the gates drift apart to their own equilibrium within milliseconds, since each gate's leakage against its pseudo-resistor differs with mismatch. The servo on the gates' differential level, which is not built, or a leakage balance is so needed at hot corners too.
- The noise on the legs at a decision is 54 nA at 3σ at ff_hot and 32 to 39 nA at the other corners against the plan's 25 nA (.noise estimate, CI run of commit 3699ecf). The converter's white noise in the decision's band makes most of it.
- Each converter input carries 1.90 pF at ss_cold against 1.7 pF.
- sfdr is 42.7 dB at ff_hot and 41.1 dB at ff, 125 °C, 1.98 V with the passives high, the least over the twenty supply and temperature crossings of tt, ss and ff with the passives as paired and against (`make crossings`, commit 3699ecf), so about 1.1 dB above its limit.

- At ready at ss_cold each pin's current peaks at 68.0 to 78.4 µA for about 2 ns whatever the code (The pins during calibration and at ready). The changeover row is met for the bench's code at ready, and fails its ±41.5 µA band with the code at ready near the sine's crest or trough.

All of these stand in signoff/pending, with the attempts made so far. One limit of use is a requirement rather than an open item: enable must rise only once vdda and vccd are within 1.62 to 1.98 V (Start-up).
