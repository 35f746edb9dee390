# Ashquad

Ashquad is a self-calibrating 8-bit excitation DAC for an inductive position sensor, on SKY130. It turns the sensor's 32 MS/s code stream into a differential 1 MHz sine of ±25 µA peak on each output, in antiphase. Two R-2R ladders turn the true and inverted codes into voltages 0.25 V apart at full scale. A quasi-floating-gate (QFG) cross-quad converts their difference into current through a 10 kΩ degeneration resistor, a folded cascode carries the branch currents into cascoded PMOS mirrors, and the mirrors drive the pins. At enable a small logic block measures the output offset with a comparator on a chopped on-chip load and trims it with a 6-bit current DAC.

```
 code[7:0] --> aq_cal (logic) --cp[7:0]--> aq_ladder (true) -----inp--+
   clk, enable  |   |   |      --cn[7:0]--> aq_ladder (inverted) -inn--+
                |   |   +-- qfg_short ----------------------------+    |
                |   +------ trim[5:0], trim_half --> aq_trim --+  |    v
                |                                              |  +-> aq_vi (QFG cross-quad, Rdeg,
                +--- comp_az, comp_clk --> aq_comp <-- legs -+ |       Cbat, fold, PMOS mirrors)
                      ^                       |               | v        outp_i, outn_i
                      +------- comp_out ------+          aq_calload: to the pins outp/outn,
                                                         or straight or crossed onto the legs
 ibias (10 uA) --> aq_bias --> bias for aq_vi, aq_trim, aq_comp
```

## Results

The converter aq_vi is drawn (layout/aq_vi.tcl). `make layout` extracts it with Magic, capacitance only, and writes that netlist with the fingers of each transistor merged into one multi-finger device (layout/merge_fingers.py), which signoff checks against the schematic before every bench simulates it. The other blocks run from their schematics. The rows below were measured by `signoff run signoff/ashquad.toml` through `.ci/run` in a clean clone of commit 159074b on 2026-12-26, which ended SIGNOFF OPEN: every item that failed is listed in signoff/pending. Rows with samples give the range over the fixed-seed mismatch samples, six at each corner (eight for offset_before and ripple). Every figure comes from transistors with the converter extracted, except where a row says model, RTL or routed layout, and the two noise rows are estimates from .noise.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| function_typical, fundamental per output (µA) | 23.75 to 26.25, tt | 24.56 | | | met |
| function (µA) | 20 to 30 | 24.56 | 22.74 to 22.79 | 26.47 to 26.48 | met |
| function_samples (µA) | 20 to 30, project row | 24.29 to 24.90 | 22.42 to 23.30 | 26.21 to 26.82 | met |
| cal_time, enable to ready (µs) | ≤ 25 | 17.58 | 17.58 | 17.58 | met |
| supply_current (mA) | ≤ 0.7, tt | 0.356 | | | met |
| gm_r, Gm × replica R at 1 MHz | 0.97 to 1.03 | 1.001 | 1.016 | 0.987 | met |
| sfdr within 16 MHz (dB) | ≥ 40 | 41.87 | 45.21 | 40.82 | met |
| sfdr_stretch (dB) | ≥ 50, tt | 41.87 | | | stretch, missed |
| offset_after, magnitude (µA) | ≤ 0.2 | 0.008 to 0.053 | 0.012 to 0.062 | 0.030 to 0.054 | met |
| offset_before (µA) | stated | -1.11 to 1.31 | -1.28 to 1.48 | -0.96 to 1.16 | stated |
| ripple (nA) | ≤ 20 | 0.57 to 4.17 | 1.14 to 10.95 | 0.79 to 3.32 | met |
| ripple_stretch (nA) | ≤ 6 | as above | as above | as above | stretch, missed at ss_cold |
| loop_gain, peak over frequency | ≤ 0.9 | 0.513 | 0.589 | 0.573 | met |
| headroom, least VDS - Vdsat (mV) | ≥ 30, project row | 56.2 to 59.4 | 51.4 to 58.4 | 47.6 to 52.0 | met |
| supply_fall (µA) | 20 to 30, project row | 24.57 | 23.07 | 26.40 | met |
| booster_margin (deg) | ≥ 45, project row | 51.9 | 50.6 | 52.3 | met |
| bootstrap_loop, peak gain | ≤ 0.5, project row | 0.055 | 0.067 | 0.046 | met |
| changeover, pin current beyond zero and its running value at ready (µA) | ±41.5, project row | 3.7 to 4.0 | 19.5 to 21.9 | -16.2 to -13.7 | met |
| start rows, after a 1 µs and a 100 µs supply ramp | project rows | | | | met, see the datasheet |
| offset_settled, after calibration plus the gates' equilibrium, magnitude plus the spread over two sweep settings (µA), settled bench at commit f96ab20 | ≤ 0.2, project row | 0.005 to 0.041 | 0.016 to 0.724 | 0.005 to 0.080 | pending, ss_cold unresolved |
| offset_equilibrium, the same bound (µA), settled bench at commit f96ab20 | ≤ 0.2, project row | 0.003 to 0.046 | 0.037 to 0.688 | 0.022 to 0.036 | pending, ss_cold unresolved |
| qfg_gate_vb, first decision (mV) | ≤ 12, project row | 0.29 to 0.33 | 1.43 to 1.54 | 0.016 to 0.026 | met |
| qfg_gate_pair, first decision (mV) | ≤ 0.3, project row | 0.0001 to 0.0013 | 0.0018 to 0.018 | 0 to 0.0005 | met |
| leg_high, leg_low (V) | ≤ 1.27, ≥ 0.55, project rows | 0.676 to 0.718 | 0.763 to 0.805 | 0.604 to 0.646 | met |
| calibration_noise, .noise estimate (nA) | ≤ 25, plan's budget | 33.7 | 27.0 | 47.1 | pending |
| release_noise, .noise estimate (nA) | ≤ 40, plan's budget | 20.2 | 15.0 | 25.9 | met |
| leg_mismatch_case (nA) | ≤ 50, case | 0.060 | 0.161 | 0.008 | met |
| msb_mismatch_case (nA) | 100 to 125, case | 119.9 | 119.2 | 131.7 | listed miss |
| comp_overload, comp_recovery | 1 | 1 | 1 | 1 | met |
| model_agreement, model fundamental against transistors (%) | ≤ 1 | 0.063 | 0.012 | 0.114 | met |
| comp_step_share, comparator offset and 3σ noise over one trim step, model | ≤ 1, project row | 0.055 | 0.040 | 0.094 | met |
| logic_bench, failures of the bench around the model (RTL and model) | 0 | 0 | | | met |
| logic_reset, unknown output bits after reset (RTL) | 0 | 0 | | | met |
| flow_violations, routed aq_cal | 0 | 0 | | | met |
| setup and hold slack at the slow corner, routed (ns) | ≥ 0 | 1.282, 0.381 | | | met |
| setup and hold slack at the fast corner, routed (ns) | ≥ 0 | 1.811, 0.116 | | | met |

The drawn converter passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in `signoff run signoff/aq_vi.toml`, which ends SIGNOFF OPEN on input_cap in the same CI run. The planted layout slip (tests/faults/layout_batteries_uncrossed.patch, the batteries wired uncrossed) is listed there alone and fails lvs:aq_vi. The other three planted faults are caught in the whole circuit's run: two bits of the true code crossed at the true ladder (sfdr), one input device of the comparator's latch typed a decade narrow (comp_step_share, a figure of the model bench), and the search's decision sense inverted in aq_cal (logic_bench).

| aq_vi row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| input_cap, extracted (pF) | 1.0 to 1.7 | 1.704 | 1.900 | 1.649 | pending |
| area, drawn (µm²) | ≤ 150000 | 122990 | | | met |

![Layout of the converter aq_vi](doc/aq_vi_layout.png)

Figures outside CI, converter extracted:

- The offset bench with 30 samples at each corner, as `make offset-spread` runs it, gives σ of offset_before of 0.90 µA at tt, 1.02 µA at ss_cold and 0.78 µA at ff_hot on commit e93f729, against the plan's 0.75 µA (pending, offset_spread). The output mirrors of 30 fingers to 28 have more area than the 26 to 25 of commit f954fbf, which read 1.08, 1.21 and 0.94 µA with the same command. The widest sample starts at +2.37 µA at ss_cold, inside the trim's ±2.85 µA there.

- `make crossings` was run on commit e93f729 and gives the table below. gm_r is within 0.98 to 1.02 at every crossing. The fold sink's share is over the plan's 0.2% at the two hot crossings at 1.62 V, and sfdr at ff, 125 °C, 1.62 V is 40.21 dB, 0.2 dB above its limit (pending, crossings and sfdr_room). The offset bench there reads offset_before of -1.01 to 1.19 µA over eight samples.

| Crossing | headroom, least of six samples (mV) | gm_r | sink share (%) |
|---|---|---|---|
| ss, -40 °C, 1.98 V | 64.4 | 1.011 | 0.114 |
| ss, 125 °C, 1.62 V | 43.3 | 1.005 | 0.261 |
| ff, 125 °C, 1.62 V | 43.3 | 0.984 | 0.262 |
| tt, passives high | 56.4 | 1.006 | 0.155 |
| tt, passives low | 47.0 | 0.995 | 0.152 |

The CI run took 12 minutes of wall time on the 8 cores of this machine (86 CPU-minutes), with an empty HOME in a clean clone. The CI run of commit e199988, the same circuit with the offset_after row still pending, took 11.5 minutes; the CI runs of the earlier design took 27 minutes (193 CPU-minutes) in an earlier session. We did not rerun an earlier commit on this machine, so how much of that difference comes from the machine is not known.

The settled bench, which makes offset_settled and offset_equilibrium and replaced the qfg_drift bench after that run, takes 93 to 106 s of CPU per sample at tt, 95 to 101 s at ss_cold and 69 to 98 s at ff_hot, with three samples running side by side (`signoff sim signoff/ashquad.toml settled --samples 6 -j 3` at each corner, commit f96ab20); qfg_drift took about 55 s per sample at ff_hot the same way. Its 18 runs take about 28 CPU-minutes, against about 17 for qfg_drift at that rate. `make test` on commit f7efdf6, held to three cores with `taskset -c 0-2` because the machine was shared, took 38.5 minutes and 105 CPU-minutes and ended SIGNOFF OPEN for both configurations, with offset_settled and offset_equilibrium open at ss_cold only; scaled by CPU-minutes from the CI run above, eight cores would take about 15 minutes, which we did not run.

![Output currents and trim code through power-up, calibration and the sine, converter extracted, tt](doc/calibration_tt.png)

The datasheet, doc/datasheet.rst, holds the whole table with each row's source, the model's parameters at each corner, the logic's constraints and the plots of this run.

## Commands

- `make sim` runs the whole circuit (logic in d_cosim, every analog block as transistors, the converter from its extracted layout) at the typical corner and prints its figures. It builds the co-simulation library and the layout first and checks every code stream (`python3 benches/codes.py check`), which stops with the file's name and line at a malformed row or a stream that ends too early.
- `make layout` draws the converter with layout/aq_vi.tcl in Magic from the kit's device generators, writes build/layout/aq_vi.gds, extracts it and writes build/layout/aq_vi.spice, the netlist that every bench simulates.
- `make test` builds the co-simulation library, checks that the generated bench files are current, runs the unit tests of the measurement code and the RTL tests and draws the converter, side by side, and then runs `signoff run` on `signoff/aq_vi.toml` (DRC, LVS and extraction of the drawn converter) and on `signoff/ashquad.toml` (every row) at the same time, printing the converter's report first. CI calls it through `.ci/run`.
- `make headroom` prints the headroom of every saturated device at the three corners with six samples, `make offset-spread` runs the offset bench with 30 samples at each corner, and `make crossings` runs the headroom and gm benches at the crossings of the specification's ranges that no named corner reaches, and sfdr and the offset bench at ff, 125 °C, 1.62 V. `make blocks` runs the block benches that feed no row (ladder, trim, calload, cosim) at the three corners, and `make slow-power-up` the whole circuit at tt after a 100 µs supply ramp with enable at 80 µs. benches/records/records.toml holds those benches and the tt corners with passives high and low. None of them runs in CI.
- `make model-cases` runs the model bench and the two review cases at each corner and compares the model's case figures with the transistor decks' (one Rcal leg 1% long within 1 nA, one MSB leg 1% long within 5%).
- `make records` runs the long records on the real-number model: `make linearity` (INL and DNL over all 256 codes), `make long-spectrum` (256 periods of the full-scale stream) and `make cal-sweep` (721 offsets through aq_cal). `MODEL_ARGS` passes a corner's parameters as plusargs, as the model bench writes them. Neither target runs in CI.

`signoff` is the project's sign-off and a needed tool. Its last line decides, and only SIGNOFF PASS is signed off.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line decides, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator (through ngspice's vlnggen) | the logic inside the whole-circuit bench |
| Icarus Verilog | RTL tests, the logic bench around the real-number model, the model bench's model runs and the long records |
| OpenROAD-flow-scripts (FLOW_HOME), OpenROAD and OpenSTA | the flow bench, which takes aq_cal through the stock flow on sky130_fd_sc_hd |
| Magic | the converter's layout script; signoff also runs its DRC and extraction |
| Netgen and KLayout | LVS and the kit's DRC deck, run by signoff |
| SKY130 (sky130A under PDK_ROOT) | device models, device generators and sky130_fd_sc_hd cells |
| Python 3 with numpy and pytest | code stream, measurement code and its tests; matplotlib and klayout for the plots in doc only |

## Repository

| Path | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit per block, and the analog top ashquad_analog.spice; aq_trim.spice is typed out by aq_trim_gen.py |
| layout/ | aq_vi.tcl, the Magic script that draws the converter; aq_vi_extract.tcl, which extracts it (capacitance only); merge_fingers.py, which writes that netlist with each transistor's fingers as one device |
| rtl/ | aq_cal.sv, its one-vector wrapper for d_cosim, and the Makefile that builds the library |
| model/ | ashquad_model.sv, the real-number model of the analog part; code_stream.sv, which plays a code stream file onto a code bus; and stream_tb.sv, which runs the model on the stream for the model bench |
| flow/ | the configuration, constraints and Tcl of the stock OpenROAD flow for aq_cal, which benches/flow.py runs |
| benches/ | ngspice decks and command benches, one per row group, with shared parts in include/, the measurement code in measure/, and in records/ the long records on the model and records.toml, the configuration of the benches and corners that CI does not run |
| benches/data/ | code streams, generated and checked by benches/codes.py |
| benches/headroom.sp | generated by benches/headroom_gen.py from the converter and bias netlists |
| signoff/ | ashquad.toml and aq_vi.toml, the two configurations that CI runs, the committed copy of the locked limits, and the pending list |
| tests/ | unit tests of the measurement code, RTL tests, the two cases of the design review, planted faults |
| doc/ | design review table, design failures, datasheet notes, plots and the layout picture |
