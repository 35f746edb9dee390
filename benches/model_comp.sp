Ashquad model parameters of the comparator: decision sense, offset left after storage and input noise
.include $HEADER
.include $NETLIST
.param vcm=0.84 dv=0 azhi=1

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* BIAS
* The bias block sources 5.0 uA, and 10 MOhm stands for its output resistance.
vbm vdda nbias 0
ibias nbias ibias_comp 5u
rbias nbias ibias_comp 10meg

* LEG-LIKE INPUTS
* Each input sees 17 kOhm and 4 pF, as a calibration leg. Both sit at the leg level through
* autozero, and the difference dv arrives at 150 ns, after autozero ends at 100 ns.
* The leg resistors are kept noiseless so that .noise sees the comparator alone.
vlp slp 0 dc {vcm} pwl(0 {vcm} 150n {vcm} 152n {vcm+dv/2}) ac 0.5
vln sln 0 dc {vcm} pwl(0 {vcm} 150n {vcm} 152n {vcm-dv/2}) ac 0.5 180
rlp slp inp 17k noisy=0
rln sln inn 17k noisy=0
clp inp 0 4p
cln inn 0 4p

* LEG LEVEL
* A calibration leg carrying 41.5 uA gives the input common mode at this corner.
Ireplica 0 replica 41.5u
xreplica replica 0 0 sky130_fd_pr__res_high_po w=2 l=103.4

* CONTROLS
* Autozero holds at the operating point and ends at 100 ns; the latch clock rises at 300 ns.
vaz caz 0 dc {azhi*vccd} pwl(0 {vccd} 100n {vccd} 100.2n 0)
vck cck 0 dc 0 pwl(0 0 300n 0 300.2n {vccd})
raz caz aaz 1k
rck cck ack 1k
xbaz aaz 0 0 vccd vccd comp_az sky130_fd_sc_hd__buf_2
xbck ack 0 0 vccd vccd comp_clk sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut inp inn comp_az comp_clk comp_out ibias_comp vdda 0 aq_comp

* LOGIC LOAD
xload comp_out 0 0 vccd vccd load_out sky130_fd_sc_hd__buf_1

* KLU breaks .noise, so the whole bench solves with the sparse solver.
.options sparse

.control
set num_threads=1
let kb = 1.380649e-23
let ccoup = 0.25e-12

* NOISE ESTIMATE
* As in the comparator bench: the preamplifier noise stored at the end of autozero, the noise at
* the floating latch inputs before the clock, and kT/C of both coupling capacitors, each referred to
* the input by its own gain at 100 kHz, over 100 kHz to 10 GHz. An estimate, since devices are
* silent in a transient.
op
let comp_vleg_v = v(replica)
set vleg = "$&comp_vleg_v"
alterparam vcm = $vleg
reset
ac lin 1 100k 100k
let comp_gain = abs(v(xdut.dn) - v(xdut.dp))/abs(v(inp) - v(inn))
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
let model_comp_noise_v = sqrt(stored^2 + floating^2 + sampled^2)
print model_comp_noise_v
alterparam azhi = 1

* DECISION SENSE
* The decisions at 10 mV either way find the trip point's side: high for the positive input above the
* negative one and low below it, or the same decision at both, when the trip point lies beyond 10 mV.
* Each run makes its own plot, so the results are kept in shell variables.
alterparam dv = 10e-3
reset
tran 0.1n 400n 0 0.5n
let vmid = vecmax(v(vdda))/2
meas tran out find v(comp_out) at=390n
let decided = out gt vmid
set above = "$&decided"
alterparam dv = -10e-3
reset
tran 0.1n 400n 0 0.5n
let vmid = vecmax(v(vdda))/2
meas tran out find v(comp_out) at=390n
let decided = out gt vmid
set below = "$&decided"
let side = 2 * $above + $below
set sense = 1
set resolved = 0
set trip = 0
if side = 1
  set sense = 0
end
if side = 2
  set resolved = 1
end
if side = 3
  set trip = -10e-3
end
if side = 0
  set trip = 10e-3
end
let model_comp_sense = $sense
let model_comp_resolved = $resolved
print model_comp_sense model_comp_resolved

* TRIP POINT
* Nine halvings of the 20 mV interval leave it 39 uV wide.
if $resolved = 1
  set low = -10e-3
  set high = 10e-3
  repeat 9
    let middle = ($low + $high)/2
    set level = "$&middle"
    alterparam dv = $level
    reset
    tran 0.1n 400n 0 0.5n
    let vmid = vecmax(v(vdda))/2
    meas tran out find v(comp_out) at=390n
    if out > vmid
      set high = $level
    else
      set low = $level
    end
  end
  let model_comp_trip_v = ($low + $high)/2
else
  let model_comp_trip_v = $trip
end
print model_comp_trip_v
.endc
