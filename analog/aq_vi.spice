.subckt aq_vi inp inn outp_i outn_i qfg_short vb vbp vbn vcn vcp vdda vssa

* INPUT FILTER
* the ladder's 20 kOhm would let the M1 gates follow their sources at high frequency and raise the cross loop gain above one, so the gates get a low impedance here
XCina inp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinb inn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* TOP SOURCES
* 50 uA each at 5x the bias diode; long L for output resistance, wide for a small saturation voltage under node A
XMtopa a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=250 l=1 nf=10 ad=72.5 as=72.5 pd=520 ps=520
XMtopb b vbp vdda vdda sky130_fd_pr__pfet_01v8 w=250 l=1 nf=10 ad=72.5 as=72.5 pd=520 ps=520

* DEGENERATION
* two 5 kOhm halves, the gm bench replica is drawn the same way
XRdega a rmid vssa sky130_fd_pr__res_high_po w=2 l=29.6
XRdegb rmid b vssa sky130_fd_pr__res_high_po w=2 l=29.6

* CROSS-QUAD
* M1 and M2 identical so their VSG curves cancel; L = 1 keeps |Vtp| near 0.2 V at ff_hot for the fold below and gives half as much again intrinsic gain as L = 0.75
XM2a xa ga a a sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=10 ad=43.5 as=43.5 pd=301 ps=301
XM1a fa inp xa xa sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=10 ad=43.5 as=43.5 pd=301 ps=301
XM2b xb gb b b sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=10 ad=43.5 as=43.5 pd=301 ps=301
XM1b fb inn xb xb sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=10 ad=43.5 as=43.5 pd=301 ps=301

* BATTERIES
* top plate on the floating gate; 6 pF against about 0.14 pF of unbootstrapped gate load keeps 1 - alpha near 2%
XCbata ga xb sky130_fd_pr__cap_mim_m3_1 w=54 l=54
XCbatb gb xa sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* PSEUDO-RESISTORS
XMpra ga ga vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMprb gb gb vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* QFG SHORT
* lvt, so the switch still conducts at ss_cold with 1.62 V on its gate and its source at VB: about 18 kOhm there (31 kOhm with VB at 0.7 V) and 10 kOhm at ff_hot
XMsha ga qfg_short vb vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMshb gb qfg_short vb vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78

* FOLD SINKS
* 90 uA at 9x the bias diode
XMsinka fa vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=180 l=1 nf=9 ad=52 as=52 pd=370 ps=370
XMsinkb fb vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=180 l=1 nf=9 ad=52 as=52 pd=370 ps=370

* FOLD CASCODES
XMcasa ma vcn fa vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=121 ps=121
XMcasb mb vcn fb vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=121 ps=121

* OUTPUT MIRRORS
* lvt devices keep the mirror input low enough to leave the fold cascode its drain room
* nine output fingers to eight input fingers make up the 10% that the M1 and M2 followers lose to their output conductance
* side a carries 90 uA - I(M1a), which falls with inp, so it drives outn_i
XMmina pa ma vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=23.2 as=23.2 pd=161 ps=161
XMcina ma vcp pa vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321 ps=321
XMmouta qa ma vdda vdda sky130_fd_pr__pfet_01v8_lvt w=90 l=2 nf=9 ad=26.1 as=26.1 pd=181 ps=181
XMcouta outn_i vcp qa vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321 ps=321
XMminb pb mb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=23.2 as=23.2 pd=161 ps=161
XMcinb mb vcp pb vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321 ps=321
XMmoutb qb mb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=90 l=2 nf=9 ad=26.1 as=26.1 pd=181 ps=181
XMcoutb outp_i vcp qb vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321 ps=321

* WIRE LOADS
Cwirea a vssa 30f
Cwireb b vssa 30f
Cwirexa xa vssa 20f
Cwirexb xb vssa 20f
Cwirega ga vssa 10f
Cwiregb gb vssa 10f
Cwirefa fa vssa 20f
Cwirefb fb vssa 20f
Cwirema ma vssa 15f
Cwiremb mb vssa 15f
.ends aq_vi
