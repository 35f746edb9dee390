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

All figures come from the schematic, since no block is drawn yet. The rows were measured by `signoff run signoff/ashquad.toml` through `.ci/run` in a clean clone on 2026-12-24, which ended SIGNOFF OPEN. Every failing item of that run is listed in signoff/pending. Rows with samples give the range over the fixed-seed mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| function_typical, fundamental per output (µA) | 23.75 to 26.25, tt | 24.45 | | | met |
| function (µA) | 20 to 30 | 24.45 | 24.53 | 25.35 | met |
| cal_time, enable to ready (µs) | ≤ 25 | 11.52 | 11.52 | 11.52 | met |
| supply_current (mA) | ≤ 0.7, tt | 0.303 | | | met |
| loop_gain, peak over frequency | ≤ 0.9 | 0.335 | 0.330 | 0.404 | met |
| ripple, 8 samples (nA) | ≤ 20 | 0.4 to 4.1 | 1.1 to 13.7 | 0.5 to 2.0 | met |
| ripple_stretch (nA) | ≤ 6 | as above | as above | as above | stretch, missed at ss_cold |
| gm_r, Gm × replica R at 1 MHz | 0.97 to 1.03 | 1.011 | 1.052 | 0.966 | pending |
| sfdr within 16 MHz (dB) | ≥ 40 | 40.8 | 37.4 | 34.4 | pending |
| sfdr_stretch (dB) | ≥ 50, tt | 40.8 | | | stretch, missed |
| offset_after, magnitude, 6 samples (µA) | ≤ 0.2 | 0.023 to 0.399 | 0.71 to 6.26 | 0.05 to 0.22 | pending |
| offset_before, 8 samples (µA) | stated | -1.41 to 1.75 | -1.70 to 1.91 | -1.06 to 1.41 | stated |
| headroom, least VDS - Vdsat (V) | ≥ 0, project row | 0.047 | 0.002 | -0.188 | pending |
| supply_fall, fundamental after 1.98 V to 1.62 V (µA) | 20 to 30, project row | 24.4 | 25.8 | 25.2 | met |
| model_agreement, logic and flow rows | | | | | not built, pending |

The nominal runs of the whole circuit end with offsets of 0.048 µA (tt), 0.040 µA (ss_cold) and 0.095 µA (ff_hot) after calibration. At ss_cold the search picks wrong codes in every mismatch sample, which is the main open fault of this cut.

Headroom is the design's tightest point. At tt every saturated device keeps at least 47 mV (the output mirrors' main devices). At ss_cold the top current sources keep only 2 mV at the top of the swing and the fold cascodes 22 mV, so the stack closes with almost nothing to spare. At ff_hot the input cascode of each output mirror sits 188 mV inside triode, because the lvt mirror's VSG at 125 °C cannot hold two saturation voltages, and M1 keeps 54 mV above the fold node. The per-device margins are printed by `make headroom`.

The whole-circuit bench takes about 7 minutes of CPU time per run (421 s of analysis at tt), and the whole `.ci/run` took 15 minutes of wall time on 8 cores (92 minutes of CPU), of which 21 runs of the whole-circuit bench and one planted fault made most.

![Output currents through power-up, calibration and the sine, schematic, tt](doc/top_tt.png)

## Commands

- `make sim` runs the whole circuit (logic in d_cosim, every analog block as transistors, the converter from its extracted layout) at the typical corner and prints its figures.
- `make layout` draws the converter with layout/aq_vi.tcl in Magic from the kit's device generators and writes build/layout/aq_vi.gds.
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
| layout/ | aq_vi.tcl, the Magic script that draws the converter |
| rtl/ | aq_cal.sv, its one-vector wrapper for d_cosim, and the Makefile that builds the library |
| benches/ | ngspice decks and command benches, one per row group, with shared parts in include/ and the measurement code in measure/ |
| benches/data/ | code streams, generated by benches/codes.py |
| benches/headroom.sp | generated by benches/headroom_gen.py from the converter and bias netlists |
| signoff/ | ashquad.toml, aq_vi.toml, crossings.toml, the committed copy of the locked limits, and the pending list |
| tests/ | unit tests of the measurement code, RTL tests, the two cases of the design review, planted faults |
| doc/ | design review table, design failures, datasheet notes, plots and the layout picture |
