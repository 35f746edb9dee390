Ashquad transconductance times degeneration at 1 MHz
.include include/supplies.inc
.include include/loads.inc
.include include/static_logic.inc
Vvdda vdda 0 {vdd}

* LADDER REFERENCES
* each ladder gets its own high reference so that an antiphase AC drive reaches the converter through the ladders' own 20 kOhm
Vrefh_true refh_true_source 0 {vrefh_level} ac 1
Rrefh_true refh_true_source vrefh_true 20
Vrefh_inverted refh_inverted_source 0 {vrefh_level} ac -1
Rrefh_inverted refh_inverted_source vrefh_inverted 20

* CODES AT 128
xd7 logic_high d7 vccd logic_drive
xd6 logic_low d6 vccd logic_drive
xladder_true d7 d6 d6 d6 d6 d6 d6 d6 vrefh_true vrefl inp vdda 0 aq_ladder
xladder_inverted d7 d6 d6 d6 d6 d6 d6 d6 vrefh_inverted vrefl inn vdda 0 aq_ladder

* CONTROLS
* running state with the trim at 100000
xlow logic_low low vccd logic_drive
xhigh logic_high high vccd logic_drive

* CIRCUIT
xbias ibias vrefl vb vbp vbn vcn vcp ibias_trim ibias_comp vdda 0 aq_bias
xvi inp inn outp_i outn_i low vb vbp vbn vcn vcp vdda 0 aq_vi
xtrim high low low low low low low outp_i outn_i ibias_trim vdda 0 aq_trim
xcalload outp_i outn_i outp outn legp legn low low vdda 0 aq_calload
xcomp legn legp low low comp_out ibias_comp vdda 0 aq_comp
Ccomp_out comp_out 0 5f

* GATE HOLD
* an AC run has no calibration to set the floating gates, and at -40 C leakage moves them by hundreds of mV, so 1 GOhm holds each at VB as the QFG short does before release
Rhold_a xvi.ga vb 1g
Rhold_b xvi.gb vb 1g

* REPLICA
* drawn exactly as Rdeg, two halves of two 1 um strips in parallel, so the heads count alike
Vreplica replica_top 0 0.1
Xreplica_a1 replica_top replica_mid 0 sky130_fd_pr__res_high_po w=1 l=29.6
Xreplica_a2 replica_top replica_mid 0 sky130_fd_pr__res_high_po w=1 l=29.6
Xreplica_b1 replica_mid 0 0 sky130_fd_pr__res_high_po w=1 l=29.6
Xreplica_b2 replica_mid 0 0 sky130_fd_pr__res_high_po w=1 l=29.6


.control
set num_threads=1
op
let r_replica = 0.1 / abs(i(vreplica))

* DRAWN TERMS
* the extracted converter numbers its devices its own way, so Rdeg's strips and the fold sink's fingers are found by their terminals in the circuit's listing
listing logical > gm_listing.txt
shell python3 $ROOT/benches/gm_devices.py gm_listing.txt
source gm_devices.cmd
let strip_a1 = @r.xreplica_a1.rhead[resistance] + @r.xreplica_a1.rbody[resistance]
let strip_a2 = @r.xreplica_a2.rhead[resistance] + @r.xreplica_a2.rbody[resistance]
let strip_b1 = @r.xreplica_b1.rhead[resistance] + @r.xreplica_b1.rbody[resistance]
let strip_b2 = @r.xreplica_b2.rhead[resistance] + @r.xreplica_b2.rbody[resistance]
let r_replica_drawn = strip_a1 * strip_a2 / (strip_a1 + strip_a2) + strip_b1 * strip_b2 / (strip_b1 + strip_b2)
let replica_ratio = r_replica_drawn / r_deg
print r_replica replica_ratio
let qfg_gate_offset_mv = (v(xvi.ga) - v(vb)) * 1e3
print qfg_gate_offset_mv
ac lin 1 1meg 1meg
let vdiff = v(inp) - v(inn)
let iout = (i(vmeasp) - i(vmeasn)) / 2
let gm_r = mag(iout / vdiff) * op1.r_replica
let one_minus_alpha = 1 - mag(v(xvi.ga) / v(xvi.xb))
print gm_r one_minus_alpha

* FOLD SINK SHARE
* the current the sinks draw from the fold nodes' residual swing, against the ideal vdiff / R
let sink_current = (op1.sink_gds + j(2 * pi * 1e6 * op1.sink_cdd)) * (v(xvi.fa) - v(xvi.fb)) / 2
let sink_share_pct = 100 * mag(sink_current / (vdiff / op1.r_replica))
let sink_inphase_pct = 100 * real(sink_current / (vdiff / op1.r_replica))
print sink_share_pct sink_inphase_pct

* SWEEP FOR THE DATASHEET
ac dec 10 10k 100meg
let gm_r_sweep = mag((i(vmeasp) - i(vmeasn)) / 2 / (v(inp) - v(inn))) * op1.r_replica
wrdata gm_sweep.txt gm_r_sweep
.endc
