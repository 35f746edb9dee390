aq_trim block bench: code sweep, half step, compliance and supply current
.param tcode=400n vret=0.9

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* BIAS
* The bias block sinks 5.0 uA through an NMOS mirror, modelled here with kit devices.
iref vdda nref 5u
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout ibias_trim nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CODE COUNTER
* Bit k toggles every 2^k code intervals, so interval n carries code n mod 64.
vc0 c0 0 pulse(0 {vccd} {1*tcode} 200p 200p {1*tcode-200p} {2*tcode})
vc1 c1 0 pulse(0 {vccd} {2*tcode} 200p 200p {2*tcode-200p} {4*tcode})
vc2 c2 0 pulse(0 {vccd} {4*tcode} 200p 200p {4*tcode-200p} {8*tcode})
vc3 c3 0 pulse(0 {vccd} {8*tcode} 200p 200p {8*tcode-200p} {16*tcode})
vc4 c4 0 pulse(0 {vccd} {16*tcode} 200p 200p {16*tcode-200p} {32*tcode})
vc5 c5 0 pulse(0 {vccd} {32*tcode} 200p 200p {32*tcode-200p} {64*tcode})
vch ch 0 pwl(0 0 {64*tcode} 0 {64*tcode+200p} {vccd})
rc0 c0 a0 1k
rc1 c1 a1 1k
rc2 c2 a2 1k
rc3 c3 a3 1k
rc4 c4 a4 1k
rc5 c5 a5 1k
rch ch ah 1k
xbuf0 a0 0 0 vccd vccd t0 sky130_fd_sc_hd__buf_2
xbuf1 a1 0 0 vccd vccd t1 sky130_fd_sc_hd__buf_2
xbuf2 a2 0 0 vccd vccd t2 sky130_fd_sc_hd__buf_2
xbuf3 a3 0 0 vccd vccd t3 sky130_fd_sc_hd__buf_2
xbuf4 a4 0 0 vccd vccd t4 sky130_fd_sc_hd__buf_2
xbuf5 a5 0 0 vccd vccd t5 sky130_fd_sc_hd__buf_2
xbufh ah 0 0 vccd vccd half sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
vdut vdda vdda_dut 0
xdut t5 t4 t3 t2 t1 t0 half outp_i outn_i ibias_trim vdda_dut 0 aq_trim

* OUTPUT LOADS
* Each output sees 1 kOhm to the return level and 1 pF, as at a pin.
vap outp_i lp 0
van outn_i ln 0
rlp lp ret 1k
rln ln ret 1k
clp outp_i 0 1p
cln outn_i 0 1p
vret ret 0 {vret}

.control
set num_threads=1

* The default tolerances let the output node wander by tens of microvolts,
* which reads as tens of nA through 1 kOhm, so this bench solves tighter.
option reltol=1e-6 vntol=1e-9

* CODE SWEEP AT 0.9 V
* Each code is read 40 ns before its interval ends, on a 2 ns grid. The indices
* below assume tcode = 400 ns.
tran 2n 26.4u
let diff = i(vap) - i(van)
let idd = i(vdut)
linearize diff idd
let code = vector(64)
let x = 2*code - 63
let y = vector(64)
let k = 0
while k < 64
  let y[k] = diff[k*200 + 180]
  let k = k + 1
end
let unit = mean(x*y)/mean(x*x)
let trim_unit_na = unit*1e9
let trim_inl_units = vecmax(abs(y - x*unit)/unit)
let trim_half_na = (diff[64*200 + 180] - y[0])*1e9
let trim_ua = mean(idd[200,12800])*1e6
print trim_unit_na trim_inl_units trim_half_na trim_ua
let y0 = y[0]
set ifs09 = "$&y0"

* COMPLIANCE AT 0.7 V AND 1.0 V
* Code 0 sends all 63 units to outn_i; its current is compared with the 0.9 V sweep.
set worst = 0
foreach level 0.7 1.0
  alterparam vret = $level
  reset
  tran 2n 0.4u
  let diff = i(vap) - i(van)
  linearize diff
  let change = abs(diff[180]/$ifs09 - 1)*100
  if change > $worst
    set worst = "$&change"
  end
end
let trim_fs_change_pct = $worst
print trim_fs_change_pct
.endc
.end
