.subckt aq_ladder d7 d6 d5 d4 d3 d2 d1 d0 vrefh vrefl out vdda vssa

* SERIES ARMS
* Every resistor is the same unit, 20.0 kOhm at tt with its 160 Ohm head, so the head resistance
* scales with the body and keeps the ratio. w = 2 um sets the matching.
XRs6 out n6 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; R, one unit
XRs5 n6 n5 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; R, one unit
XRs4 n5 n4 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; R, one unit
XRs3 n4 n3 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; R, one unit
XRs2 n3 n2 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; R, one unit
XRs1 n2 n1 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; R, one unit
XRs0 n1 n0 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; R, one unit

* LEGS
XRa7 out m7 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, first unit
XRb7 m7 s7 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, second unit
XRa6 n6 m6 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, first unit
XRb6 m6 s6 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, second unit
XRa5 n5 m5 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, first unit
XRb5 m5 s5 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, second unit
XRa4 n4 m4 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, first unit
XRb4 m4 s4 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, second unit
XRa3 n3 m3 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, first unit
XRb3 m3 s3 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, second unit
XRa2 n2 m2 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, first unit
XRb2 m2 s2 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, second unit
XRa1 n1 m1 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, first unit
XRb1 m1 s1 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, second unit
XRa0 n0 m0 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, first unit
XRb0 m0 s0 vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, second unit

* TERMINATION
XRat n0 mt vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, first unit
XRbt mt st vssa sky130_fd_pr__res_high_po w=2 l=124.9 ; 2R, second unit
XMt st vdda vrefl vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; always on, copies a vrefl switch

* SWITCHES
* The vrefh switch is wider because it has 0.25 V less gate drive, so both legs see the same resistance.
XMh7 s7 gh7 vrefh vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 69 Ohm at ss_cold, 0.17% of 2R
XMl7 s7 gl7 vrefl vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 60 Ohm at ss_cold, 0.15% of 2R
XMh6 s6 gh6 vrefh vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 69 Ohm at ss_cold, 0.17% of 2R
XMl6 s6 gl6 vrefl vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 60 Ohm at ss_cold, 0.15% of 2R
XMh5 s5 gh5 vrefh vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 69 Ohm at ss_cold, 0.17% of 2R
XMl5 s5 gl5 vrefl vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 60 Ohm at ss_cold, 0.15% of 2R
XMh4 s4 gh4 vrefh vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 69 Ohm at ss_cold, 0.17% of 2R
XMl4 s4 gl4 vrefl vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 60 Ohm at ss_cold, 0.15% of 2R
XMh3 s3 gh3 vrefh vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 69 Ohm at ss_cold, 0.17% of 2R
XMl3 s3 gl3 vrefl vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 60 Ohm at ss_cold, 0.15% of 2R
XMh2 s2 gh2 vrefh vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 69 Ohm at ss_cold, 0.17% of 2R
XMl2 s2 gl2 vrefl vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 60 Ohm at ss_cold, 0.15% of 2R
XMh1 s1 gh1 vrefh vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 69 Ohm at ss_cold, 0.17% of 2R
XMl1 s1 gl1 vrefl vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 60 Ohm at ss_cold, 0.15% of 2R
XMh0 s0 gh0 vrefh vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 69 Ohm at ss_cold, 0.17% of 2R
XMl0 s0 gl0 vrefl vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 60 Ohm at ss_cold, 0.15% of 2R

* BREAK BEFORE MAKE
* Cross-coupled NOR gates keep the two switches of a leg from conducting together. An overlap shorts vrefh
* to vrefl through about 120 Ohm at every toggle, 13 uA more reference current with a plain inverter.
XMip7 dn7 d7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives two NOR inputs
XMin7 dn7 d7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
XMhp7 xh7 dn7 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhq7 gh7 gl7 xh7 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhn7 gh7 dn7 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMhm7 gh7 gl7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMlp7 xl7 d7 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMlq7 gl7 gh7 xl7 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMln7 gl7 d7 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMlm7 gl7 gh7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMip6 dn6 d6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives two NOR inputs
XMin6 dn6 d6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
XMhp6 xh6 dn6 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhq6 gh6 gl6 xh6 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhn6 gh6 dn6 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMhm6 gh6 gl6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMlp6 xl6 d6 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMlq6 gl6 gh6 xl6 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMln6 gl6 d6 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMlm6 gl6 gh6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMip5 dn5 d5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives two NOR inputs
XMin5 dn5 d5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
XMhp5 xh5 dn5 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhq5 gh5 gl5 xh5 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhn5 gh5 dn5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMhm5 gh5 gl5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMlp5 xl5 d5 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMlq5 gl5 gh5 xl5 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMln5 gl5 d5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMlm5 gl5 gh5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMip4 dn4 d4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives two NOR inputs
XMin4 dn4 d4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
XMhp4 xh4 dn4 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhq4 gh4 gl4 xh4 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhn4 gh4 dn4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMhm4 gh4 gl4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMlp4 xl4 d4 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMlq4 gl4 gh4 xl4 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMln4 gl4 d4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMlm4 gl4 gh4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMip3 dn3 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives two NOR inputs
XMin3 dn3 d3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
XMhp3 xh3 dn3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhq3 gh3 gl3 xh3 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhn3 gh3 dn3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMhm3 gh3 gl3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMlp3 xl3 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMlq3 gl3 gh3 xl3 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMln3 gl3 d3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMlm3 gl3 gh3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMip2 dn2 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives two NOR inputs
XMin2 dn2 d2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
XMhp2 xh2 dn2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhq2 gh2 gl2 xh2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhn2 gh2 dn2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMhm2 gh2 gl2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMlp2 xl2 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMlq2 gl2 gh2 xl2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMln2 gl2 d2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMlm2 gl2 gh2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMip1 dn1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives two NOR inputs
XMin1 dn1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
XMhp1 xh1 dn1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhq1 gh1 gl1 xh1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhn1 gh1 dn1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMhm1 gh1 gl1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMlp1 xl1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMlq1 gl1 gh1 xl1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMln1 gl1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMlm1 gl1 gh1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMip0 dn0 d0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives two NOR inputs
XMin0 dn0 d0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
XMhp0 xh0 dn0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhq0 gh0 gl0 xh0 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMhn0 gh0 dn0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMhm0 gh0 gl0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only
XMlp0 xl0 d0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMlq0 gl0 gh0 xl0 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair charges the switch gate
XMln0 gl0 d0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-off
XMlm0 gl0 gh0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; interlock only

* WIRES
Cwire_n0 n0 vssa 2f ; wire estimate
Cwire_n1 n1 vssa 2f ; wire estimate
Cwire_n2 n2 vssa 2f ; wire estimate
Cwire_n3 n3 vssa 2f ; wire estimate
Cwire_n4 n4 vssa 2f ; wire estimate
Cwire_n5 n5 vssa 2f ; wire estimate
Cwire_n6 n6 vssa 2f ; wire estimate
Cwire_out out vssa 5f ; wire estimate
.ends aq_ladder
