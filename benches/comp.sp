aq_comp block bench: chopped decisions, overdrive recovery, supply current, delay and noise
.param vcm=0.84 voff=20m dv=1m dbig=200m tc=1.5u tstep=770n azhi=1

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
* Each input sees 17 kOhm and 4 pF, as a calibration leg. The 20 mV offset is present
* through every autozero phase. The steps after it are +dv, -dv, +dv, -dv, then an
* overdrive followed by a small step of the same sign, twice with opposite signs, then an
* overdrive followed by a small step of the opposite sign, twice. What is left of an
* overdrive when autozero ends opposes a following step of the same sign, and the
* charge kicked onto the latch inputs would favour one of the opposite sign.
vlp slp 0 pwl(0 {vcm+voff/2}
+ {0*tc+tstep} {vcm+voff/2} {0*tc+tstep+2n} {vcm+voff/2+dv/2} {1*tc} {vcm+voff/2+dv/2} {1*tc+2n} {vcm+voff/2}
+ {1*tc+tstep} {vcm+voff/2} {1*tc+tstep+2n} {vcm+voff/2-dv/2} {2*tc} {vcm+voff/2-dv/2} {2*tc+2n} {vcm+voff/2}
+ {2*tc+tstep} {vcm+voff/2} {2*tc+tstep+2n} {vcm+voff/2+dv/2} {3*tc} {vcm+voff/2+dv/2} {3*tc+2n} {vcm+voff/2}
+ {3*tc+tstep} {vcm+voff/2} {3*tc+tstep+2n} {vcm+voff/2-dv/2} {4*tc} {vcm+voff/2-dv/2} {4*tc+2n} {vcm+voff/2}
+ {4*tc+tstep} {vcm+voff/2} {4*tc+tstep+2n} {vcm+voff/2+dbig/2} {5*tc} {vcm+voff/2+dbig/2} {5*tc+2n} {vcm+voff/2}
+ {5*tc+tstep} {vcm+voff/2} {5*tc+tstep+2n} {vcm+voff/2+dv/2} {6*tc} {vcm+voff/2+dv/2} {6*tc+2n} {vcm+voff/2}
+ {6*tc+tstep} {vcm+voff/2} {6*tc+tstep+2n} {vcm+voff/2-dbig/2} {7*tc} {vcm+voff/2-dbig/2} {7*tc+2n} {vcm+voff/2}
+ {7*tc+tstep} {vcm+voff/2} {7*tc+tstep+2n} {vcm+voff/2-dv/2} {8*tc} {vcm+voff/2-dv/2} {8*tc+2n} {vcm+voff/2}
+ {8*tc+tstep} {vcm+voff/2} {8*tc+tstep+2n} {vcm+voff/2+dbig/2} {9*tc} {vcm+voff/2+dbig/2} {9*tc+2n} {vcm+voff/2}
+ {9*tc+tstep} {vcm+voff/2} {9*tc+tstep+2n} {vcm+voff/2-dv/2} {10*tc} {vcm+voff/2-dv/2} {10*tc+2n} {vcm+voff/2}
+ {10*tc+tstep} {vcm+voff/2} {10*tc+tstep+2n} {vcm+voff/2-dbig/2} {11*tc} {vcm+voff/2-dbig/2} {11*tc+2n} {vcm+voff/2}
+ {11*tc+tstep} {vcm+voff/2} {11*tc+tstep+2n} {vcm+voff/2+dv/2} {12*tc} {vcm+voff/2+dv/2}) ac 0.5
vln sln 0 pwl(0 {vcm-voff/2}
+ {0*tc+tstep} {vcm-voff/2} {0*tc+tstep+2n} {vcm-voff/2-dv/2} {1*tc} {vcm-voff/2-dv/2} {1*tc+2n} {vcm-voff/2}
+ {1*tc+tstep} {vcm-voff/2} {1*tc+tstep+2n} {vcm-voff/2+dv/2} {2*tc} {vcm-voff/2+dv/2} {2*tc+2n} {vcm-voff/2}
+ {2*tc+tstep} {vcm-voff/2} {2*tc+tstep+2n} {vcm-voff/2-dv/2} {3*tc} {vcm-voff/2-dv/2} {3*tc+2n} {vcm-voff/2}
+ {3*tc+tstep} {vcm-voff/2} {3*tc+tstep+2n} {vcm-voff/2+dv/2} {4*tc} {vcm-voff/2+dv/2} {4*tc+2n} {vcm-voff/2}
+ {4*tc+tstep} {vcm-voff/2} {4*tc+tstep+2n} {vcm-voff/2-dbig/2} {5*tc} {vcm-voff/2-dbig/2} {5*tc+2n} {vcm-voff/2}
+ {5*tc+tstep} {vcm-voff/2} {5*tc+tstep+2n} {vcm-voff/2-dv/2} {6*tc} {vcm-voff/2-dv/2} {6*tc+2n} {vcm-voff/2}
+ {6*tc+tstep} {vcm-voff/2} {6*tc+tstep+2n} {vcm-voff/2+dbig/2} {7*tc} {vcm-voff/2+dbig/2} {7*tc+2n} {vcm-voff/2}
+ {7*tc+tstep} {vcm-voff/2} {7*tc+tstep+2n} {vcm-voff/2+dv/2} {8*tc} {vcm-voff/2+dv/2} {8*tc+2n} {vcm-voff/2}
+ {8*tc+tstep} {vcm-voff/2} {8*tc+tstep+2n} {vcm-voff/2-dbig/2} {9*tc} {vcm-voff/2-dbig/2} {9*tc+2n} {vcm-voff/2}
+ {9*tc+tstep} {vcm-voff/2} {9*tc+tstep+2n} {vcm-voff/2+dv/2} {10*tc} {vcm-voff/2+dv/2} {10*tc+2n} {vcm-voff/2}
+ {10*tc+tstep} {vcm-voff/2} {10*tc+tstep+2n} {vcm-voff/2+dbig/2} {11*tc} {vcm-voff/2+dbig/2} {11*tc+2n} {vcm-voff/2}
+ {11*tc+tstep} {vcm-voff/2} {11*tc+tstep+2n} {vcm-voff/2-dv/2} {12*tc} {vcm-voff/2-dv/2}) ac 0.5 180
* The leg resistors are kept noiseless so that .noise sees the comparator alone.
rlp slp inp 17k noisy=0
rln sln inn 17k noisy=0
clp inp 0 4p
cln inn 0 4p

* LEG LEVEL
* A calibration leg carrying 41.5 uA gives the input common mode at this corner.
Ireplica 0 replica 41.5u
xreplica replica 0 0 sky130_fd_pr__res_high_po w=2 l=103.4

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

* KLU breaks .noise, so the whole bench solves with the sparse solver.
.options sparse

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
let comp_vleg_v = v(replica)
print comp_vref_v comp_vleg_v
set vleg = "$&comp_vleg_v"
alterparam vcm = $vleg
reset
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
* The leg level of this corner, and the two ends of the range that the legs must keep
* at every corner, 0.55 V and 1.27 V (the lowest vdda less the output stage's 0.35 V).
set level1 = 0.55
set level3 = 1.27

* Every decision after the first must toggle the output. The decisions and swings are read
* with steps of at most 1 ns. The supply current and the delay, on the third and fourth
* decisions, come from a second run over the first four cycles with 0.1 ns steps, since at
* 0.5 ns the delay read 2.6 ns against 3.0 ns.
set pos_ok = 1
set neg_ok = 1
set recover_ok = 1
set opposite_ok = 1
set delay = 0
set idd = 0
set tailmin = 10
set latchmin = 10
set latchmax = -10
set swing = 0
foreach level $level1 $vleg $level3
  alterparam vcm = $level
  reset
  tran 0.1n 18u 0 1n
  let vmid = vecmax(v(vdda))/2
  let vckmid = vecmax(v(vccd))/2
  meas tran vtail find v(xdut.tail) at=0.7u > /dev/null
  if vtail < $tailmin
    set tailmin = "$&vtail"
  end

  * Latch inputs and preamplifier swing after the first decision
  meas tran xpmin min v(xdut.xp) from=1.5u to=18u > /dev/null
  meas tran xnmin min v(xdut.xn) from=1.5u to=18u > /dev/null
  meas tran xpmax max v(xdut.xp) from=1.5u to=18u > /dev/null
  meas tran xnmax max v(xdut.xn) from=1.5u to=18u > /dev/null
  let preamp = abs(v(xdut.dp) - v(xdut.dn))
  meas tran pmax max preamp from=1.5u to=18u > /dev/null
  if min(xpmin, xnmin) < $latchmin
    let lowest = min(xpmin, xnmin)
    set latchmin = "$&lowest"
  end
  if max(xpmax, xnmax) > $latchmax
    let highest = max(xpmax, xnmax)
    set latchmax = "$&highest"
  end
  if pmax > $swing
    set swing = "$&pmax"
  end

  * Output of each decision, read 40 ns before its cycle ends
  let decision = vector(12)*0
  let k = 0
  while k < 12
    let tread = (k + 1)*1.5u - 40n
    meas tran out find v(comp_out) at=$&tread > /dev/null
    if out > vmid
      let decision[k] = 1
    end
    let k = k + 1
  end
  if (decision[0] < 0.5) | (decision[2] < 0.5)
    set pos_ok = 0
  end
  if (decision[1] > 0.5) | (decision[3] > 0.5)
    set neg_ok = 0
  end
  if (decision[4] < 0.5) | (decision[5] < 0.5) | (decision[6] > 0.5) | (decision[7] > 0.5)
    set recover_ok = 0
  end
  if (decision[8] < 0.5) | (decision[9] > 0.5) | (decision[10] > 0.5) | (decision[11] < 0.5)
    set opposite_ok = 0
  end
  * Supply current and delay over the first four cycles
  set toggled = 0
  if (decision[1] < 0.5) & (decision[2] > 0.5) & (decision[3] < 0.5)
    set toggled = 1
  end
  reset
  tran 0.1n 6u
  let vmid = vecmax(v(vdda))/2
  let vckmid = vecmax(v(vccd))/2
  let isup = i(vdut) + i(vbm)
  meas tran iavg avg isup from=0 to=6u > /dev/null
  if iavg > $idd
    set idd = "$&iavg"
  end
  if $toggled = 1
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
let comp_opposite_ok = $opposite_ok
let comp_ua = $idd*1e6
let comp_delay_ns = $delay*1e9
let comp_tail_low_v = $tailmin
let comp_latch_low_v = $latchmin
let comp_latch_high_v = $latchmax
let comp_preamp_swing_v = $swing
print comp_pos_ok comp_neg_ok comp_recover_ok comp_opposite_ok comp_ua comp_delay_ns comp_tail_low_v
print comp_latch_low_v comp_latch_high_v comp_preamp_swing_v
.endc
.end
