.subckt aq_bias ibias vrefh vb vbp vbn vcn vcp ibias_trim ibias_comp vdda vssa

* NMOS MASTER
* 10 uA from the bench; the fold sinks are 9x this device
XMn0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41

* GATE LINE FILTER
* keeps the master's noise out of the fold sinks, whose noise lands on the calibration legs
XRfilt ibias vbn vssa sky130_fd_pr__res_high_po w=1 l=20
XCfilt vbn vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* PMOS MASTER
* 10 uA; the top sources are 5x this device
XMn1 vbp vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41
XMp0 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=1 nf=2 ad=14.5 as=14.5 pd=101 ps=101

* QFG BIAS
* VB sits a fixed shift above vrefh (about 0.34 V at tt), so M2 keeps its headroom whatever the supply does
XMpvb vb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.3 as=7.3 pd=51 ps=51
XRvb vb vrefh vssa sky130_fd_pr__res_high_po w=1 l=210

* FOLD CASCODE BIAS
* M1 replica with its gate at ground sits one vrefl below the lowest source node of M1, and the cascode replica on it sets F about that far below
XMpx xr vbp vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.4 as=4.4 pd=31 ps=31
XMpc vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=11 ps=11
XMncr vcn vcn xr vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21 ps=21
XM1r vssa vssa xr xr sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.2 as=5.2 pd=37 ps=37

* MIRROR CASCODE BIAS
* a diode of low W/L so the mirror devices keep about one extra saturation voltage
XMncp vcp vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=21 ps=21
XMpcp vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.6 ps=3.6

* REFERENCES FOR TRIM AND COMPARATOR
XMnt ibias_trim vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMpcomp ibias_comp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.3 as=7.3 pd=51 ps=51

* WIRE LOADS
Cwirevb vb vssa 20f
Cwirevcn vcn vssa 20f
Cwirevcp vcp vssa 20f
.ends aq_bias
