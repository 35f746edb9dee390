Ashquad R-2R ladder pair: static linearity, major-carry settling and reference current

* SUPPLIES
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vsrc_load vload_s 0 1.1
Vdrn_load vload_d 0 0.4

* REFERENCES
* Both ladders share the references, as in the converter.
Vrefh_src vrefh_s 0 0.30
Rrefh vrefh_s vrefh 10
Vrefl_src vrefl_s 0 0.05
Rrefl vrefl_s vrefl 10

* CODE DRIVE
* The converter benches use this block with codes.txt or mid.txt in place of step.txt.
Adrive [cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0] code_source
.model code_source d_source(input_file = "$ROOT/benches/data/step.txt")
Abridge [cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0]
+ [ap7 ap6 ap5 ap4 ap3 ap2 ap1 ap0 an7 an6 an5 an4 an3 an2 an1 an0] code_bridge
.model code_bridge dac_bridge(out_low = 0 out_high = {vccd} t_rise = 200p t_fall = 200p)

* STATIC CODE
* The DC sweep sets the code through vcode while the stream holds its first row (true 0, inverted 255).
* vcode is 0 in the transient, so these sources add nothing there.
Vcode vcode 0 0
.func bit(k) {floor((v(vcode) + 0.5)/2^k) - 2*floor((v(vcode) + 0.5)/2^(k + 1))}
Bsp7 sp7 ap7 V = {vccd}*bit(7)
Bsp6 sp6 ap6 V = {vccd}*bit(6)
Bsp5 sp5 ap5 V = {vccd}*bit(5)
Bsp4 sp4 ap4 V = {vccd}*bit(4)
Bsp3 sp3 ap3 V = {vccd}*bit(3)
Bsp2 sp2 ap2 V = {vccd}*bit(2)
Bsp1 sp1 ap1 V = {vccd}*bit(1)
Bsp0 sp0 ap0 V = {vccd}*bit(0)
Bsn7 sn7 an7 V = -{vccd}*bit(7)
Bsn6 sn6 an6 V = -{vccd}*bit(6)
Bsn5 sn5 an5 V = -{vccd}*bit(5)
Bsn4 sn4 an4 V = -{vccd}*bit(4)
Bsn3 sn3 an3 V = -{vccd}*bit(3)
Bsn2 sn2 an2 V = -{vccd}*bit(2)
Bsn1 sn1 an1 V = -{vccd}*bit(1)
Bsn0 sn0 an0 V = -{vccd}*bit(0)

* BUFFERS
Xbp7 sp7 0 0 vccd vccd bp7 sky130_fd_sc_hd__buf_2
Xbp6 sp6 0 0 vccd vccd bp6 sky130_fd_sc_hd__buf_2
Xbp5 sp5 0 0 vccd vccd bp5 sky130_fd_sc_hd__buf_2
Xbp4 sp4 0 0 vccd vccd bp4 sky130_fd_sc_hd__buf_2
Xbp3 sp3 0 0 vccd vccd bp3 sky130_fd_sc_hd__buf_2
Xbp2 sp2 0 0 vccd vccd bp2 sky130_fd_sc_hd__buf_2
Xbp1 sp1 0 0 vccd vccd bp1 sky130_fd_sc_hd__buf_2
Xbp0 sp0 0 0 vccd vccd bp0 sky130_fd_sc_hd__buf_2
Xbn7 sn7 0 0 vccd vccd bn7 sky130_fd_sc_hd__buf_2
Xbn6 sn6 0 0 vccd vccd bn6 sky130_fd_sc_hd__buf_2
Xbn5 sn5 0 0 vccd vccd bn5 sky130_fd_sc_hd__buf_2
Xbn4 sn4 0 0 vccd vccd bn4 sky130_fd_sc_hd__buf_2
Xbn3 sn3 0 0 vccd vccd bn3 sky130_fd_sc_hd__buf_2
Xbn2 sn2 0 0 vccd vccd bn2 sky130_fd_sc_hd__buf_2
Xbn1 sn1 0 0 vccd vccd bn1 sky130_fd_sc_hd__buf_2
Xbn0 sn0 0 0 vccd vccd bn0 sky130_fd_sc_hd__buf_2

* LADDERS
Xtrue bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefh vrefl inp vdda 0 aq_ladder
Xinverted bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vrefh vrefl inn vdda 0 aq_ladder

* CONVERTER INPUTS
XMload_p vload_d inp vload_s vload_s sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMload_n vload_d inn vload_s vload_s sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
Cwire_inp inp 0 20f
Cwire_inn inn 0 20f

.control
set num_threads=1

* STATIC TRANSFER
save v(inp) v(inn)
dc Vcode 0 255 1
let vtrue = v(inp)
let vinv = vector(256)
let k = 0
while k < 256
  let vinv[255 - k] = v(inn)[k]
  let k = k + 1
end

let code = vector(256)
let lsb_true = (vtrue[255] - vtrue[0])/255
let lsb_inv = (vinv[255] - vinv[0])/255
let inl_true = (vtrue - vtrue[0])/lsb_true - code
let inl_inv = (vinv - vinv[0])/lsb_inv - code
let inl_worst = vecmax(abs(inl_true))
if vecmax(abs(inl_inv)) > inl_worst
  let inl_worst = vecmax(abs(inl_inv))
end

let dnl_true = vector(255)
let dnl_inv = vector(255)
let k = 0
while k < 255
  let dnl_true[k] = (vtrue[k + 1] - vtrue[k])/lsb_true - 1
  let dnl_inv[k] = (vinv[k + 1] - vinv[k])/lsb_inv - 1
  let k = k + 1
end
let dnl_worst = vecmax(abs(dnl_true))
if vecmax(abs(dnl_inv)) > dnl_worst
  let dnl_worst = vecmax(abs(dnl_inv))
end

* THIRD HARMONIC OF THE STATIC ERROR
* Codes of the 1 MHz stream with the phase chosen by benches/codes.py.
let phi = 0.020565
let n = vector(32)
let stream = floor(127.5 + 127.5*sin(2*pi*n/32 + phi) + 0.5)
let error_diff = vector(32)
let error_true = vector(32)
let k = 0
while k < 32
  let c = stream[k]
  let error_true[k] = inl_true[c]
  let error_diff[k] = inl_true[c] - inl_inv[255 - c]
  let k = k + 1
end
let fund_true = sqrt(mean(stream*cos(2*pi*n/32))^2 + mean(stream*sin(2*pi*n/32))^2)
let fund_diff = 2*fund_true
let h3_true = sqrt(mean(error_true*cos(6*pi*n/32))^2 + mean(error_true*sin(6*pi*n/32))^2)
let h3_diff = sqrt(mean(error_diff*cos(6*pi*n/32))^2 + mean(error_diff*sin(6*pi*n/32))^2)

* STEP AND STREAM
save v(inp) v(inn) i(Vrefh_src) i(Vdda)
tran 0.1n 2.2u 0 2n

* MAJOR-CARRY SETTLING
* The true ladder steps 127 to 128 and the inverted one 128 to 127 at 100 ns. Settled values come from the sweep.
let tstep = 100e-9
let tend = 200e-9
let window = (time ge tstep) * (time le tend)
let outside_p = window * (abs(v(inp) - dc1.vtrue[128]) gt 0.5*dc1.lsb_true)
let outside_n = window * (abs(v(inn) - dc1.vinv[127]) gt 0.5*dc1.lsb_inv)
let settle_p = vecmax(outside_p*time) - tstep
let settle_n = vecmax(outside_n*time) - tstep
let settle = settle_p
if settle_n > settle
  let settle = settle_n
end
if settle < 0
  let settle = 0
end

* REFERENCE CURRENT
* Mean over the second period of the stream, both ladders. The switch drive runs from vdda.
meas tran iref_mean avg i(Vrefh_src) from = 1.2u to = 2.2u
meas tran idda_mean avg i(Vdda) from = 1.2u to = 2.2u

* FIGURES
let ladder_inl_lsb = dc1.inl_worst
let ladder_dnl_lsb = dc1.dnl_worst
let settle_ns = settle*1e9
let ladder_ua = -iref_mean*1e6
let ladder_drive_ua = -idda_mean*1e6
let ladder_h3_dbc = 20*log10(dc1.h3_diff/dc1.fund_diff)
let ladder_h3_single_dbc = 20*log10(dc1.h3_true/dc1.fund_true)
let ladder_lsb_mv = dc1.lsb_true*1e3
let ladder_zero_mv = dc1.vtrue[0]*1e3
echo "ladder_inl_lsb = $&ladder_inl_lsb"
echo "ladder_dnl_lsb = $&ladder_dnl_lsb"
echo "settle_ns = $&settle_ns"
echo "ladder_ua = $&ladder_ua"
echo "ladder_drive_ua = $&ladder_drive_ua"
echo "ladder_h3_dbc = $&ladder_h3_dbc"
echo "ladder_h3_single_dbc = $&ladder_h3_single_dbc"
echo "ladder_lsb_mv = $&ladder_lsb_mv"
echo "ladder_zero_mv = $&ladder_zero_mv"
* SPECTRUM OF THE STREAM
* Differential ladder outputs over the second period, harmonics 2 to 16 of 1 MHz.
linearize v(inp) v(inn)
let first = 12000
let last = 21999
let vdiff = v(inp)[first,last] - v(inn)[first,last]
let phase = 2*pi*(time[first,last] - time[first])/1e-6
let fund_stream = sqrt(mean(vdiff*cos(phase))^2 + mean(vdiff*sin(phase))^2)
let spur_stream = 0
let h = 2
while h <= 16
  let spur = sqrt(mean(vdiff*cos(h*phase))^2 + mean(vdiff*sin(h*phase))^2)
  if h = 3
    let h3_stream = spur
  end
  if spur > spur_stream
    let spur_stream = spur
    let spur_order = h
  end
  let h = h + 1
end

let stream_sfdr_db = 20*log10(fund_stream/spur_stream)
let stream_h3_dbc = 20*log10(h3_stream/fund_stream)
echo "stream_sfdr_db = $&stream_sfdr_db"
echo "stream_h3_dbc = $&stream_h3_dbc"
echo "stream_worst_harmonic = $&spur_order"
.endc
.end
