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

The converter aq_vi is drawn (layout/aq_vi.tcl). `make layout` extracts it with Magic, capacitance only, and writes that netlist with the fingers of each transistor merged into one multi-finger device (layout/merge_fingers.py), which signoff checks against the schematic before every bench simulates it. The other blocks run from their schematics. The rows below were measured by `signoff run signoff/ashquad.toml` through `.ci/run` in a clean clone of commit 022bd3b on 2026-12-25, which ended SIGNOFF OPEN: every item that failed is listed in signoff/pending. Rows with samples give the range over the fixed-seed mismatch samples, six at each corner (eight for offset_before and ripple). Every figure comes from transistors with the converter extracted, except where a row says model, RTL or routed layout, and the two noise rows are estimates from .noise.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| function_typical, fundamental per output (µA) | 23.75 to 26.25, tt | 23.84 | | | met |
| function (µA) | 20 to 30 | 23.84 | 22.07 to 22.11 | 25.66 | met |
| function_samples (µA) | 20 to 30, project row | 23.44 to 24.53 | 21.78 to 22.91 | 25.21 to 26.30 | met |
| cal_time, enable to ready (µs) | ≤ 25 | 17.52 | 17.52 | 17.52 | met |
| supply_current (mA) | ≤ 0.7, tt | 0.354 | | | met |
| gm_r, Gm × replica R at 1 MHz | 0.97 to 1.03 | 0.972 | 0.986 | 0.957 | pending |
| sfdr within 16 MHz (dB) | ≥ 40 | 41.93 | 45.18 | 40.78 | met |
| sfdr_stretch (dB) | ≥ 50, tt | 41.93 | | | stretch, missed |
| offset_after, magnitude (µA) | ≤ 0.2 | 0.004 to 0.082 | 0.018 to 0.726 | 0.002 to 0.133 | pending, ss_cold sample 5 |
| offset_before (µA) | stated | -1.63 to 1.11 | -1.88 to 1.26 | -1.39 to 0.95 | stated |
| ripple (nA) | ≤ 20 | 1.85 to 4.60 | 3.47 to 10.46 | 1.47 to 3.35 | met |
| ripple_stretch (nA) | ≤ 6 | as above | as above | as above | stretch, missed at ss_cold |
| loop_gain, peak over frequency | ≤ 0.9 | 0.515 | 0.589 | 0.570 | met |
| headroom, least VDS - Vdsat (mV) | ≥ 30, project row | 52.8 to 60.3 | 45.1 to 57.3 | 41.3 to 50.2 | met |
| supply_fall (µA) | 20 to 30, project row | 23.85 | 22.39 | 25.60 | met |
| booster_margin (deg) | ≥ 45, project row | 53.6 | 51.9 | 54.1 | met |
| bootstrap_loop, peak gain | ≤ 0.5, project row | 0.055 | 0.068 | 0.046 | met |
| offset_equilibrium (µA) | ≤ 0.2, project row | 0.009 to 0.062 | 0.005 to 0.417 | 0.015 to 0.149 | pending, ss_cold |
| qfg_gate_vb, first decision (mV) | ≤ 12, project row | 0.29 to 0.33 | 1.42 to 1.58 | 0.015 to 0.024 | met |
| qfg_gate_pair, first decision (mV) | ≤ 0.3, project row | 0 to 0.0012 | 0.0012 to 0.022 | 0 to 0.0002 | met |
| leg_high, leg_low (V) | ≤ 1.27, ≥ 0.55, project rows | 0.657 to 0.727 | 0.733 to 0.820 | 0.599 to 0.657 | met |
| calibration_noise, .noise estimate (nA) | ≤ 25, plan's budget | 32.8 | 26.5 | 45.2 | pending |
| release_noise, .noise estimate (nA) | ≤ 40, plan's budget | 19.7 | 14.6 | 25.1 | met |
| leg_mismatch_case (nA) | ≤ 50, case | 0.068 | 0.157 | 0.003 | met |
| msb_mismatch_case (nA) | 100 to 125, case | 116.2 | 116.9 | 127.4 | listed miss |
| comp_overload, comp_recovery | 1 | 1 | 1 | 1 | met |
| model_agreement, model fundamental against transistors (%) | ≤ 1 | 0.063 | 0.012 | 0.113 | met |
| comp_step_share, comparator offset and 3σ noise over one trim step, model | ≤ 1, project row | 0.055 | 0.040 | 0.094 | met |
| logic_bench, failures of the bench around the model (RTL and model) | 0 | 0 | | | met |
| logic_reset, unknown output bits after reset (RTL) | 0 | 0 | | | met |
| flow_violations, routed aq_cal | 0 | 0 | | | met |
| setup and hold slack at the slow corner, routed (ns) | ≥ 0 | 1.286, 0.325 | | | met |
| setup and hold slack at the fast corner, routed (ns) | ≥ 0 | 1.813, 0.105 | | | met |

The drawn converter passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in `signoff run signoff/aq_vi.toml`, which ends SIGNOFF OPEN on input_cap in the same CI run. The planted layout slip (tests/faults/layout_batteries_uncrossed.patch, the batteries wired uncrossed) fails lvs:aq_vi there. In the whole circuit the same slip now stops at signoff's check of the project's extraction and gives no value in function_typical, which signoff does not count as caught; it stands in signoff/pending as a tool row. The other three planted faults are caught in the same run: two bits of the true code crossed at the true ladder (sfdr), one input device of the comparator's latch typed a decade narrow (comp_step_share, a figure of the model bench), and the search's decision sense inverted in aq_cal (logic_bench).

| aq_vi row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| input_cap, extracted (pF) | 1.0 to 1.7 | 1.704 | 1.900 | 1.649 | pending |
| area, drawn (µm²) | ≤ 150000 | 122986 | | | met |

![Layout of the converter aq_vi](doc/aq_vi_layout.png)

Figures outside CI, converter extracted:

- The offset bench with 30 samples at each corner, as `make offset-spread` runs it, gives σ of offset_before of 1.08 µA at tt, 1.21 µA at ss_cold and 0.94 µA at ff_hot on commit f954fbf, against the plan's 0.75 µA (pending, offset_spread). With the finger-by-finger extraction of commit ca44ac4 the same seeds, drawing on other devices, gave 0.91, 1.04 and 0.78 µA. That spread is why one of the eighteen whole-circuit samples, ss_cold sample 5, starts its search with about +3.2 µA, beyond the trim's 3 µA, and ends at code 0 with 0.720 µA left.
- `make crossings` (headroom with six samples and the gm bench) was run on commit ccb709f and gives the table below. gm_r misses at the two crossings where Rdeg is low, as at ff_hot, and the fold sink's share is just over the plan's 0.2% at ff with 1.62 V (pending, crossings). The first run, on commit 0519c34 with the earlier gm replica, gave gm_r within 0.01 of these and headroom down to 40.1 mV.

| Crossing | headroom, least of six samples (mV) | gm_r | sink share (%) |
|---|---|---|---|
| ss, -40 °C, 1.98 V | 59.3 | 0.981 | 0.125 |
| ss, 125 °C, 1.62 V | 60.3 | 0.975 | 0.178 |
| ff, 125 °C, 1.62 V | 46.4 | 0.954, missed | 0.225 |
| tt, passives high | 58.3 | 0.977 | 0.147 |
| tt, passives low | 46.0 | 0.966, missed | 0.187 |

The CI run took 27 minutes of wall time on the 8 cores of this machine, 2.0 GHz (193 CPU-minutes). Most of it is the 21 whole-circuit runs (about 3 CPU-minutes each), the 18 qfg_drift runs (3.2) and the three runs of the MSB case (5), and the planted faults add about 3 minutes at the end. The CI run of commit 4b33ca2, before the shorter windows described in doc/failures.rst, took 36 minutes here, and that of commit 2c66281, without the model, logic and flow benches, 24 minutes.

The block benches ladder, trim, calload, cosim and startup were not run by signoff, since no row uses them.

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
