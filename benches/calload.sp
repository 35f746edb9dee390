aq_calload block bench: path resistance, leg levels, chopped difference and settling

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* CONVERTER OUTPUTS
* Two current sources with 10 MOhm across them stand in for the PMOS mirror outputs.
vsp vdda nsp 0
isp nsp outp_i 41.5u
rsp nsp outp_i 10meg
vsn vdda nsn 0
isn nsn outn_i 41.0u
rsn nsn outn_i 10meg

* CONTROLS
* Pins until 1 us, legs straight until 3 us, then crossed. load0 = 1 holds the legs
* from the start, for the sweep of the path resistance.
.param load0=0
vload cl 0 pwl(0 {load0*vccd} 1u {load0*vccd} 1.0002u {vccd})
vswap cs 0 pwl(0 0 3u 0 3.0002u {vccd})
rload cl al 1k
rswap cs as 1k
xbload al 0 0 vccd vccd cal_load sky130_fd_sc_hd__buf_2
xbswap as 0 0 vccd vccd cal_swap sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut outp_i outn_i outp outn legp legn cal_load cal_swap vdda 0 aq_calload

* PIN LOADS
vap outp lp 0
van outn ln 0
rlp lp vcm 1k
rln ln vcm 1k
clp outp 0 1p
cln outn 0 1p
vcm vcm 0 0.9

* COMPARATOR INPUT LOAD
* The gates of the aq_comp input devices, with their channels formed.
xgp 0 legp 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgn 0 legn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
tran 1n 5u
let ip = i(vsp)
let in = i(vsn)
let vdleg = v(legp) - v(legn)

* PINS
meas tran m_vpi find v(outp_i) at=0.95u > /dev/null
meas tran m_vp find v(outp) at=0.95u > /dev/null
meas tran m_vni find v(outn_i) at=0.95u > /dev/null
meas tran m_vn find v(outn) at=0.95u > /dev/null
meas tran m_ip find ip at=0.95u > /dev/null
meas tran m_in find in at=0.95u > /dev/null
meas tran m_legleak find v(legp) at=0.95u > /dev/null
let r_pinp = (m_vpi - m_vp)/m_ip
let r_pinn = (m_vni - m_vn)/m_in
let ron_pin_ohm = max(r_pinp, r_pinn)

* LEGS STRAIGHT
meas tran m_spi find v(outp_i) at=2.95u > /dev/null
meas tran m_sni find v(outn_i) at=2.95u > /dev/null
meas tran m_slp find v(legp) at=2.95u > /dev/null
meas tran m_sln find v(legn) at=2.95u > /dev/null
meas tran m_sip find ip at=2.95u > /dev/null
meas tran m_sin find in at=2.95u > /dev/null
let r_stp = (m_spi - m_slp)/m_sip
let r_stn = (m_sni - m_sln)/m_sin

* Leakage from both converter outputs into legp while the pins are served
let leak_leg_na = m_legleak/(m_slp/m_sip)*1e9

* LEGS CROSSED
meas tran m_cpi find v(outp_i) at=4.95u > /dev/null
meas tran m_cni find v(outn_i) at=4.95u > /dev/null
meas tran m_clp find v(legp) at=4.95u > /dev/null
meas tran m_cln find v(legn) at=4.95u > /dev/null
meas tran m_cip find ip at=4.95u > /dev/null
meas tran m_cin find in at=4.95u > /dev/null
let r_crp = (m_cpi - m_cln)/m_cip
let r_crn = (m_cni - m_clp)/m_cin
let ron_leg_ohm = max(max(r_stp, r_stn), max(r_crp, r_crn))
let ron_worst_ohm = max(ron_leg_ohm, ron_pin_ohm)

* CHOPPED DIFFERENCE
* The ideal is (Ip - In)(Rp + Rn) with each leg's resistance from its straight reading.
let leg_p_v = m_slp
let leg_n_v = m_sln
let leg_p_cross_v = m_clp
let leg_n_cross_v = m_cln
let chop_mv = ((m_slp - m_sln) - (m_clp - m_cln))*1e3
let chop_ideal_mv = (m_sip - m_sin)*(m_slp/m_sip + m_sln/m_sin)*1e3

* SETTLING AFTER CAL_SWAP
let vckmid = vecmax(v(vccd))/2
meas tran m_tswap when v(cal_swap)=$&vckmid rise=1 > /dev/null
meas tran m_dfin find vdleg at=4.95u > /dev/null
let derr = abs(vdleg - m_dfin)
meas tran m_tset when derr=0.2m fall=last from=3u to=4.95u > /dev/null
let settle_ns = (m_tset - m_tswap)*1e9

* SWITCHING GLITCH AT CAL_SWAP
* Largest excursion of either converter output from its straight level within 50 ns.
meas tran m_pmax max v(outp_i) from=3u to=3.05u > /dev/null
meas tran m_pmin min v(outp_i) from=3u to=3.05u > /dev/null
meas tran m_nmax max v(outn_i) from=3u to=3.05u > /dev/null
meas tran m_nmin min v(outn_i) from=3u to=3.05u > /dev/null
let glitch_p = max(m_pmax - m_spi, m_spi - m_pmin)
let glitch_n = max(m_nmax - m_sni, m_sni - m_nmin)
let swap_glitch_mv = max(glitch_p, glitch_n)*1e3

print ron_pin_ohm ron_leg_ohm ron_worst_ohm leak_leg_na
print leg_p_v leg_n_v leg_p_cross_v leg_n_cross_v chop_mv chop_ideal_mv settle_ns swap_glitch_mv

* PATH RESISTANCE OVER 0.76 TO 0.96 V
* The pin path is swept through the return level, the straight leg path through its current.
dc vcm 0.70 0.95 0.01
let vpin = v(outp)
let rpin = (v(outp_i) - v(outp))/i(vsp)
let inside = (vpin ge 0.76) * (vpin le 0.96)
let ron_pin_span_ohm = vecmax(rpin*inside)
print ron_pin_span_ohm
alterparam load0 = 1
reset
dc isp 30u 60u 0.5u
let vleg = v(legp)
let rleg = (v(outp_i) - v(legp))/i(vsp)
let inside = (vleg ge 0.76) * (vleg le 0.96)
let ron_leg_span_ohm = vecmax(rleg*inside)
let leg_span_lo_v = vecmin(vleg)
let leg_span_hi_v = vecmax(vleg)
print ron_leg_span_ohm leg_span_lo_v leg_span_hi_v
.endc
.end
