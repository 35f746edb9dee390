.subckt aq_calload outp_i outn_i outp outn legp legn cal_load cal_swap vdda vssa

* CONTROL DECODE
* pin_req = !cal_load, straight_en = cal_load & !cal_swap, cross_en = cal_load & cal_swap.
* Each leg enable falls only once the other has risen, so the converter outputs always
* see a closed path while the legs are swapped.
xild_n pin_req cal_load vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xild_p pin_req cal_load vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xisw_n swap_n cal_swap vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xisw_p swap_n cal_swap vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility

* straight_en = !(pin_req | (cal_swap & cross_en))
xst_na straight_en cal_swap nst_m vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair, wider
xst_nb nst_m cross_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair, wider
xst_nc straight_en pin_req vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xst_pa pst_m cal_swap vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series with xst_pc
xst_pb pst_m cross_en vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series with xst_pc
xst_pc straight_en pin_req pst_m vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series pair, wider
xist_n straight_en_n straight_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xist_p straight_en_n straight_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility

* cross_en = !(pin_req | (swap_n & straight_en))
xcr_na cross_en swap_n ncr_m vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair, wider
xcr_nb ncr_m straight_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair, wider
xcr_nc cross_en pin_req vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xcr_pa pcr_m swap_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series with xcr_pc
xcr_pb pcr_m straight_en vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series with xcr_pc
xcr_pc cross_en pin_req pcr_m vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series pair, wider
xicr_n cross_en_n cross_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xicr_p cross_en_n cross_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility

* PIN ENABLE AT READY
* At ready the converter outputs sit at the legs' 0.6 to 0.8 V and the pins at the return
* level, 0.9 V. Closing the pin paths at once would fill outp_i and outn_i, about 0.35 pF
* each, from the pins' 1 pF, which the pins show as -145 uA for a nanosecond. So the
* pin paths close only once both leg paths are open, and then through slow gate lines,
* so the converter's own current first lifts its outputs to the pins' level.
* pin_go = !(cal_load | straight_en | cross_en)
xpg_na pin_go cal_load vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xpg_nb pin_go straight_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xpg_nc pin_go cross_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xpg_pa pg_m1 cal_load vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 ; three in series, wider
xpg_pb pg_m2 straight_en pg_m1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 ; three in series, wider
xpg_pc pin_go cross_en pg_m2 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 ; three in series, wider
xpgn_n pin_drive_n pin_go vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic, the resistor sets the edge
xpgn_p pin_drive_n pin_go vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xpgp_n pin_drive pin_drive_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic, the resistor sets the edge
xpgp_p pin_drive pin_drive_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility

* Slow gate lines. The pfet gates, about 150 fF, behind 16 kOhm fall over a few ns, so
* the converter's own 41.5 uA, 0.12 V/ns on 0.35 pF, lifts its outputs toward the pins'
* level first. The length splits the error between ss_cold, where the outputs rise past
* the pins' level and overshoot if the pins close late (22 uA), and ff_hot, where the
* pins give back charge if they close early (-15 uA). At 41 and 82 kOhm ss_cold read 45 uA.
xrpg_n pin_drive_n pin_en_n vssa sky130_fd_pr__res_high_po w=0.35 l=15 ; 16 kOhm, pfet gate line
xrpg_p pin_drive pin_en vssa sky130_fd_pr__res_high_po w=0.35 l=30 ; 31 kOhm, the nfets' threshold lies nearer the top
xcpg vssa pin_en vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 35 fF MOS capacitor, nfet line near the pfet line's time

* TRANSMISSION GATES
* Each path carries 41.5 uA at 0.76 to 0.96 V. The low-threshold pfet does most of
* the work at 1.62 V and -40 C. Its n-well sits on the converter side, which is the
* higher end of the path, to remove the body effect. The nfet helps at the low end
* and stays regular-threshold, since a low-threshold one leaks 5 nA into the legs at 125 C.
xtpin_pp outp_i pin_en_n outp outp_i sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; below 2 kOhm at ss_cold
xtpin_pn outp_i pin_en outp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular threshold keeps leg leakage low at ff_hot
xtpin_np outn_i pin_en_n outn outn_i sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; below 2 kOhm at ss_cold
xtpin_nn outn_i pin_en outn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular threshold keeps leg leakage low at ff_hot

xtst_pp outp_i straight_en_n legp outp_i sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; below 2 kOhm at ss_cold
xtst_pn outp_i straight_en legp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular threshold keeps leg leakage low at ff_hot
xtst_np outn_i straight_en_n legn outn_i sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; below 2 kOhm at ss_cold
xtst_nn outn_i straight_en legn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular threshold keeps leg leakage low at ff_hot

xtcr_pp outp_i cross_en_n legn outp_i sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; below 2 kOhm at ss_cold
xtcr_pn outp_i cross_en legn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular threshold keeps leg leakage low at ff_hot
xtcr_np outn_i cross_en_n legp outn_i sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; below 2 kOhm at ss_cold
xtcr_nn outn_i cross_en legp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular threshold keeps leg leakage low at ff_hot

* CALIBRATION LEGS
* One identical instance for each leg, so both carry the same head resistance. The
* legs carry the outputs' DC current, 41.5 to 53 uA over corners, and res_high_po
* runs from 0.83 to 1.10 times its tt value, so 17 kOhm keeps them between about
* 0.6 and 1.0 V. That is below the output stage's edge (vdda - 0.35 V) and above
* the comparator's tail headroom.
xrcal_p legp vssa vssa sky130_fd_pr__res_high_po w=2 l=103.4 ; 17 kOhm at tt, wide for matching
xrcal_n legn vssa vssa sky130_fd_pr__res_high_po w=2 l=103.4 ; 17 kOhm at tt, wide for matching

* LEG CAPACITORS
* Top plate on the leg, bottom plate switched to vssa during calibration only. The
* switches take cal_load itself, so the capacitors let go before any path changes.
xccal_p legp cbot_p sky130_fd_pr__cap_mim_m3_1 w=45 l=44 ; 4 pF, 2.3 MHz pole with 17 kOhm
xccal_n legn cbot_n sky130_fd_pr__cap_mim_m3_1 w=45 l=44 ; 4 pF, 2.3 MHz pole with 17 kOhm
xcsw_p cbot_p cal_load vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 300 Ohm, zero far above 2 MHz
xcsw_n cbot_n cal_load vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 300 Ohm, zero far above 2 MHz

* WIRE LOADS
Cwire_outp_i outp_i vssa 40f ; wire estimate
Cwire_outn_i outn_i vssa 40f ; wire estimate
Cwire_legp legp vssa 30f ; wire estimate
Cwire_legn legn vssa 30f ; wire estimate
Cwire_pin_en_n pin_en_n vssa 20f ; wire estimate
Cwire_pin_en pin_en vssa 20f ; wire estimate
.ends aq_calload
