.subckt aq_comp inp inn comp_az comp_clk comp_out ibias_comp vdda vssa

* BIAS
* ibias_comp brings 5.0 uA and the tail takes twice that. The diode voltage, 0.6 to
* 0.75 V over corners, is also the level at which the latch inputs are held.
xbias ibias_comp ibias_comp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long L for mirror accuracy
xtail tail ibias_comp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA, low saturation voltage

* PREAMPLIFIER
* Low-threshold inputs keep the tail above its saturation voltage at a 0.76 V input
* common mode, 1.62 V and -40 C. Gain is gm times 130 kOhm, about 10 to 20 over corners.
xinp dp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion, most gm per current
xinn dn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xinp
xloadp vdda dp vssa sky130_fd_pr__res_high_po w=0.69 l=276 ; 130 kOhm load
xloadn vdda dn vssa sky130_fd_pr__res_high_po w=0.69 l=276 ; 130 kOhm load

* OUTPUT CLAMP
* An overdrive of tens of mV would steer the whole tail and swing each output by
* 0.65 to 0.8 V, which the storage capacitors pass to the latch inputs, below vssa.
* Two opposed low-threshold diodes, each in its own n-well on its source, hold the
* difference near one threshold and stay off within tens of mV of balance. L = 1 keeps
* their threshold near 0.2 V at ff_hot, where a shorter device would load the outputs
* at balance and take a third of the gain.
xclampp dn dn dp dp sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; conducts when dp is above dn
xclampn dp dp dn dn sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xclampp

* BANDWIDTH LIMIT
* The differential capacitor holds the preamplifier noise bandwidth near 2 MHz while
* the latch inputs float. With the coupling capacitors the autozero time constant is
* 100 to 130 ns, so a saturated previous decision leaves about 0.3 mV, referred to
* the input, when autozero ends.
xcfilt dp dn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF, limited by autozero settling

* OFFSET STORAGE
* Bottom plates on the driven preamplifier outputs, top plates on the latch inputs.
* The drain of the inn device drives the latch input xp, so xp follows inp.
xcoupp xp dn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF, five times the latch input
xcoupn xn dp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF, five times the latch input
* The latch inputs are held at the bias diode voltage. Their charges after an
* overdrive are equal and opposite, so the diode sees no net kick.
xazp xp az ibias_comp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, fully on at 1.62 V and -40 C
xazn xn az ibias_comp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xazp

* STRONGARM LATCH
* Reset while ck is low. Output oa falls when xp is above xn. Low-threshold inputs
* at 0.6 to 0.75 V run at a moderate overdrive, where the latch offset is smallest.
xlt tn ck vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; clocked tail
xl1 da xp tn vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; large area for latch offset
xl2 db xn tn vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches xl1
xl3 oa ob da vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled pair, sized for offset
xl4 ob oa db vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled pair, sized for offset
xl5 oa ob vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled pair, sized for offset
xl6 ob oa vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled pair, sized for offset
xr1 oa ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; output reset
xr2 ob ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; output reset
xr3 da ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; internal reset against memory
xr4 db ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; internal reset against memory

* OUTPUT LATCH
* Inverters give both latch outputs the same load whatever the stored state. The
* NOR set-reset latch is set by oa low, reset by ob low, and holds while both are high.
xia_n sa oa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xia_p sa oa vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xib_n sb ob vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xib_p sb ob vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xqa_n1 q sb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xqa_n2 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xqa_p1 qa_m sb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series pair, wider
xqa_p2 q qb qa_m vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series pair, wider
xqb_n1 qb sa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xqb_n2 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xqb_p1 qb_m sa vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series pair, wider
xqb_p2 qb q qb_m vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; series pair, wider

* OUTPUT BUFFER
xo1n q_n q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xo1p q_n q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xo2n comp_out q_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives the logic wire
xo2p comp_out q_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; drives the logic wire

* CLOCK AND AUTOZERO DRIVERS
xc1n ck_n comp_clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xc1p ck_n comp_clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xc2n ck ck_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives tail and four resets
xc2p ck ck_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives tail and four resets
xa1n az_n comp_az vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xa1p az_n comp_az vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xa2n az az_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xa2p az az_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility

* WIRE LOADS
Cwire_dp dp vssa 10f ; wire estimate
Cwire_dn dn vssa 10f ; wire estimate
Cwire_xp xp vssa 5f ; wire estimate
Cwire_xn xn vssa 5f ; wire estimate
Cwire_bias ibias_comp vssa 10f ; wire estimate
Cwire_out comp_out vssa 10f ; wire estimate
.ends aq_comp
