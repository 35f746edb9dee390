Ashquad datasheet notes
=======================

Ashquad delivers a differential 1 MHz sine current of ±25 µA peak on each output, in antiphase, from an 8-bit code stream at 32 MS/s. Every figure on this page comes from the schematic (no block is drawn yet). The runs that made them are named in the README's results table.

Operation
---------

After power-up the logic holds the settle state while enable is low. When enable rises it sets both ladders to 128, shorts the quasi-floating gates to VB, and routes the outputs onto the calibration legs. It then runs a six-step chopped binary search on the trim DAC, removes the half step, opens the QFG short with both ladders still at 128, returns the outputs to the pins and raises ready. Enable to ready is 368 code clocks (11.5 µs). From then on the true ladder follows the code and the inverted ladder its bitwise inverse.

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
     - 0.35 V, 0.10 V
     - ladder references, 50 mV above the first plan to give M1 room at ff_hot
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
     - 46.5 µA DC ± 25 µA peak into 1 kΩ to 0.9 V and 1 pF

The DC output current is 46.5 µA rather than the plan's 41.5 µA, because the output mirrors are 9 to 8 (see Transconductance) and the trim DAC adds 1.5 µA on each side at its mid code.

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
     - 1 ties both floating gates to VB through about 20 kΩ
   * - cal_load, cal_swap
     - outputs on the legs, and crossed onto them
   * - comp_az, comp_clk
     - comparator output offset storage, and the latch's deciding edge

Transconductance
----------------

The cross-quad makes each output current (inp - inn)/R with R = 10 kΩ, through the batteries (Cbat = 6 pF). M1 and M2 are pfet_01v8_lvt at 150/1 µm, whose output conductance is about 3% of their gm, so the two followers in each branch lose about 10% of the ideal transconductance. The output mirrors are scaled 9 to 8 to make that up at the typical corner. A 1 pF capacitor on each converter input keeps the M1 gates from following their sources at high frequency, which with the ladder's 20 kΩ would otherwise raise the cross-coupling loop gain above one.

The QFG bias VB is vrefh plus 5 µA through a res_high_po of about 69 kΩ (0.34 V at tt). It does not follow vdda, so the sine survives a supply fall from 1.98 V at calibration to 1.62 V (supply_fall bench).

Known limits
------------

- The pseudo-resistors set the floating gates' DC level only weakly. At -40 °C leakage decides it within hundreds of millivolts, so every bench sets the gates with the QFG short at code 128 (or, in AC benches, with 1 GΩ to VB). Under a full-scale signal the level drifts over milliseconds at 125 °C (QFG drift, not measured yet), which will move the calibrated offset until a servo on the gates' differential level is added.
- The offset before trim has a spread of about 1.3 µA (1σ) at tt, so a few percent of parts fall outside the ±3 µA trim range.
