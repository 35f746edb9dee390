.subckt aq_vi inp inn outp_i outn_i qfg_short vb vbp vbn vcn vcp vdda vssa

* INPUT FILTER
* the ladder's 20 kOhm would let the M1 gates follow their sources at high frequency and raise the cross loop gain above one, so the gates get a low impedance here
* 21 x 21 leaves room in the input capacitance for the longer M1
XCina inp vssa sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCinb inn vssa sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* TOP SOURCES
* 50 uA each at 5x the bias diode; L = 4 for output resistance near the top of the swing, wide for a small saturation voltage under node A
XMtopa a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1000 l=4 nf=40 ad=290 as=290 pd=2080 ps=2080
XMtopb b vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1000 l=4 nf=40 ad=290 as=290 pd=2080 ps=2080

* DEGENERATION
* two 5 kOhm halves, each two 1 um strips in parallel as drawn; the gm bench replica is drawn the same way
XRdega1 a rmid vssa sky130_fd_pr__res_high_po w=1 l=29.6
XRdega2 a rmid vssa sky130_fd_pr__res_high_po w=1 l=29.6
XRdegb1 rmid b vssa sky130_fd_pr__res_high_po w=1 l=29.6
XRdegb2 rmid b vssa sky130_fd_pr__res_high_po w=1 l=29.6

* CROSS-QUAD
* M1 and M2 at the same W/L, so their VSG curves cancel to first order
* M1 at L = 1.5 halves its output conductance, whose share of Gm R grows at ff_hot where its VSD is only 0.35 V; L = 2 would take the input capacitance past its row
* M2 stays at L = 1 because its gate capacitance is the unbootstrapped load on the battery
XM2a xa ga a a sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=10 ad=43.5 as=43.5 pd=301 ps=301
XM1a fa inp xa xa sky130_fd_pr__pfet_01v8_lvt w=225 l=1.5 nf=15 ad=65 as=65 pd=451 ps=451
XM2b xb gb b b sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=10 ad=43.5 as=43.5 pd=301 ps=301
XM1b fb inn xb xb sky130_fd_pr__pfet_01v8_lvt w=225 l=1.5 nf=15 ad=65 as=65 pd=451 ps=451

* BATTERIES
* top plate on the floating gate; 16 pF against the unbootstrapped part of Cgs2 keeps 1 - alpha at 0.6 to 1.2%
XCbata ga xb sky130_fd_pr__cap_mim_m3_1 w=89 l=89
XCbatb gb xa sky130_fd_pr__cap_mim_m3_1 w=89 l=89

* PSEUDO-RESISTORS
* each returns to its own bias node, which follows the gate's battery above about 60 kHz, so the pseudo-resistor sees only the residue of the 1 MHz swing and does not rectify it
XMpra ga ga pba pba sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMprb gb gb pbb pbb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BOOTSTRAP
* Rb, one 0.35 um snake as drawn (2.8 MOhm at tt), holds each bias node at VB; its branch takes R/(2 Rb) of the signal, which tracks Rdeg
XRba vb pba vssa sky130_fd_pr__res_high_po_0p35 l=2502.21
XRbb vb pbb vssa sky130_fd_pr__res_high_po_0p35 l=2502.21
* 1 pF to the same source node as the gate's battery
XCba pba xb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCbb pbb xa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* QFG SHORT
* lvt, so the switch still conducts at ss_cold with 1.62 V on its gate and its source at VB: about 18 kOhm there (31 kOhm with VB at 0.7 V) and 10 kOhm at ff_hot
XMsha ga qfg_short vb vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMshb gb qfg_short vb vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78

* FOLD SINKS
* 90 uA at 9x the bias master; L = 3 as the master's fingers, so the ratio holds over the corners, and W/L kept for the saturation voltage under the fold node
* 2.25 times the area of the earlier 390/2 cuts the sinks' share of the offset before trim by a third; its drain capacitance on the fold node is met by the boosters' compensation
XMsinka fa vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=585 l=3 nf=20 ad=169.7 as=169.7 pd=1192 ps=1192
XMsinkb fb vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=585 l=3 nf=20 ad=169.7 as=169.7 pd=1192 ps=1192

* FOLD CASCODES
* regulated, so the fold node holds its level and the sink's output conductance takes no signal
* the cascode gate is the booster's load and its gm sets the fold node's pole, so L = 0.25 for little gate area and 100 um for weak inversion, gm near I/(n UT)
XMcasa ma cga fa vssa sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=29 as=29 pd=202 ps=202
XMcasb mb cgb fb vssa sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=29 as=29 pd=202 ps=202

* BOOSTERS
* PMOS pair, reference vcn on the diode side and the fold node on the output side; regular devices keep the pair's sources above the cascode gate at ff_hot
* the pair's offset moves the fold node, which the sink's output conductance turns into output offset, so the pair is 8/2
* 15 uA tails at 1.5x the PMOS master; the booster's gain at 1 MHz is its gm over the cascode gate's capacitance, and sets the sink's share of the signal
* 1 pF on each tail holds it still above a few MHz, so the fold-node input alone drives the output there and the load mirror's pole leaves the loop; the loads are then 4/4 for DC gain
XMbta sa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=300 l=4 nf=12 ad=87 as=87 pd=606 ps=606
XCta sa vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMbra da vcn sa sa sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbfa cga fa sa sa sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbla da da vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMboa cga da vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCca cga vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF on the cascode gate gives back the phase margin that the larger sink's drain takes
XMbtb sb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=300 l=4 nf=12 ad=87 as=87 pd=606 ps=606
XCtb sb vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMbrb db vcn sb sb sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbfb cgb fb sb sb sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMblb db db vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbob cgb db vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCcb cgb vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF on the cascode gate gives back the phase margin that the larger sink's drain takes

* OUTPUT MIRRORS
* regular main devices, whose VSG holds both saturation voltages at ff_hot; the regulated fold sits low enough to leave the fold cascode its drain room under them at ss_cold
* L = 1 puts the mirror pole near 50 MHz; at 100/2, which would halve the mirrors' share of the offset before trim, the pole's movement with the 40 +- 25 uA current took sfdr at ff_hot from 41.9 to 38.9 dB
* 30 output fingers to 28 make up the losses that the transconductance keeps at every corner: M2's 2 gds/gm over a drain
* swing of about the differential input, M1's output conductance, 1 - alpha, the bootstrap branch's R/(2 Rb) and the
* full-scale compression of the fundamental; the ratio puts Gm R near 1.00 at tt, inside 0.98 to 1.02 from ss_cold to ff_hot
* side a carries 90 uA - I(M1a), which falls with inp, so it drives outn_i
XMmina pa ma sma vdda sky130_fd_pr__pfet_01v8 w=56 l=1 nf=28 ad=16.24 as=16.24 pd=168 ps=168
XMcina ma vcp pa vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321 ps=321
XMmouta qa ma sqa vdda sky130_fd_pr__pfet_01v8 w=60 l=1 nf=30 ad=17.4 as=17.4 pd=180 ps=180
XMcouta outn_i vcp qa vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321 ps=321
XMminb pb mb smb vdda sky130_fd_pr__pfet_01v8 w=56 l=1 nf=28 ad=16.24 as=16.24 pd=168 ps=168
XMcinb mb vcp pb vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321 ps=321
XMmoutb qb mb sqb vdda sky130_fd_pr__pfet_01v8 w=60 l=1 nf=30 ad=17.4 as=17.4 pd=180 ps=180
XMcoutb outp_i vcp qb vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321 ps=321

* MIRROR DEGENERATION
* The main devices' Vt mismatch made most of the offset before trim. A source resistor of about 1.65 kOhm (gm Rs near 0.8)
* divides it by 1 + gm Rs, and its own mismatch averages over the strips. The input device has 14 strips of 23 kOhm and
* the output device 15, the mirror's 28 to 30, so the ratio holds over the resistor corners. Rs drops 66 mV at 40 uA
* and about 110 mV at the trough, which the fold cascode takes at ss_cold; vcp moves down with it, see aq_bias.
XRsma1 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma2 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma3 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma4 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma5 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma6 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma7 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma8 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma9 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma10 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma11 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma12 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma13 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsma14 vdda sma vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa1 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa2 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa3 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa4 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa5 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa6 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa7 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa8 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa9 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa10 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa11 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa12 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa13 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa14 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqa15 vdda sqa vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb1 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb2 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb3 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb4 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb5 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb6 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb7 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb8 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb9 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb10 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb11 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb12 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb13 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsmb14 vdda smb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb1 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb2 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb3 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb4 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb5 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb6 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb7 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb8 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb9 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb10 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb11 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb12 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb13 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb14 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70
XRsqb15 vdda sqb vssa sky130_fd_pr__res_high_po w=1 l=70

.ends aq_vi
