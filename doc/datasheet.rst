Ashquad datasheet notes
=======================

Ashquad delivers a differential 1 MHz sine current of ±25 µA peak on each output, in antiphase, from an 8-bit code stream at 32 MS/s. The converter aq_vi is drawn (layout/aq_vi.tcl) and simulated from its extracted layout, capacitance only; the other blocks are simulated from their schematics. The runs that made each figure are named in the README's results table.

Operation
---------

After power-up the logic holds the settle state while enable is low. When enable rises it sets both ladders to 128, shorts the quasi-floating gates to VB, and routes the outputs onto the calibration legs. It then runs a six-step chopped binary search on the trim DAC, removes the half step, opens the QFG short with both ladders still at 128, returns the outputs to the pins and raises ready. Enable to ready is 560 code clocks (17.5 µs). From then on the true ladder follows the code and the inverted ladder its bitwise inverse.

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
     - ladder references, low enough that the stack closes at ss_cold behind the regulated fold cascodes
   * - clk, rst_n, enable, code[7:0]
     - in
     - vccd
     - logic inputs of aq_cal
   * - ready
     - out
     - vccd
     - calibration done
   * - outp, outn
     - out
     - current
     - DC ± 25 µA peak into 1 kΩ to 0.9 V and 1 pF

By design the DC output current is the plan's 41.5 µA times the 26 to 25 output mirrors (see Transconductance), plus the 1.5 µA that the trim DAC adds on each side at its mid code, about 44.7 µA.

Inner interfaces
----------------

.. list-table::
   :header-rows: 1

   * - Signal
     - Meaning
   * - trim[5:0]
     - a set bit k steers 2^k units of 47.6 nA to outp_i, a clear bit to outn_i, so the differential trim is (2k - 63) × 47.6 nA
   * - trim_half
     - 1 adds one 47.6 nA unit to outn_i during the search, 0 turns it off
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

The cross-quad makes each output current (inp - inn)/R with R = 10 kΩ, through the batteries (89 × 89 µm MIM). M1 is pfet_01v8_lvt at 225/1.5 µm. M2's output conductance takes about 3.6% of the signal at every corner, and the 26 to 25 output mirrors correct that share because it tracks. M1's own output conductance and the battery coupling loss do not track, which leaves gm_r low at ff_hot. Each fold cascode is regulated by a small booster from its fold node, whose 15 µA tail is held still above a few MHz by 1 pF, so that the fold sink takes under 0.2% of the signal at every corner, and each pseudo-resistor returns to a bootstrapped bias node that follows its gate's battery above about 60 kHz. A 1 pF capacitor on each converter input keeps the M1 gates from following their sources at high frequency, which with the ladder's 20 kΩ would otherwise raise the cross-coupling loop gain above one.

The QFG bias VB is vrefh plus four times a PTAT current through two resistor strips in parallel, which vrefh takes, a shift of about 0.30, 0.36 and 0.43 V at ss_cold, tt and ff_hot that follows neither vdda nor the resistor corner. Its source resistance is low enough that VB and the batteries it charges settle within the settle phase at ss_cold. It does not follow vdda, so the sine survives a supply fall from 1.98 V at calibration to 1.62 V (supply_fall bench).

Known limits
------------

- The pseudo-resistors set the floating gates' DC level only weakly. At -40 °C leakage decides it within hundreds of millivolts, so every bench sets the gates with the QFG short at code 128 (or, in AC benches, with 1 GΩ to VB). Under a full-scale signal each gate settles at an equilibrium a few mV above VB, which the qfg_drift bench finds. At ss_cold two samples of six leave 0.40 and 0.21 µA against 0.2 µA, where the gates' equilibria are not resolved (see the pending list), and the servo on the gates' differential level is not built.
- The offset before trim has a spread of 1.08 µA (1σ, 30 samples) at tt and 1.21 µA at ss_cold against the 0.75 µA that keeps 4σ inside the ±3 µA trim range. One of the eighteen samples of the whole-circuit bench (ss_cold sample 5) starts beyond the range, so its search ends at code 0 with 0.72 µA left.
