.subckt aq_bias ibias vrefl vb vbp vbn vcn vcp ibias_trim ibias_comp vdda vssa

* NMOS MASTER
* 10 uA from the bench; the fold sinks are 9x this device, and each NMOS copy is built of its 30/3 fingers
XMn0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=3 nf=2 ad=17.4 as=17.4 pd=121 ps=121

* GATE LINE FILTER
* keeps the master's noise out of the fold sinks, whose noise lands on the calibration legs
XRfilt ibias vbn vssa sky130_fd_pr__res_high_po w=1 l=20
XCfilt vbn vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* PMOS MASTER
* 10 uA; the top sources are 5x this device
XMn1 vbp vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=3 nf=2 ad=17.4 as=17.4 pd=121 ps=121
XMp0 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=200 l=4 nf=8 ad=58 as=58 pd=404 ps=404

* QFG BIAS
* VB = 4 R2 (I2 + I3 / 4), with I2 R1 = n UT ln(8 I1 / I2) from a pair at a density ratio of 8, 1.5 I3 R3 = VSG(pfet_01v8) - VSG(pfet_01v8_lvt)
* and I1 = I3 / 2 - 2.5 uA
* The PTAT part grows with temperature as M2's saturation voltage does. The threshold part is nearly flat in temperature and rises
* as the lvt threshold falls, so M2 gains drain room at the fast corner, whose lower VSG leaves the top sources room to spare.
* R2 returns to vssa, so the threshold part lifts VB only by its rise above the slow corner's value. R3 and R2 set VB at ss_cold, where
* the top sources have least room.
* I1 comes from R3, so it goes inverse to the resistor corner, and the 2.5 uA that the bench current takes from it makes it grow
* faster than I2 as the resistors fall. VB so moves by less than 6 mV between the resistor corners, and rises at ss, -40 C with
* them low, where the lower Rdeg swings more current through M2.
* I3 reaches R2 through an NMOS mirror and the PTAT pair's PMOS mirror, so the lvt device keeps its drain room at ff, 125 C, 1.62 V,
* where VB sits high; the PMOS mirror is long and wide, since its error scales the whole of VB.
* VB rises by about 40 mV from 1.62 to 1.98 V: about 0.33, 0.48 and 0.66 V above vrefh at ss_cold, tt and ff_hot, and 0.47 V at ff, -40 C
XMnsub vgd vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=31 ps=31 ; half a master finger, 2.5 uA
XMnd1 vgd vgd vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41
XMnd2 nd2 vgd ns2 vssa sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=46.4 as=46.4 pd=330 ps=330
XR1 ns2 vssa vssa sky130_fd_pr__res_high_po w=1 l=36
XMpd2 nd2 nd2 vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=4 nf=4 ad=29 as=29 pd=202 ps=202
* four times the mirror's input into R2 as two strips in parallel, each longer than R1 by VB's scale, so VB and the batteries it charges settle within the settle phase at ss_cold
XMpvb vb nd2 vdda vdda sky130_fd_pr__pfet_01v8 w=400 l=4 nf=16 ad=116 as=116 pd=808 ps=808
XR2a vb vssa vssa sky130_fd_pr__res_high_po w=1 l=110.2
XR2b vb vssa vssa sky130_fd_pr__res_high_po w=1 l=110.2
* threshold term: a regular diode at 5 uA and lvt devices at M2's density, each n-well on its own source
XMnv vgv vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=61 ps=61 ; one master finger, 5 uA
XMpvr vgv vgv vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=61 ps=61
XR3 vdda sv3 vssa sky130_fd_pr__res_high_po w=1 l=56
XMpvl nv vgv sv3 sv3 sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=17.4 as=17.4 pd=122 ps=122 ; I3
XMpvm vgd vgv sv3 sv3 sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=2 ad=8.7 as=8.7 pd=61 ps=61 ; two of XMpvl's fingers, I1 + 2.5 uA
XMnvd nv nv vssa vssa sky130_fd_pr__nfet_01v8_lvt w=120 l=3 nf=4 ad=34.8 as=34.8 pd=242 ps=242
XMnvm nd2 nv vssa vssa sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=61 ps=61 ; a quarter of I3 into the PMOS mirror

* FOLD LEVEL
* A replica of M1 with its gate at vrefl sits where node X does at the trough of the sine. A diode of M1's fingers at
* 2.5 times less current density hangs below it, so vcn = vrefl + VSG(M1) - VSG(diode) and M1 keeps a drain room that
* follows its own VSG. The ratio splits ff_hot's room evenly between M1 and the fold sink.
XMft xr vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=4 nf=4 ad=29 as=29 pd=202 ps=202 ; 5 uA, four top source fingers
XMf1 vssa vrefl xr xr sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 ; two M1 fingers at 2.5 uA, near M1's density at the trough
XMfd vcn vcn xr xr sky130_fd_pr__pfet_01v8_lvt w=75 l=1.5 nf=5 ad=21.75 as=21.75 pd=152.9 ps=152.9 ; five M1 fingers at 2.5 uA
XMfs vcn vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; half a master finger, 2.5 uA
XCf vcn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF holds vcn still against the boosters' reference gates

* MIRROR CASCODE BIAS
* a lvt diode of low W/L; with regular mirror devices their VSG leaves both the mirror and its cascode room at every corner
* one 23 kOhm strip of the mirrors' degeneration at 5 uA moves vcp down by about the drop on the mirrors' source resistors at the trough, so the main devices keep their drain room
XMncp vcp vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=61 ps=61
XRpc vdda spc vssa sky130_fd_pr__res_high_po w=1 l=70
XMpcp vcp vcp spc vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.6 ps=3.6

* TRIM REFERENCE
* one master finger at 5 uA, cascoded so that its drain sits at the master's VGS
* the cascode's gate is two VGS up: a diode at the master's density under a diode at the cascode's, at a quarter of the current
* at ss_cold the trim diode leaves ibias_trim near 0.46 V, below that level, and the cascode then only passes it on
XMnt ntd vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=61 ps=61 ; one master finger, 5 uA
XMntc ibias_trim vtc ntd vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41 ; 5 uA
XMptc vtc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=51 ps=51 ; one PMOS master finger, 1.25 uA
XMndc vtc vtc ntr vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=11 ps=11 ; the cascode's density
XMndr ntr ntr vssa vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3 ad=2.2 as=2.2 pd=16 ps=16 ; the master's density

* COMPARATOR REFERENCE
XMpcomp ibias_comp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=4 nf=4 ad=29 as=29 pd=202 ps=202

* WIRE LOADS
Cwirevb vb vssa 20f ; estimated wire load
Cwirevcn vcn vssa 20f ; estimated wire load
Cwirexr xr vssa 10f ; estimated wire load
Cwirens2 ns2 vssa 10f ; estimated wire load
Cwirevgd vgd vssa 10f ; estimated wire load
Cwirenv nv vssa 10f ; estimated wire load
Cwirevgv vgv vssa 10f ; estimated wire load
Cwiresv3 sv3 vssa 10f ; estimated wire load
Cwirevcp vcp vssa 20f ; estimated wire load
Cwirevtc vtc vssa 10f ; estimated wire load
Cwirentd ntd vssa 10f ; estimated wire load
.ends aq_bias
