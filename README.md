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

The converter aq_vi is drawn (layout/aq_vi.tcl). `make layout` extracts it with Magic, capacitance only, and writes that netlist with the fingers of each transistor merged into one multi-finger device (layout/merge_fingers.py), which signoff checks against the schematic before every bench simulates it. The other blocks run from their schematics. The rows below were measured by `signoff run signoff/ashquad.toml` through `.ci/run` in a clean clone of commit 3699ecf on 2026-12-26, which ended SIGNOFF OPEN: every item that failed, or whose run gave no value, is listed in signoff/pending. The two passives_against rows come from `signoff run signoff/passives.toml` in the same CI run, which ended SIGNOFF PASS; their ss figure stands in the ss_cold column and their ff figure in the ff_hot column. At ss_cold sample 2 the settled bench's sweep at gmin 5e-14 S did not converge, so offset_settled and offset_equilibrium hold five samples there. Rows with samples give the range over the fixed-seed mismatch samples, six at each corner (eight for offset_before and ripple). Every figure comes from transistors with the converter extracted, except where a row says model, RTL or routed layout, and the two noise rows are estimates from .noise.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| function_typical, fundamental per output (µA) | 23.75 to 26.25, tt | 24.74 | | | met |
| function (µA) | 20 to 30 | 24.74 | 22.76 to 22.82 | 26.66 to 26.67 | met |
| function_samples (µA) | 20 to 30, project row | 24.59 to 24.81 | 22.66 to 22.88 | 26.50 to 26.74 | met |
| cal_time, enable to ready (µs) | ≤ 25 | 17.58 | 17.58 | 17.58 | met |
| supply_current (mA) | ≤ 0.7, tt | 0.421 | | | met |
| gm_r, Gm × replica R at 1 MHz | 0.97 to 1.03 | 1.006 | 1.020 | 0.990 | met |
| sfdr, differential (outp - outn), within 16 MHz (dB) | ≥ 40 | 43.14 | 44.82 | 42.70 | met |
| sfdr_fast_cold, ff, 1.62 V, -40 °C, passives low (dB) | ≥ 40, project row | | | 44.96 | met |
| sfdr_passives_against, ss, 1.62 V, -40 °C, passives low, and ff, 1.98 V, 125 °C, passives high (dB) | ≥ 40, project row | | 42.62 | 41.14 | met |
| headroom_passives_against, the same two crossings (mV) | ≥ 30, project row | | 35.9 | 46.3 | met |
| sfdr_stretch (dB) | ≥ 50, tt | 43.14 | | | stretch, missed |
| offset_after, magnitude (µA) | ≤ 0.2 | 0.003 to 0.062 | 0.020 to 0.062 | 0.002 to 0.081 | met |
| offset_before (µA) | stated | -0.43 to 1.17 | -0.47 to 1.29 | -0.45 to 1.04 | stated |
| ripple (nA) | ≤ 20 | 0.52 to 3.12 | 1.82 to 7.28 | 0.35 to 3.33 | met |
| ripple_stretch (nA) | ≤ 6 | as above | as above | as above | stretch, missed at ss_cold (7.28) |
| loop_gain, peak over frequency | ≤ 0.9 | 0.523 | 0.557 | 0.611 | met |
| trim_span, 63 trim units either way (µA) | ≥ 3, project row | 3.131 | 3.079 | 3.145 | met |
| headroom, least VDS - Vdsat (mV) | ≥ 30, project row | 46.5 to 53.4 | 46.1 to 52.7 | 38.7 to 45.6 | met |
| supply_fall (µA) | 20 to 30, project row | 24.94 | 23.36 | 26.71 | met |
| booster_margin (deg) | ≥ 45, project row | 54.3 | 57.0 | 50.8 | met |
| bootstrap_loop, peak gain | ≤ 0.5, project row | 0.053 | 0.064 | 0.047 | met |
| changeover, pin current beyond zero and its running value at ready (µA) | ±41.5, project row | 4.1 to 4.3 | 27.5 to 35.3 | -8.1 to 7.0 | met at the bench's code at ready; near the crest or trough pending (changeover_code) |
| start rows, after a 1 µs and a 100 µs supply ramp | project rows | | | | met, see the datasheet |
| offset_settled, after calibration plus the gates' equilibrium, magnitude plus the change over two sweep settings (µA) | ≤ 0.2, project row | 0.009 to 0.058 | 0.077 to 0.493, five samples | 0.016 to 0.068 | pending, ss_cold unresolved |
| offset_equilibrium, the same bound (µA) | ≤ 0.2, project row | 0.005 to 0.052 | 0.045 to 0.437, five samples | 0.013 to 0.041 | pending, ss_cold unresolved |
| qfg_gate_vb, first decision (mV) | ≤ 12, project row | 0.062 to 0.073 | 1.03 to 1.09 | 0.082 to 0.092 | met |
| qfg_gate_pair, first decision (mV) | ≤ 0.3, project row | 0.0001 to 0.0006 | 0.0019 to 0.0108 | 0.0001 to 0.0009 | met |
| leg_high, leg_low (V) | ≤ 1.27, ≥ 0.55, project rows | 0.721 to 0.783 | 0.806 to 0.877 | 0.647 to 0.702 | met |
| calibration_noise, .noise estimate (nA) | ≤ 25, plan's budget | 39.0 | 32.0 | 54.1 | pending |
| release_noise, .noise estimate (nA) | ≤ 40, plan's budget | 19.0 | 15.2 | 23.5 | met |
| leg_mismatch_case (nA) | ≤ 50, case | 0.050 | 0.158 | 0.074 | met |
| msb_mismatch_case (nA) | 100 to 125, case | 124.3 | 117.3 | 132.7 | listed miss |
| comp_overload, comp_recovery | 1 | 1 | 1 | 1 | met |
| model_agreement, model fundamental against transistors (%) | ≤ 1 | 0.114 | 0.125 | 0.119 | met |
| comp_step_share, comparator offset and 3σ noise over one trim step, model | ≤ 1, project row | 0.054 | 0.037 | 0.098 | met |
| logic_bench, failures of the bench around the model (RTL and model) | 0 | 0 | | | met |
| logic_reset, unknown output bits after reset (RTL) | 0 | 0 | | | met |
| flow_violations, routed aq_cal | 0 | 0 | | | met |
| setup and hold slack at the slow corner, routed (ns) | ≥ 0 | 1.282, 0.381 | | | met |
| setup and hold slack at the fast corner, routed (ns) | ≥ 0 | 1.811, 0.116 | | | met |

The drawn converter passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in `signoff run signoff/aq_vi.toml`, which ends SIGNOFF OPEN on input_cap in the same CI run. The planted layout slip (tests/faults/layout_batteries_uncrossed.patch, the batteries wired uncrossed) is listed there alone and fails lvs:aq_vi. The other three planted faults are caught in the whole circuit's run: two bits of the true code crossed at the true ladder (sfdr), one input device of the comparator's latch typed a decade narrow (comp_step_share, a figure of the model bench), and the search's decision sense inverted in aq_cal (logic_bench).

| aq_vi row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| input_cap, extracted (pF) | 1.0 to 1.7 | 1.705 | 1.900 | 1.648 | pending |
| area, drawn (µm²) | ≤ 150000 | 130092 | | | met |

![Layout of the converter aq_vi](doc/aq_vi_layout.png)

Figures outside CI, converter extracted:

- The offset bench with 30 samples at each corner, as `make offset-spread` runs it (the three corners side by side), gives σ of offset_before of 0.562 µA at tt, 0.618 µA at ss_cold and 0.503 µA at ff_hot on commit 3699ecf, within the plan's 0.75 µA. The widest sample starts at -1.76 µA at ss_cold, inside the trim's 3.08 µA there. The devices of aq_bias come before the converter in the netlist, so the new ones of commit 3699ecf draw every sample's mismatch anew: commit dbb4ac6 read 0.742, 0.801 and 0.682 µA with its draws, and commit 58018ca 0.557, 0.599 and 0.518 µA with earlier ones, so the spread moves with the draw by more than the plan's margin.

- `make crossings` was run on commit 3699ecf and gives the tables below, with vdda and vccd set together. The first table and the first three rows of the third pair the passives with the transistors as the named corners do; the last two rows of the third put them against the transistors (ss with the resistors and capacitors low, ff with them high, signoff/passives.toml). gm_r is within 0.98 to 1.02 at every crossing of the first table, and headroom is at least 34.7 mV over six samples there; the new devices of aq_bias come before the converter in the netlist, so the samples draw their mismatch anew, and the least margins, 34.8 and 34.7 mV at the hot crossings, are the fold sinks'. sfdr is at least 41.14 dB at each of the twenty supply and temperature crossings of the third table, the least at ff, 125 °C, 1.98 V with the passives high. The fold sink's share is over the plan's 0.2% at the hot crossings and at tt with passives high (pending, crossings). The offset bench at ff, 125 °C, 1.62 V reads offset_before of -0.47 to 1.05 µA over eight samples.

| Crossing | headroom, least of six samples (mV) | gm_r | sink share (%) |
|---|---|---|---|
| ss, -40 °C, 1.98 V | 54.2 | 1.013 | 0.157 |
| ss, 125 °C, 1.62 V | 34.8 | 1.007 | 0.384 |
| ff, 125 °C, 1.62 V | 34.7 | 0.991 | 0.351 |
| ff, -40 °C, 1.62 V | 48.9 | 1.011 | 0.165 |
| tt, passives high | 46.8 | 1.010 | 0.222 |
| tt, passives low | 46.1 | 1.000 | 0.199 |

| Passives against the transistors, nominal | headroom (mV) | M2's headroom (mV) |
|---|---|---|
| ss, passives low, -40 °C, 1.62 V | 35.9 (output mirror) | 52.5 |
| ff, passives high, 125 °C, 1.62 V | 30.9 (output cascode) | 290.7 |

| sfdr at the crossings (dB) | 1.62 V, -40 °C | 1.62 V, 125 °C | 1.98 V, -40 °C | 1.98 V, 125 °C |
|---|---|---|---|---|
| tt | 45.59 | 42.72 | 43.54 | 42.57 |
| ss, passives high | 44.82 | 41.54 | 42.11 | 41.30 |
| ff, passives low | 44.96 | 42.68 | 44.25 | 42.70 |
| ss, passives low | 42.62 | 42.82 | 43.14 | 43.04 |
| ff, passives high | 44.23 | 41.37 | 42.43 | 41.14 |

Before VB followed the resistor corner, sfdr read 37.61 dB at ss, -40 °C, 1.62 V with the passives low, where M2 kept 11.4 mV of headroom at the crest, and 40.46 to 43.03 dB at the other seven crossings with the passives against the transistors (the sfdr bench of signoff/passives.toml on commit 9dc3b7e, and the headroom bench at that crossing in a scratch copy of the same commit).

- `make linearity` on the model with the parameters that the model bench fitted in the CI run of commit 3699ecf reads an endpoint INL of 0.37, 0.44 and 0.64 LSB at tt, ss_cold and ff_hot, within the record's own mark of 1 LSB.

The CI run of commit 3699ecf took 18.7 minutes of wall time and 102 CPU-minutes, with an empty HOME in a clean clone, while `make crossings` ran two benches at a time on the same 8 cores. The CI run of commit 2898d3a had the cores to itself and took 17.1 minutes and 122 CPU-minutes. The settled bench, which makes offset_settled and offset_equilibrium and replaced the qfg_drift bench, takes 92 to 121 s of ngspice's CPU per sample in the run of commit 3699ecf; on its own, with three samples side by side, it took 93 to 106 s at tt and 95 to 101 s at ss_cold (commit f96ab20), against about 55 s for qfg_drift.

![Output currents and trim code through power-up, calibration and the sine, converter extracted, tt](doc/calibration_tt.png)

The datasheet, doc/datasheet.rst, holds the whole table with each row's source, the model's parameters at each corner, the logic's constraints and the plots of this run.

## Commands

- `make sim` runs the whole circuit (logic in d_cosim, every analog block as transistors, the converter from its extracted layout) at the typical corner and prints its figures. It builds the co-simulation library and the layout first and checks every code stream (`python3 benches/codes.py check`), which stops with the file's name and line at a malformed row or a stream that ends too early.
- `make layout` draws the converter with layout/aq_vi.tcl in Magic from the kit's device generators, writes build/layout/aq_vi.gds, extracts it and writes build/layout/aq_vi.spice, the netlist that every bench simulates.
- `make test` builds the co-simulation library, checks that the generated bench files are current, runs the unit tests of the measurement code and the RTL tests and draws the converter, side by side, and then runs `signoff run` on `signoff/aq_vi.toml` (DRC, LVS and extraction of the drawn converter), then on `signoff/passives.toml` (sfdr and headroom with the passives against the transistors), while `signoff/ashquad.toml` (every row) runs beside them, printing the converter's report first. CI calls it through `.ci/run`.
- `make headroom` prints the headroom of every saturated device at the three corners with six samples, `make offset-spread` runs the offset bench with 30 samples at each corner, and `make crossings` runs the headroom and gm benches at the crossings of the specification's ranges that no named corner reaches, headroom with the passives against the transistors at 1.62 V, sfdr at every crossing of 1.62 and 1.98 V with -40 and 125 °C for tt, ss and ff transistors with the passives as the named corners pair them and against them, and the offset bench at ff, 125 °C, 1.62 V. `make blocks` runs the block benches that feed no row (ladder, trim, calload, cosim) at the three corners, and `make slow-power-up` the whole circuit at tt after a 100 µs supply ramp with enable at 80 µs. benches/records/records.toml holds those benches and the tt corners with passives high and low. None of them runs in CI.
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
| signoff/ | ashquad.toml, aq_vi.toml and passives.toml, the three configurations that CI runs (passives.toml holds the sfdr and headroom rows with the passives against the transistors), circuit.toml, the cells, drawn converter and simulator options that ashquad.toml and passives.toml both include, the committed copy of the locked limits, and the pending list |
| tests/ | unit tests of the measurement code, RTL tests, the two cases of the design review, planted faults |
| doc/ | design review table, design failures, datasheet notes, plots and the layout picture |
