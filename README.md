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

The converter aq_vi is drawn (layout/aq_vi.tcl) and every bench simulates it from its extracted layout, capacitance only, while the other blocks run from their schematics. The rows below were measured by `signoff run signoff/ashquad.toml` through `.ci/run` in a clean clone of commit 1be84af on 2026-12-25, which ended SIGNOFF FAIL on three items that the next commit mends. Rows with samples give the range over the fixed-seed mismatch samples, and at tt the range includes the nominal run. In that run the rows with samples other than offset_after were sampled at tt only, and only the nominal run was judged at ss_cold and ff_hot. The next commit gives those rows all three corners. Their samples at ss_cold and ff_hot come from `signoff sim signoff/ashquad.toml headroom qfg_drift --corner ss_cold,ff_hot --samples 6` on the final commit, and for the rows of the whole-circuit bench from the same CI run's 18 samples of that bench, which it runs for offset_after, read from each run's log. Every failing item is listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| function_typical, fundamental per output (µA) | 23.75 to 26.25, tt | 23.82 | | | met |
| function (µA) | 20 to 30 | 23.82 | 22.08 | 25.65 | met |
| function_samples, 6 samples (µA) | 20 to 30, project row | 23.57 to 24.09 | 21.74 to 22.39 | 25.39 to 25.93 | met |
| cal_time, enable to ready (µs) | ≤ 25 | 17.52 | 17.52 | 17.52 | met |
| supply_current (mA) | ≤ 0.7, tt | 0.321 | | | met |
| gm_r, Gm × replica R at 1 MHz, extracted | 0.97 to 1.03 | 0.974 | 0.993 | 0.954 | pending |
| sfdr within 16 MHz (dB), extracted | ≥ 40 | 41.79 | 45.17 | 40.63 | met |
| sfdr_stretch (dB) | ≥ 50, tt | 41.79 | | | stretch, missed |
| offset_after, magnitude, 6 samples (µA) | ≤ 0.2 | 0.0007 to 0.060 | 0.006 to 0.047 | 0.012 to 0.067 | met |
| offset_before, 8 samples (µA) | stated | -1.91 to 0.95 | -2.09 to 1.02 | -1.70 to 0.85 | stated |
| ripple, 8 samples (nA) | ≤ 20 | 0.49 to 12.5 | 0.44 to 18.3 | 0.39 to 9.15 | met |
| ripple_stretch (nA) | ≤ 6 | as above | as above | as above | stretch, missed |
| loop_gain, peak over frequency | ≤ 0.9 | 0.538 | 0.584 | 0.623 | met |
| headroom, least VDS - Vdsat, 6 samples (V) | ≥ 0.030, project row | 0.052 to 0.058 | 0.038 to 0.050 (sim) | 0.039 to 0.044 (sim) | met |
| supply_fall (µA) | 20 to 30, project row | 23.83 | 22.37 | 25.58 | met |
| booster_margin (deg) | ≥ 45, project row | 48.9 | 53.1 | 45.6 | met |
| bootstrap_loop, peak gain | ≤ 0.5, project row | 0.054 | 0.069 | 0.046 | met |
| offset_equilibrium, 6 samples (µA) | ≤ 0.2, project row | 0.014 to 0.077 | 0.025 to 0.613 (sim) | 0.034 to 0.232 (sim) | pending |
| qfg_gate_vb, first decision (mV) | ≤ 12, project row | 1.40 to 1.56 | 9.68 to 10.50 | 0.031 to 0.081 | met |
| qfg_gate_pair, first decision (mV) | ≤ 0.3, project row | 0 to 0.009 | 0 to 0.156 | 0 to 0.0004 | met; the CI run read 0.0087 as a missing prefix, see below |
| leg_high, leg_low (V) | ≤ 1.27, ≥ 0.55, project rows | 0.656 to 0.707 | 0.731 to 0.789 | 0.598 to 0.644 | met |
| calibration_noise, .noise estimate (nA) | ≤ 25, plan's budget | 34.8 | 28.2 | 47.7 | pending |
| release_noise, .noise estimate (nA) | ≤ 40, plan's budget | 19.7 | 14.6 | 25.3 | met |
| leg_mismatch_case (nA) | ≤ 50, case | 0.049 | 0.295 | 0.033 | met |
| msb_mismatch_case (nA) | 100 to 125, case | 121.5 | 114.8 | 129.8 | listed miss |
| comp_overload, comp_recovery | 1 | 1 | 1 | 1 | met |
| model_agreement, logic and flow rows | | | | | not built, pending |

The drawn converter passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in `signoff run signoff/aq_vi.toml`, which ends SIGNOFF OPEN on input_cap in the same CI run. The planted layout slip (tests/faults/layout_batteries_uncrossed.patch, the batteries wired uncrossed) fails lvs:aq_vi there, and function_typical in the whole circuit.

| aq_vi row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| input_cap, extracted (pF) | 1.0 to 1.7 | 1.705 | 1.902 | 1.651 | pending |
| area, drawn (µm²) | ≤ 150000 | 97121 | | | met |

![Layout of the converter aq_vi](doc/aq_vi_layout.png)

Figures outside CI, all from the schematic:

- `make offset-spread` gives σ of offset_before over 30 samples of 0.94 µA at tt, 1.09 µA at ss_cold and 0.80 µA at ff_hot, against the plan's 0.75 µA (pending, offset_spread).
- `make crossings` (headroom with six samples and the gm bench, converter extracted, run once on commit 0519c34) gives the table below. gm_r misses at the two crossings where Rdeg is low, as at ff_hot, and the fold sink's share is just over the plan's 0.2% at ff with 1.62 V (pending, crossings).

| Crossing | headroom, least of six samples (mV) | gm_r | sink share (%) |
|---|---|---|---|
| ss, -40 °C, 1.98 V | 59.4 | 0.988 | 0.126 |
| ss, 125 °C, 1.62 V | 61.9 | 0.982 | 0.179 |
| ff, 125 °C, 1.62 V | 42.6 | 0.950, missed | 0.224 |
| tt, passives high | 59.2 | 0.978 | 0.147 |
| tt, passives low | 40.1 | 0.967, missed | 0.187 |

That CI run took 69 minutes of wall time on 8 cores (441 minutes of CPU), against the 30 minutes we aim for (pending, ci_time). The 21 runs of the whole-circuit bench took about 9 minutes of CPU each, and each of the two case decks, which run the whole circuit twice, about 17 minutes. It failed on three items, all mended in the next commit without a rerun of the whole CI:

- qfg_gate_pair read 0.0087 mV at tt, which signoff took for a missing unit prefix; the top bench now lists its two gate figures in as_printed.
- msb_mismatch_case read 129.8 nA at ff_hot against the case's own band, and is now a listed miss in signoff/pending.
- The pending line of offset_equilibrium had nothing to hold, because rows with samples and no corners were sampled at tt only. The sampled project rows now name all three corners, and their samples at ss_cold and ff_hot were run with `signoff sim` on the final commit (marked "sim" above).

The block benches ladder, trim, calload, cosim and startup were not run by signoff, since no row uses them.

![Output currents through power-up, calibration and the sine, schematic, tt](doc/top_tt.png)

## Commands

- `make sim` runs the whole circuit (logic in d_cosim, every analog block as transistors, the converter from its extracted layout) at the typical corner and prints its figures.
- `make layout` draws the converter with layout/aq_vi.tcl in Magic from the kit's device generators, writes build/layout/aq_vi.gds, extracts it and writes build/layout/aq_vi.spice, the netlist that every bench simulates.
- `make test` builds the co-simulation library, checks that the generated bench files are current, runs the unit tests of the measurement code and the RTL tests, draws the converter, and then runs `signoff run` on `signoff/aq_vi.toml` (DRC, LVS and extraction of the drawn converter) and on `signoff/ashquad.toml` (every row). CI calls it through `.ci/run`.
- `make headroom` prints the headroom of every saturated device at the three corners with six samples, `make offset-spread` runs the offset bench with 30 samples at each corner, and `make crossings` runs the headroom and gm benches at the crossings of the specification's ranges that no named corner reaches (signoff/crossings.toml adds the tt corners with passives high and low). None of them runs in CI.

`signoff` is the project's sign-off and a needed tool. Its last line decides, and only SIGNOFF PASS is signed off.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line decides, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator (through ngspice's vlnggen) | the logic inside the whole-circuit bench |
| Icarus Verilog | RTL tests |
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
| benches/ | ngspice decks and command benches, one per row group, with shared parts in include/ and the measurement code in measure/ |
| benches/data/ | code streams, generated by benches/codes.py |
| benches/headroom.sp | generated by benches/headroom_gen.py from the converter and bias netlists |
| signoff/ | ashquad.toml, aq_vi.toml, crossings.toml, the committed copy of the locked limits, and the pending list |
| tests/ | unit tests of the measurement code, RTL tests, the two cases of the design review, planted faults |
| doc/ | design review table, design failures, datasheet notes, plots and the layout picture |
