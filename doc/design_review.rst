Design review
=============

The plan was reviewed by reading it against the specification before any circuit existed (rows 1 to 9), and a second reading added five cases. The first cut was then rerun with mismatch (rows 10 to 16), and the revised plan read again (rows 17 to 21). The drawn converter was then reviewed again (rows 22 to 34), a run at the fast and cold crossing added row 35, a reading of the documents against the runs added row 36, and a run with the passives against the transistors added row 37. The numbers of rows 1 to 34 follow the plan's design review. Each row below gives the failing case as the review worked it, its severity, the fix now in the design (or why there is none), and the bench or test that covers it. "Exists" says whether that bench or test is in the repository today. Figures quoted here are from the schematic, and the runs that made them are listed in the README's results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - The search nulls Ip·Rp - In·Rn, so a 1.2% leg mismatch times the 41.5 µA DC leaves about 0.5 µA of offset.
     - serious
     - Chopped load. The comparator stores its offset with the outputs straight on the legs and decides with them crossed (cal_swap).
     - top bench, offset_after over six seeds at three corners; a case with one leg 1% long (tests/cases)
     - yes (offset_after; leg_mismatch_case)
   * - 2
     - With the kit's \|Vtp\| of 0.69 V at ss_cold the stack needs 1.71 V against 1.62 V.
     - serious
     - M1 and M2 are pfet_01v8_lvt at L = 1 µm, so their VSG at ss_cold is about 0.7 V. The references sit at 0.06 and 0.31 V, and VB is the drop of a PTAT current and a threshold-difference current on a resistor to vssa, which grows with temperature, is not set from vdda and moves by less than 6 mV over the resistor corners, which keeps M2 in saturation and leaves the top source its room.
     - headroom bench at ss_cold and ff_hot; sfdr at both corners
     - yes
   * - 3
     - At ff_hot M1 leaves saturation above a fixed fold node.
     - serious
     - The fold level vcn comes from an M1 replica in aq_bias. Two M1 fingers (15/1.5 µm, pfet_01v8_lvt, body on source) at 2.5 µA with their gate at vrefl sit where node X does at the trough of the sine, and a diode of five M1 fingers at the same current hangs below them, so vcn = vrefl + VSG(M1) - VSG(diode). Each fold cascode is regulated by a small booster from F to vcn.
     - headroom and sfdr at ff_hot; gm_r at every corner and crossing
     - yes
   * - 4
     - Resistor heads and the unbootstrapped part of Cgs2 are missing from the Gm·R budget.
     - serious
     - The replica in the gm bench is drawn exactly as Rdeg, in two halves. Each battery Cbat is an 89 × 89 µm MIM.
     - gm bench, printing the replica-to-Rdeg ratio and 1 - α
     - yes
   * - 5
     - Compressive terms add in phase on H3, so three terms at -50 dBc miss 40 dB.
     - serious
     - Each harmonic is printed so that each term can be chased. The converter's H3 is still near -37 dBc at tt (see failures).
     - sfdr bench, harmonics 2 to 16
     - yes
   * - 6
     - Converter noise on a bare 20 kΩ leg is 2.5 mV at 3σ against a 1.9 mV step.
     - serious
     - A 4 pF MIM is switched onto each leg during calibration.
     - .noise at the calibration point (noise bench, calibration_noise)
     - yes (calibration_noise, missed at ff_hot, pending)
   * - 7
     - No trim code is zero, so a keep-or-clear search can end a whole step away.
     - serious
     - trim_half steers one more unit during the search only.
     - the logic bench around aq_cal and the real-number model, with offsets swept across one step and across and beyond the span in both directions (logic_bench); top bench (offset_after)
     - yes (logic_bench 0 failures over 337 cases, model; offset_after, met in every sample)
   * - 8
     - The ladders' MSB mismatch is stored when the QFG short opens at code 128.
     - moderate
     - Ladder units are drawn at w = 2 µm.
     - top bench with mismatch; a case with one MSB leg 1% long (tests/cases)
     - yes (offset_after; msb_mismatch_case, about 62 nA on each output and 119 to 132 nA differential on transistors, 115 to 130 nA on the model by `make model-cases`)
   * - 9
     - The QFG level drifts under full-scale signal through the pseudo-resistors.
     - serious
     - Each pseudo-resistor returns to a bootstrapped bias node (pba, pbb) that follows its gate's battery above about 60 kHz, so it sees only the residue of the swing. A servo on the gates' differential level is still not built (case 1 below).
     - settled bench and its offset_equilibrium and offset_settled rows, six samples, every corner
     - settled yes (met at tt and ff_hot, unresolved at ss_cold, pending); servo no (pending)

Cases added after the first review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - case 1
     - At 125 °C the pseudo-resistors rectify the ±0.15 V gate swing, so the calibrated offset is lost within milliseconds, long after any CI run ends.
     - serious
     - A slow servo that holds the gates' differential level belongs to this architecture. It is not built yet. The settled bench adds the gates' equilibrium to the offset after calibration in each sample, which holds 0.2 µA at tt and ff_hot under the full-scale sine without the servo; with the codes idle it fails at ss, 1.62 V, 125 °C.
     - settled bench; a servo offset run
     - no (pending)
   * - case 2
     - VB followed vdda, so a supply fall after calibration pushed node A above the new supply and the sine was lost while ready stayed high.
     - serious
     - VB is vrefh plus a shift of twice a PTAT current through a resistor, and does not depend on vdda.
     - supply_fall bench and row: the QFG short opens at 1.98 V, the supply falls to 1.62 V, and each output's fundamental must stay within 20 to 30 µA at every corner
     - yes
   * - case 3
     - offset_after has only a max, so a large negative offset passed.
     - serious
     - The top bench prints offset_after_ua as the magnitude of the mean over whole periods, per sample, beside the signed value. The model's fund_error_pct must also be a magnitude when it is built.
     - top bench; test of the mean's sign in tests/test_spectrum.py
     - yes
   * - case 4
     - The direction of the search's half step was undefined, and the natural choice gives -143 to -48 nA.
     - serious
     - trim_half = 1 adds 47.6 nA to outn_i and 0 turns the unit off. A bit is cleared when comp_out = 1.
     - trim bench (trim_half_na); RTL bench
     - yes
   * - case 5
     - Noise frozen on the batteries when the QFG short opens adds about 75 nA at 3σ, which no transient run shows.
     - serious
     - Each short switch is one nfet_01v8_lvt of 0.6/1 µm, and each battery an 89 × 89 µm MIM. The frozen term is estimated by .noise at the release point.
     - .noise at the release point (noise bench, release_noise)
     - yes (release_noise)

Review of the first cut
-----------------------

The first cut was rerun with mismatch (the top bench at ss_cold and tt with six samples, the offset bench with 30 samples at tt). Each row is a measured failure of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 10
     - The QFG short switch (nfet_01v8 0.42/1 µm, source at VB) is barely on at ss_cold, so the gates reach VB about 10 µs after power-up and the six ss_cold samples end at codes 63, 7, 62, 7, 3 and 7.
     - serious
     - One nfet_01v8_lvt per gate, under 36 kΩ at ss_cold, a settle phase of 256 cycles, and VB driven from half the source resistance (four times I2 into two R2 strips in parallel), so VB and the batteries settle before the first decision.
     - top bench rows on the gates' distance from VB and from each other at the first decision, six samples, every corner; offset_after
     - yes (qfg_gate_vb, qfg_gate_pair)
   * - 11
     - offset_before over 30 samples at tt has σ = 1.45 µA, so 4σ does not fit the ±3 µA trim span.
     - serious
     - Fold sinks and output mirrors sized for matching within the fold node's headroom; the mirrors' main devices degenerated (row 25).
     - ``make offset-spread`` (30 samples at each corner, outside CI); offset_after
     - yes; σ of 0.557, 0.599 and 0.518 µA at tt, ss_cold and ff_hot (commit 58018ca) meets 0.75 µA
   * - 12
     - The legs sit at 1.15 to 1.29 V during calibration at ss_cold, so the output stage is measured near triode.
     - serious
     - Rcal of 17 kΩ at tt.
     - leg level printed by the top bench as a row, every corner and sample
     - yes (leg_high, leg_low)
   * - 13
     - The comparator's preamplifier saturates at about ±0.8 V and kicks the latch inputs to -0.05 V and 1.45 V.
     - moderate
     - Two opposed pfet_01v8_lvt diodes clamp the preamplifier's outputs.
     - comparator bench, a 200 mV overdrive followed by 1 mV of the opposite sign, every corner
     - yes (comp_overload, comp_recovery)
   * - 14
     - fund_ua spreads from 22.7 to 30.5 µA over the six ss_cold samples, and the function row judges the nominal run only.
     - serious
     - The cause was the first cut's short switch. It left the gates a different distance above VB in each sample, and a gate 50 mV above VB takes the top sources toward triode (3.1% more fundamental, 18.8% at 100 mV, in the gm bench with the gate hold moved). Row 10's switch removes it.
     - a row holding top.fund_ua within 20 to 30 µA in every sample at every corner
     - yes (function_samples)
   * - 15
     - The converter alone gives H3 of -42, -40 and -35 dBc at tt, ss_cold and ff_hot.
     - serious
     - Bootstrapped pseudo-resistor bias, regulated fold cascodes, the references lowered and the mirrors resized (rows 17 to 20).
     - sfdr bench at every corner on the extracted converter, each harmonic and term printed
     - yes (sfdr, with the ladders' and the converter's H3 printed apart)
   * - 16
     - The gates swing ±0.15 V and their rectified equilibrium sits 40 to 60 mV above VB, with 45 to 300 nA of offset at 1σ between the gates.
     - serious
     - Bootstrapped bias nodes pba and pbb (Rb five res_high_po units in series, Cb a 22 × 22 µm MIM), so the pseudo-resistors see little of the swing.
     - settled bench and the offset_equilibrium row, six samples, every corner
     - yes (offset_equilibrium, met at tt and ff_hot, unresolved at ss_cold, pending)

Review of the revised plan
--------------------------

The revised plan was then read against the specification for faults at limits, mode changes and budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 17
     - A bootstrap branch of about 500 kΩ to VB takes R/(2 Rb) = 1.0% of the signal from M1.
     - serious
     - Rb of 2.8 MΩ (one 0.35 µm snake a side, tt) and Cb of about 1 pF, as a line of the Gm budget.
     - gm_r on the extracted converter; settled
     - yes (gm_r; offset_equilibrium, unresolved at ss_cold, pending)
   * - 18
     - A larger IB does not lower H3 and widens the spread before trim.
     - serious
     - IB stays at 50 µA.
     - sfdr and offset_before
     - yes
   * - 19
     - The fold sink in weak inversion at 125 °C takes about 0.9% of the signal through its output conductance.
     - serious
     - A regulated fold cascode, a small booster from F to each cascode gate, with 15 µA tails held still by 1 pF above a few MHz so its gain at 1 MHz is about 39 at ff_hot.
     - gm_r at ff_hot; the booster's phase margin as a row at every corner
     - yes (booster_margin); the share is 0.234% at ff_hot and 0.262% at ff, 125 °C, 1.62 V on the extracted converter with the replica fold level (gm bench), within the Gm budget's 0.5% line
   * - 20
     - At ss_cold the first cut's VB leaves the top source about 40 mV at the top of the swing, no window for 30 mV of margin on each device.
     - serious
     - References at 0.06 and 0.31 V, F following them behind the regulated cascode, and VB from a PTAT current and a threshold-difference current on a resistor to vssa, within 6 mV over the resistor corners.
     - headroom bench at every corner and sample; the crossings
     - yes; make crossings was run once outside CI, headroom met at every crossing (README)
   * - 21
     - A transmission gate of regular devices turns off on the final approach to VB at ss_cold and settles like the first cut's nfet.
     - serious
     - One nfet_01v8_lvt per gate (row 10).
     - the rows of row 10
     - yes

Review of the drawn converter
-----------------------------

The landing with the drawn converter, the model and the logic was rerun whole with the converter extracted, and its commands were tried from a clean clone. Rows 26 to 28 are still open, and what they leave stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 22
     - gm_r reads 0.972, 0.986 and 0.957 at tt, ss_cold and ff_hot, and 0.954 to 0.981 at the crossings. The fold level was a PTAT current into a resistor, not the M1 replica of row 3.
     - serious
     - The fold level from the M1 replica of row 3. Sweeping the fold level showed that it moves gm_r by under 0.3% at ff_hot within the fold sink's room, so M1's output conductance and 1 - α, which do not track, stay; the spread is 3.0% over the corners and crossings. The output mirrors of 30 fingers to 28 centre it.
     - gm_r at every corner (CI) and at the five crossings (``make crossings``, outside CI)
     - yes
   * - 23
     - function_typical reads 23.84 µA against 23.75 µA, and the tt samples reach 23.44 µA.
     - serious
     - Centred with row 22; the ratio counts the full-scale compression, 1.9% between 25 µA × gm_r and the fundamental at tt.
     - function_typical, function_samples
     - yes
   * - 24
     - The trim unit falls 8% at ss_cold, so the span is ±2.85 µA there.
     - serious
     - The trim reference is one finger of the bias master at 5 µA, cascoded so that its drain sits at the master's level, into 100 trim diode units, for a unit of 50 nA and 3.15 µA either way. At ss_cold the trim diode holds ibias_trim 80 mV below the master's level, which costs 1.4%.
     - trim_span at every corner (the model bench's trim unit times 63)
     - yes (trim_span, 3.079 µA at least in the CI run of commit 46fabd0)
   * - 25
     - σ of offset_before over 30 samples is 1.08, 1.21 and 0.94 µA against 0.75 µA.
     - serious
     - The output mirrors' main devices are degenerated by about 1.65 kΩ of parallel res_high_po strips, 14 under the input device and 15 under the output device, and the fold sinks are 585/3 with the bias master and every NMOS copy of the same 30/3 fingers. A 50 fF capacitor on each fold cascode's gate gives the boosters back their phase margin.
     - ``make offset-spread``, recorded; offset_after in every sample
     - yes (``make offset-spread`` outside CI, σ of 0.562, 0.618 and 0.503 µA on commit 3699ecf, 0.742, 0.801 and 0.682 µA on commit dbb4ac6, each with its own draws; offset_after, 0.081 µA at most in the CI run of commit 3699ecf)
   * - 26
     - The settled offset (after calibration plus the gates' equilibrium under signal) is never judged, and reads -0.28 µA in ff_hot sample 5 when summed by hand.
     - serious
     - A row of the signed sum per sample from one run of one circuit (settled bench); the servo or a leakage balance where it misses.
     - offset_settled, six samples, three corners
     - yes (offset_settled, met at tt and ff_hot, unresolved at ss_cold, pending; qfg_servo, pending). The old drift bench forced the pseudo-resistor's bias node through 1 MΩ against its 2.8 MΩ Rb, which read its rectified current as a static leakage; the settled bench forces it through 1 Ω, and ff_hot sample 5 reads -0.030 µA after calibration and +0.022 µA from the equilibrium on commit f96ab20.
   * - 27
     - The calibration-noise estimate weights the converter's noise as the comparator's.
     - serious
     - The noise bench weights the converter's noise 4cos²(πfT) from 10 Hz and the comparator's and the legs' 4sin²(πfT), each device's from ngspice's per-device spectra at the decision state.
     - calibration_noise
     - yes (calibration_noise, missed at every corner, pending)
   * - 28
     - Code-edge spurs and the ladders' H3 leave 0.8 dB of sfdr at ff_hot.
     - serious
     - Open: the edge mechanism and the ladders' H3 found and cut.
     - sfdr with its harmonics and shares; a ladder row
     - no
   * - 29
     - ``make sim`` stops on a missing extracted converter in a clean clone, and a cut code stream gives only a missed figure.
     - moderate
     - ``make sim`` builds the co-simulation library and the layout, then checks every code stream (``benches/codes.py check``), which stops with the file's name and line at a malformed row, a time that does not rise, or a stream that ends before its benches need. ``make data`` runs the same check.
     - ``make sim`` from a clean clone; tests/test_codes.py with a cut and a garbled stream in tests/cases
     - yes
   * - 30
     - At ready the pins take -145 µA (tt) to -310 µA (ff_hot) for about a nanosecond, as the converter outputs at the legs' level are filled from the pins' 1 pF.
     - moderate
     - aq_calload lets the leg capacitors go on cal_load itself and closes the pin paths break-before-make, after both leg paths have opened, through slow gate lines, so the converter's own current first lifts its outputs toward the pins' level.
     - the whole-circuit bench's changeover figure and its row, every corner and sample; tests/test_changeover.py
     - yes (changeover)
   * - 31
     - enable reaches the state machine without a synchroniser.
     - moderate
     - A two-register enable synchroniser in aq_cal, cleared by the synchronised reset; the flow bounds enable's wire to its first register as comp_out's.
     - the logic bench and the RTL bench, which raise and drop enable at twelve phases of the clock
     - yes (logic_bench)
   * - 32
     - No row judges the start-up bench, and a slow supply ramp is never run.
     - moderate
     - The start-up bench after a 1 µs ramp and a new one after a 100 µs ramp, each judged on the fold nodes, the boosters' output branches, VB, the gates and each output's DC current.
     - twelve start rows at every corner; ``make slow-power-up`` runs the whole circuit after the slow ramp, outside CI
     - yes
   * - 33
     - The layout fault is listed in both configurations, and its 'tool:' row names no fault of the tool.
     - moderate
     - The fault stands only in signoff/aq_vi.toml, where lvs:aq_vi catches it, and the row is gone.
     - faults of signoff/aq_vi.toml
     - yes
   * - 34
     - A configuration in signoff/ is not run whole by CI.
     - moderate
     - signoff/ holds the three configurations that CI runs, the circuit part that two of them include, the lock's copy and the pending list. The tt corners with the passives high and low, the block benches that feed no row and the slow power-up live in benches/records/records.toml beside the records.
     - CI
     - yes
   * - 35
     - At ff, 1.62 V, -40 °C, M2 keeps 0.146 V at the crest and sfdr reads 37.7 dB.
     - serious
     - A VSG difference of regular and lvt PMOS lifts VB at fast corners.
     - sfdr_fast_cold; ``make crossings``
     - yes
   * - 36
     - Documents call the settled offset met at hot corners, give 22 µA at ready, and leave sfdr's differential reading unsaid.
     - moderate
     - Idle-code miss at ss hot, each pin's peak at ready, sfdr differential, recalibration stated.
     - datasheet; pending rows
     - yes
   * - 37
     - With the passives low at ss, 1.62 V, -40 °C, VB falls 40 mV and sfdr reads 37.6 dB.
     - serious
     - The PTAT pair's reference comes from R3 less a bench share.
     - signoff/passives.toml; ``make crossings``
     - yes
