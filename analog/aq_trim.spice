.subckt aq_trim t5 t4 t3 t2 t1 t0 half outp_i outn_i ibias_trim vdda vssa

* REFERENCE DIODE
* 42 units carry the 2.0 uA from ibias_trim, so one unit is 2.0 uA / 42 = 47.6 nA
xdiode ibias_trim ibias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=42 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long L for unit matching and output resistance

* UNIT SOURCES
xsrc5 s5 ibias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 32 units
xsrc4 s4 ibias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 units
xsrc3 s3 ibias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 units
xsrc2 s2 ibias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 units
xsrc1 s1 ibias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 units
xsrc0 s0 ibias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 unit
xsrch sh ibias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half step unit

* STEERING SWITCHES
* Low-threshold switches keep each source node near the output, which leaves the
* unit sources saturated at 1.62 V and -40 C with the outputs up to 1.0 V.
xp5 outp_i t5_n s5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.5 uA at small drop
xn5 outn_i t5_b s5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xp5
xp4 outp_i t4_n s4 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small bits, small charge
xn4 outn_i t4_b s4 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xp4
xp3 outp_i t3_n s3 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small bits, small charge
xn3 outn_i t3_b s3 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xp3
xp2 outp_i t2_n s2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small bits, small charge
xn2 outn_i t2_b s2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xp2
xp1 outp_i t1_n s1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small bits, small charge
xn1 outn_i t1_b s1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xp1
xp0 outp_i t0_n s0 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small bits, small charge
xn0 outn_i t0_b s0 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xp0
xhn outn_i half_n sh vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half unit into outn_i
xhd vssa half_b sh vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half unit dumped while off

* LOCAL INVERTERS
* Each input gives its complement (_n) and a buffered copy (_b), so both switch
* gates of a pair see edges of the same local drive.
xi5n t5_n t5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xi5p t5_n t5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xb5n t5_b t5_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xb5p t5_b t5_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xi4n t4_n t4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xi4p t4_n t4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xb4n t4_b t4_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xb4p t4_b t4_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xi3n t3_n t3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xi3p t3_n t3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xb3n t3_b t3_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xb3p t3_b t3_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xi2n t2_n t2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xi2p t2_n t2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xb2n t2_b t2_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xb2p t2_b t2_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xi1n t1_n t1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xi1p t1_n t1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xb1n t1_b t1_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xb1p t1_b t1_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xi0n t0_n t0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xi0p t0_n t0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xb0n t0_b t0_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xb0p t0_b t0_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xihn half_n half vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xihp half_n half vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility
xbhn half_b half_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xbhp half_b half_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for mobility

* WIRE LOADS
Cwire_bias ibias_trim vssa 60f ; wire estimate
Cwire_outp outp_i vssa 20f ; wire estimate
Cwire_outn outn_i vssa 20f ; wire estimate
.ends aq_trim
