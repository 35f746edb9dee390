Design review
=============

The plan was reviewed by reading it against the specification before any circuit existed, and a second review later added five cases. Each row below gives the failing case as the review worked it, its severity, the fix now in the design (or why there is none), and the bench or test that covers it. "Exists" says whether that bench or test is in the repository today. Figures quoted here are from the schematic, and the runs that made them are listed in the README's results table.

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
     - top bench, offset_after over six seeds at three corners; a case with one leg 1% long
     - top yes; leg case no (pending)
   * - 2
     - With the kit's |Vtp| of 0.69 V at ss_cold the stack needs 1.71 V against 1.62 V.
     - serious
     - M1 and M2 are pfet_01v8_lvt at L = 1 µm, so their VSG at ss_cold is about 0.7 V. VB sits a fixed shift above vrefh (not below vdda), which keeps M2 in saturation and leaves the top source its room.
     - headroom bench at ss_cold and ff_hot; sfdr at both corners
     - yes
   * - 3
     - At ff_hot M1 leaves saturation above a fixed fold node.
     - serious
     - The fold cascode bias comes from an M1 replica, and the references sit 50 mV higher (0.10 V and 0.35 V) to give M1 room at ff_hot.
     - headroom and sfdr at ff_hot
     - yes
   * - 4
     - Resistor heads and the unbootstrapped part of Cgs2 are missing from the Gm·R budget.
     - serious
     - The replica in the gm bench is drawn exactly as Rdeg, in two halves. Cbat is 6 pF.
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
     - .noise at the calibration point
     - no (pending)
   * - 7
     - No trim code is zero, so a keep-or-clear search can end a whole step away.
     - serious
     - trim_half steers one more unit during the search only.
     - RTL bench in tests/rtl with offsets swept across the range; top bench
     - yes
   * - 8
     - The ladders' MSB mismatch is stored when the QFG short opens at code 128.
     - moderate
     - Ladder units are drawn at w = 2 µm.
     - top bench with mismatch; a case with one MSB leg 1% long
     - top yes; MSB case no (pending)
   * - 9
     - The QFG level drifts under full-scale signal through the pseudo-resistors.
     - serious
     - None within the specified pseudo-resistors. A servo on the gates' differential level is needed (second review, case 1).
     - qfg_drift bench
     - no (pending)

Second review
-------------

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
     - At 125 °C the pseudo-resistors rectify the ±0.15 V gate swing, so the calibrated offset is lost within milliseconds, long after any CI run ends.
     - serious
     - A slow servo that holds the gates' differential level belongs to this architecture. It is not built yet. The offset run for it must start from the equilibrium that qfg_drift finds and hold 0.2 µA.
     - qfg_drift bench and a servo offset run
     - no (pending)
   * - 11
     - VB followed vdda, so a supply fall after calibration pushed node A above the new supply and the sine was lost while ready stayed high.
     - serious
     - VB is now vrefh plus a resistor shift (5 µA through a res_high_po of about 69 kΩ) and does not depend on vdda.
     - supply_fall bench and row: the QFG short opens at 1.98 V, the supply falls to 1.62 V, and each output's fundamental must stay within 20 to 30 µA at every corner
     - yes
   * - 12
     - offset_after has only a max, so a large negative offset passed.
     - serious
     - The top bench prints offset_after_ua as the magnitude of the mean over whole periods, per sample, beside the signed value. The model's fund_error_pct must also be a magnitude when it is built.
     - top bench; test of the mean's sign in tests/test_spectrum.py
     - yes
   * - 13
     - The direction of the search's half step was undefined, and the natural choice gives -143 to -48 nA.
     - serious
     - trim_half = 1 adds 47.6 nA to outn_i and 0 turns the unit off. A bit is cleared when comp_out = 1.
     - trim bench (trim_half_na); RTL bench
     - yes
   * - 14
     - Noise frozen on the batteries when the QFG short opens adds about 75 nA at 3σ, which no transient run shows.
     - serious
     - Cbat is 6 pF and each short switch is an nfet_01v8 of 0.42/1 µm, several kΩ, to narrow the noise bandwidth at release. The .noise estimate of the frozen term is not run yet.
     - .noise at the release point
     - no (pending)
