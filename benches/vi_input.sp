Ashquad converter input capacitance at 1 MHz with the converter held off
Vvdda vdda 0 {vdd}
Vvccd vccd 0 {vccd}

* INPUTS
* each input at the ladder's midscale through the ladder's 20 kOhm, inp with the AC drive
Vinp inp_source 0 0.225 ac 1
Rinp inp_source inp 20k
Vinn inn_source 0 0.225
Rinn inn_source inn 20k

* BIAS PINS
* every bias at the rail that turns its devices off, so no bias block is needed and the cross-quad sits in weak inversion
Rvbp vdda vbp 1k
Rvcp vdda vcp 1k
Rvbn vbn 0 1k
Rvcn vcn 0 1k
Rvb vb 0 1k
Rshort vccd qfg_short 1k

* SOURCE NODES
* with every device off, leakage alone would set nodes a and b, and in the drawn block it lifts them far enough to turn M1 on, so each is held at the inputs' level, which keeps M1 off
Vhold hold 0 0.225
Rholda hold xvi.a 1k
Rholdb hold xvi.b 1k

* OUTPUTS
* held at the common mode through 1 kOhm
Vcm vcm 0 0.9
Rloadp outp vcm 1k
Rloadn outn vcm 1k

* CIRCUIT
xvi inp inn outp outn qfg_short vb vbp vbn vcn vcp vdda 0 aq_vi

.control
set num_threads=1
ac lin 1 1meg 1meg
let yin = (v(inp_source) - v(inp)) / 20e3 / v(inp)
let cin_pf = imag(yin) / (2 * pi * 1e6) * 1e12
print cin_pf
.endc
