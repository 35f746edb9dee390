aq_comp block bench: chopped decisions, overdrive recovery, supply current, delay and noise
.param vcm=0.84 voff=20m dv=1m dbig=100m tc=1.5u tstep=770n azhi=1

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* BIAS
* The bias block sources 5.0 uA, and 10 MOhm stands for its output resistance.
* Its current is counted in the comparator's supply current.
vbm vdda nbias 0
ibias nbias ibias_comp 5u
rbias nbias ibias_comp 10meg

* LEG-LIKE INPUTS
* Each input sees 20 kOhm and 4 pF, as a calibration leg. The 20 mV offset is present
* through every autozero phase. The steps after it are +dv, -dv, +dv, -dv, then a
* 100 mV overdrive, +dv, the opposite overdrive and -dv. What is left of an overdrive
* when autozero ends opposes the following step of the same sign.
vlp slp 0 pwl(0 {vcm+voff/2}
+ {0*tc+tstep} {vcm+voff/2} {0*tc+tstep+2n} {vcm+voff/2+dv/2} {1*tc} {vcm+voff/2+dv/2} {1*tc+2n} {vcm+voff/2}
+ {1*tc+tstep} {vcm+voff/2} {1*tc+tstep+2n} {vcm+voff/2-dv/2} {2*tc} {vcm+voff/2-dv/2} {2*tc+2n} {vcm+voff/2}
+ {2*tc+tstep} {vcm+voff/2} {2*tc+tstep+2n} {vcm+voff/2+dv/2} {3*tc} {vcm+voff/2+dv/2} {3*tc+2n} {vcm+voff/2}
+ {3*tc+tstep} {vcm+voff/2} {3*tc+tstep+2n} {vcm+voff/2-dv/2} {4*tc} {vcm+voff/2-dv/2} {4*tc+2n} {vcm+voff/2}
+ {4*tc+tstep} {vcm+voff/2} {4*tc+tstep+2n} {vcm+voff/2+dbig/2} {5*tc} {vcm+voff/2+dbig/2} {5*tc+2n} {vcm+voff/2}
+ {5*tc+tstep} {vcm+voff/2} {5*tc+tstep+2n} {vcm+voff/2+dv/2} {6*tc} {vcm+voff/2+dv/2} {6*tc+2n} {vcm+voff/2}
+ {6*tc+tstep} {vcm+voff/2} {6*tc+tstep+2n} {vcm+voff/2-dbig/2} {7*tc} {vcm+voff/2-dbig/2} {7*tc+2n} {vcm+voff/2}
+ {7*tc+tstep} {vcm+voff/2} {7*tc+tstep+2n} {vcm+voff/2-dv/2} {8*tc} {vcm+voff/2-dv/2}) ac 0.5
vln sln 0 pwl(0 {vcm-voff/2}
+ {0*tc+tstep} {vcm-voff/2} {0*tc+tstep+2n} {vcm-voff/2-dv/2} {1*tc} {vcm-voff/2-dv/2} {1*tc+2n} {vcm-voff/2}
+ {1*tc+tstep} {vcm-voff/2} {1*tc+tstep+2n} {vcm-voff/2+dv/2} {2*tc} {vcm-voff/2+dv/2} {2*tc+2n} {vcm-voff/2}
+ {2*tc+tstep} {vcm-voff/2} {2*tc+tstep+2n} {vcm-voff/2-dv/2} {3*tc} {vcm-voff/2-dv/2} {3*tc+2n} {vcm-voff/2}
+ {3*tc+tstep} {vcm-voff/2} {3*tc+tstep+2n} {vcm-voff/2+dv/2} {4*tc} {vcm-voff/2+dv/2} {4*tc+2n} {vcm-voff/2}
+ {4*tc+tstep} {vcm-voff/2} {4*tc+tstep+2n} {vcm-voff/2-dbig/2} {5*tc} {vcm-voff/2-dbig/2} {5*tc+2n} {vcm-voff/2}
+ {5*tc+tstep} {vcm-voff/2} {5*tc+tstep+2n} {vcm-voff/2-dv/2} {6*tc} {vcm-voff/2-dv/2} {6*tc+2n} {vcm-voff/2}
+ {6*tc+tstep} {vcm-voff/2} {6*tc+tstep+2n} {vcm-voff/2+dbig/2} {7*tc} {vcm-voff/2+dbig/2} {7*tc+2n} {vcm-voff/2}
+ {7*tc+tstep} {vcm-voff/2} {7*tc+tstep+2n} {vcm-voff/2+dv/2} {8*tc} {vcm-voff/2+dv/2}) ac 0.5 180
* The leg resistors are kept noiseless so that .noise sees the comparator alone.
rlp slp inp 20k noisy=0
rln sln inn 20k noisy=0
clp inp 0 4p
cln inn 0 4p

* CONTROLS
* Autozero for 750 ns of every 1.5 us cycle; the clock rises 500 ns after the step.
vaz caz 0 pulse({azhi*vccd} 0 750n 200p 200p {750n-200p} {tc})
vck cck 0 pulse(0 {vccd} {tstep+500n} 200p 200p 200n {tc})
raz caz aaz 1k
rck cck ack 1k
xbaz aaz 0 0 vccd vccd comp_az sky130_fd_sc_hd__buf_2
xbck ack 0 0 vccd vccd comp_clk sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
vdut vdda vdda_dut 0
xdut inp inn comp_az comp_clk comp_out ibias_comp vdda_dut 0 aq_comp

* LOGIC LOAD
xload comp_out 0 0 vccd vccd load_out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let kb = 1.380649e-23
let ccoup = 0.25e-12

* NOISE ESTIMATE
* Three parts, each referred to the input by its own gain at 100 kHz. The preamplifier
* noise stored at the end of autozero, with the latch inputs held; the noise at the
* latch inputs while they float before the clock; and kT/C of both coupling capacitors.
* The band is 100 kHz to 10 GHz, since the chopped sequence removes lower frequencies.
* An estimate, since devices are silent in a transient.
op
let comp_vref_v = v(ibias_comp)
print comp_vref_v
ac lin 1 100k 100k
let comp_gain = abs(v(xdut.dn) - v(xdut.dp))/abs(v(inp) - v(inn))
print comp_gain
set gain_az = "$&comp_gain"
noise v(xdut.dn, xdut.dp) vlp dec 20 100k 10g
setplot noise2
let tk = 273.15 + $temp
set stored2 = "$&onoise_total"
set ktc2 = "$&tk"
alterparam azhi = 0
reset
op
ac lin 1 100k 100k
let gain_latch = abs(v(xdut.xp) - v(xdut.xn))/abs(v(inp) - v(inn))
set gain_float = "$&gain_latch"
noise v(xdut.xp, xdut.xn) vlp dec 20 100k 10g
setplot noise4
let stored = $stored2/$gain_az
let floating = onoise_total/$gain_float
let sampled = sqrt(2*kb*$ktc2/ccoup)/$gain_float
let comp_noise_uv = sqrt(stored^2 + floating^2 + sampled^2)*1e6
let comp_noise_stored_uv = stored*1e6
let comp_noise_float_uv = floating*1e6
print comp_noise_uv comp_noise_stored_uv comp_noise_float_uv
alterparam azhi = 1

* DECISIONS AT THREE INPUT COMMON MODES
* Every decision after the first must toggle the output. The delay is taken on the
* third and fourth decisions.
set pos_ok = 1
set neg_ok = 1
set recover_ok = 1
set delay = 0
set idd = 0
set tailmin = 10
foreach level 0.76 0.84 0.92
  alterparam vcm = $level
  reset
  tran 0.1n 12u
  let vmid = vecmax(v(vdda))/2
  let vckmid = vecmax(v(vccd))/2
  let isup = i(vdut) + i(vbm)
  meas tran iavg avg isup from=0 to=12u > /dev/null
  if iavg > $idd
    set idd = "$&iavg"
  end
  meas tran vtail find v(xdut.tail) at=0.7u > /dev/null
  if vtail < $tailmin
    set tailmin = "$&vtail"
  end
  meas tran out1 find v(comp_out) at=1.46u > /dev/null
  meas tran out2 find v(comp_out) at=2.96u > /dev/null
  meas tran out3 find v(comp_out) at=4.46u > /dev/null
  meas tran out4 find v(comp_out) at=5.96u > /dev/null
  meas tran out5 find v(comp_out) at=7.46u > /dev/null
  meas tran out6 find v(comp_out) at=8.96u > /dev/null
  meas tran out7 find v(comp_out) at=10.46u > /dev/null
  meas tran out8 find v(comp_out) at=11.96u > /dev/null
  if (out1 < vmid) | (out3 < vmid)
    set pos_ok = 0
  end
  if (out2 > vmid) | (out4 > vmid)
    set neg_ok = 0
  end
  if (out5 < vmid) | (out6 < vmid) | (out7 > vmid) | (out8 > vmid)
    set recover_ok = 0
  end
  if (out2 < vmid) & (out3 > vmid) & (out4 < vmid)
    meas tran tck3 when v(comp_clk)=$&vckmid rise=3 > /dev/null
    meas tran tout3 when v(comp_out)=$&vmid rise=1 from=$&tck3 > /dev/null
    meas tran tck4 when v(comp_clk)=$&vckmid rise=4 > /dev/null
    meas tran tout4 when v(comp_out)=$&vmid fall=1 from=$&tck4 > /dev/null
    let dly = max(tout3 - tck3, tout4 - tck4)
    if dly > $delay
      set delay = "$&dly"
    end
  end
end
let comp_pos_ok = $pos_ok
let comp_neg_ok = $neg_ok
let comp_recover_ok = $recover_ok
let comp_ua = $idd*1e6
let comp_delay_ns = $delay*1e9
let comp_tail_low_v = $tailmin
print comp_pos_ok comp_neg_ok comp_recover_ok comp_ua comp_delay_ns comp_tail_low_v
.endc
.end
