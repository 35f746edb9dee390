Design failures
===============

Each entry is a failure met while building the design, its cause and the fix. Figures are from the schematic unless a section or an entry says otherwise.

Converter and bias
------------------

- **Cross-quad latched with the ladder in front.** Driven through 20 kΩ, the M1 gates followed their sources at high frequency, the effective gm of M1 fell and the cross-coupling loop gain passed one. The inputs jumped between two states within a period. Fix: a 1 pF MIM from each converter input to vssa, which costs about 0.8% of amplitude at 1 MHz and also smooths code edges.
- **pfet_01v8_lvt at L = 0.35 µm has a negative \|Vtp\| at ff_hot.** At 50 µA the VSG was -0.05 to +0.04 V, so the source of M1 sat below its gate and no fold node fitted under it. Fix: L = 1 µm, which gives about 0.2 V at ff_hot and 0.7 V at ss_cold.
- **Output mirrors of pfet_01v8 left no room for the fold cascode.** Their VSG of 1.2 V at 40 µA put the mirror input near 0.6 V at tt and below the fold node at ss_cold. Fix: pfet_01v8_lvt mirrors, main devices at L = 2 µm for a larger VSG at ff_hot, cascodes at 160/0.5 µm.
- **Gm·R read 0.88 with 1:1 mirrors.** M1 and M2 at L = 0.75 µm have gds/gm of about 3%, and the two followers in each branch lose that share twice over (M2's drain swings against its gate). Fix: L = 1 µm and output mirrors of 9 to 8 fingers. gm_r is 1.007 at tt but 0.946 at ss_cold and 0.960 at ff_hot, because the loss does not track the corners. A lasting fix (bootstrapping the drain of M1 from its source, or a longer L with a larger Cbat) is open.
- **H3 of the converter is near -37 dBc at tt.** The same output conductance, whose value moves with VSD over the swing, makes the residue compressive. sfdr is 36.8 dB at tt against 40 dB. Open, with the fix above.
- **The bias master's port was left open.** The NMOS master diode was drawn on net vbn while the port was ibias, so no bias current flowed. Fix: the master diode sits on ibias and reaches vbn through a 7 kΩ and 0.8 pF gate filter.
- **res_high_po was sized as 2 kΩ per square.** The kit's res_high_po is about 320 Ω per square. Fix: Rdeg halves of w = 2 µm, l = 29.6 µm (10.0 kΩ at tt), the VB shift resistor at l = 180 µm.
- **M2 ran in triode with VB only 50 mV above vrefh.** The VSD of M2 is VG2 minus the input, so VB must clear vrefh by the half swing, the VSG spread and a saturation voltage. Fix: 5 µA through a shift resistor of w = 1 µm, l = 210 µm. A longer resistor (l = 240 µm) pushed the top sources into triode at ss_cold and gm_r to 1.15 there, a shorter one (l = 180 µm) left M2 short of room. At l = 210 µm the top sources keep 2 mV at ss_cold and gm_r reads 1.052.
- **The floating gates' DC level in benches without calibration.** In an operating point the pseudo-resistors are so weak at -40 °C that ngspice's gmin and junction leakage set the gates, 231 mV below VB at ss_cold (9 mV at tt). The first sfdr and gm runs at ss_cold were therefore wrong (19 dB and a false triode of M2). Fix: transient benches open the QFG short at code 128 as the calibration does, and AC benches hold each gate at VB through 1 GΩ, which is negligible at 1 MHz.
- **Mirror cascode bias was moved the wrong way.** A smaller W/L for the bias diode lowers vcp, which starves the input-side cascode. Fix: a 1.5/1 µm lvt diode at 5 µA. The input cascode still has -0.18 V of margin at ff_hot, where \|Vtp\| is too small to hold two saturation voltages.
- **Gm·R fell short at ff_hot and the merged cut read 0.969 at tt.** With M1 = M2 = 150/1 the merged converter read 0.969, 0.990 and 0.951 at tt, ss_cold and ff_hot (gm bench, schematic). A linear model of the cross-quad with each corner's operating point put the losses at 3.6% from M2's output conductance at every corner, 1.9%, 1.7% and 3.4% from M1's (its VSD is only 0.35 V at ff_hot), 1.1%, 0.7% and 1.5% from 1 - α, and a gain of 2.0% at ss_cold from the top sources' output conductance near triode. The 26:25 mirrors correct M2's share and the bootstrap branch, which track. We tried three things. A shorter VB shift resistor (l = 85 to 96) gave the top sources room at ss_cold and cut that corner by 1%, but took M2 to 28 mV and cost 0.9 dB of sfdr at tt. A longer M1 (225/1.5, 300/2, 450/3) raised ff_hot to 0.960, 0.966 and 0.976, but 300/2 and 450/3 put 2.2 and 3.5 pF on each input against the input capacitance row of 1.7 pF, and a smaller input filter to make room took the cross loop gain to 1.13 at ff_hot. A 105 µm battery gave 0.45% more at ff_hot for 39% more battery area. We keep M1 at 225/1.5 with a 21 µm input filter and R2 at l = 100 (0.974, 0.988 and 0.960). ff_hot stays open.
- **Fold sinks at L = 4 starved the fold.** With the bias master at L = 2, sinks of 390/4 carried about half their current, so the fold ran below IB, and M1 read -1.15 V of margin at ff_hot. Sinks of 780/2 carried twice theirs. Fix: the sinks keep the master's L; a larger sink at the same L and W/L (780/4 against a 40/2 master) also broke the ratio.
- **A larger fold sink took the booster's phase margin.** Sinks of twice the area put more drain capacitance on the fold node, and the booster's margin fell from 52 to 34 degrees at tt. Booster loads of 4/4 put the load mirror's pole inside the loop (22 degrees at ff_hot). Fix: sinks stay 390/2 and the loads 2/2; the pair goes to 8/2, and the margin is 51 degrees or more at every corner.
- **Output mirrors of 100/2 went into triode at ss_cold and cost sfdr.** At the same W/L and four times the area they would halve the mirrors' share of the offset before trim, but their larger saturation voltage left the main devices -63 mV at ss_cold. A 1.5/2 cascode bias diode mended the headroom, but the mirror pole's movement with the signal current took sfdr at ff_hot from 41.9 to 38.9 dB (converter H3 -44.5 to -41.0 dBc). Fix: the mirrors stay 50/1. The offset spread before trim stays above its target, see below.
- **The fundamental spread with mismatch comes through the gates' level at release.** In the gm bench no converter device's Vt mismatch moves Gm·R by more than 1% at 3σ (the output mirror pair). Holding both gates above VB moves it far more at ss_cold, because node A rises and the top sources go into triode: +50 mV gave +3.1%, +100 mV +18.8% in the merged cut (+1.4% and +6.2% with VB at l = 96). The first cut's short switch, a 0.42/1 nfet near its threshold at ss_cold, left the gates a different distance from VB in each sample, which matches the 22.7 to 30.5 µA spread.
- **The spread before trim is still above 0.75 µA.** `make offset-spread` (30 fixed-seed samples, schematic) gives σ of 0.943 µA at tt, 1.09 µA at ss_cold and 0.796 µA at ff_hot. The Vt sensitivity of each device at tt, times the kit's Pelgrom coefficient over its area, puts the output mirrors' main devices at 0.73 µA together, the fold sinks at 0.52 µA, the boosters at 0.25 µA (their offset moves the fold node, which the sinks' 59 µS output conductance turns into current) and M2 at 0.20 µA. Attempts, each recorded above: mirrors of 100/2 (0.73 µA predicted at tt, but sfdr fell to 38.9 dB at ff_hot), sinks of twice the area (phase margin 34 degrees), and a booster pair of 8/2, which is kept and takes the boosters from 0.41 to 0.25 µA. With the booster's 15 µA tails and 4/4 loads (see Fold sink share) the extracted converter gives 0.908 µA (tt), 1.04 µA (ss_cold) and 0.78 µA (ff_hot) in the same command. Fixed by the next entry.
- **Degenerated mirrors and longer sinks bring the spread inside the trim.** The offset bench with 30 samples at ss_cold on the schematic read σ 1.20 µA before this change (commit e757250). Source resistors under the mirrors' main devices divide their Vt mismatch by 1 + gm Rs without a larger gate, so the mirror pole, whose movement with the signal cost sfdr at 100/2, stays where it was. The input device takes 14 parallel res_high_po strips and the output device 15, so the 28 to 30 ratio holds over the resistor corners and each resistor's own mismatch averages over its strips. With 2.0 kΩ strips (l = 85 µm) σ fell to 0.73 µA at ss_cold, but the fold cascode under the mirror's input kept only 32 mV at ss_cold, since the drop at the trough of the sine comes off its drain. Strips of l = 70 µm (about 1.65 kΩ) give it back. Fold sinks of 585/3 in place of 390/2, with the bias master and every NMOS copy built of the same 30/3 fingers, give 2.25 times the area at the same density, and σ read 0.64 µA at ss_cold with the 2.0 kΩ strips. Fix: both, with vcp moved down by one 23 kΩ strip at 5 µA so that the mirrors' main devices keep their drain room. σ reads 0.518, 0.552 and 0.488 µA at tt, ss_cold and ff_hot (offset bench, 30 samples, schematic, the working tree of 2026-12-26 just before commit dc379c6, which wrote each device's strips as one resistor of width 14 or 15), and sfdr at ff_hot 41.81 dB against 41.59 dB before (sfdr bench, schematic, the same working tree and commit e757250).
- **The longer sink took the booster's phase margin again.** The sinks' wider drain put more capacitance on the fold node, and the margin fell to 42.8 degrees at tt (booster bench, schematic, working tree of 2026-12-26 between commits e757250 and dc379c6). A 0.2 pF MIM on each cascode gate gave 69.2 degrees at tt and 66.3 at ff_hot, but it halved the booster's gain at 1 MHz, and the fold sink's share of the signal rose from 0.18% to 0.41% at ff_hot (gm bench, schematic, the same working tree). Fix: 50 fF, which gives 53.6, 56.6 and 49.8 degrees at tt, ss_cold and ff_hot and a share of 0.29% at ff_hot, whose in-phase part is 0.039% (booster and gm benches, schematic, commit dc379c6). The share stays above the plan's 0.2%, as it did at the crossings before.
- **The trim unit fell with the corner through its reference device.** The trim reference was an 8/2 finger against the master's 20/2 fingers, with its drain at the trim diode's level, 0.46 to 1.11 V, against the master's 0.41 to 0.54 V, so its 2 µA read 2.07, 1.91 and 2.19 µA at tt, ss_cold and ff_hot (operating point, schematic, working tree of 2026-12-26 between commits e757250 and dc379c6). Fix: one finger of the master at 5 µA under a cascode whose gate is two diode drops up, so its drain sits at the master's level, and 100 trim diode units in place of 42, for a unit of 50 nA. It reads 4.98, 4.91 and 4.99 µA. At ss_cold the trim diode holds ibias_trim at 0.46 V, below the master's 0.53 V, and the cascode passes it on in triode; that 80 mV costs 1.4%.
- **The start-up bench judged ss_cold too early.** At 5 to 6 µs after the supply ramp VB was still 150 mV above its level at ss_cold, because it charges both batteries through the QFG short, and the fold nodes sat 358 mV from vcn (39 mV and 59 µA outputs in the merged cut). At 19 to 20 µs the fold error is 0.26 mV, VB's shift 335 mV and each output 40.9 µA. Fix: the bench runs 20 µs and judges the last microsecond.

- **Gm·R was centred 3% low, and a replica fold level did not narrow its spread.** The extracted converter read gm_r 0.972, 0.986 and 0.957 at tt, ss_cold and ff_hot, with a fold level made by a PTAT current into a resistor, while the plan asked for an M1 replica so that M1's drain room holds at ff_hot. We swept that resistor first (l = 52, 64, 76, 90 and 110 µm): gm_r went 0.959, 0.957, 0.954, 0.947 and 0.928 at ff_hot and 0.987 to 0.985 at ss_cold (gm bench, extracted converter of commit f5038de). Lowering the fold level toward the sink's floor gains under 0.3% at ff_hot, and ss_cold hardly moves, so the spread comes from M1's output conductance, whose intrinsic gain falls at 125 °C, and from 1 - α (0.79% at ss_cold, 1.40% at ff_hot), not from the fold level. A fold level that held M1's drain room at ss_cold to ff_hot's 0.19 V would sit near 0.59 V there, above the output mirror's input, which is at 0.36 V at the trough of the sine (probe of the node levels, nominal). We built the replica, two M1 fingers at 2.5 µA with their gate at vrefl over a diode of M1 fingers, and tried diode density ratios of 5, 3, 2.5 and 2. Ratio 5 put vcn at 0.182 V at ff_hot and gm_r at 0.952. Ratios 3, 2.5 and 2 gave 0.956, 0.958 and 0.958 at ff_hot, 0.986 at ss_cold, and M1 against the sink kept 34 and 76, 55 and 54, and 58 and 50 mV of headroom at ff_hot (gm and headroom benches, nominal). Fix: ratio 2.5, which splits ff_hot's room evenly, and output mirrors of 30 fingers to 28 in place of 26 to 25, which centre what remains: gm_r 1.001, 1.016 and 0.987 at the corners and 0.984 to 1.011 at the crossings (gm bench, extracted, commit 5067bdc).

- **sfdr fell to 37.7 dB at ff, 1.62 V, -40 °C.** VB was vrefh plus a PTAT shift, which is smallest at -40 °C, so at the fast and cold crossing VB sat at 0.62 V and M2's source-drain voltage fell to 0.146 V at the crest of the sine, against 0.227 V at tt. M2 kept 13 mV of headroom, the converter's H3 read -38.0 dBc and sfdr 37.72 dB, with 40.19 dB at ff, 1.98 V, -40 °C (sfdr and headroom benches at the twelve supply and temperature crossings of tt, ss and ff, converter extracted, commit d8e35a3). CI ran no fast and cold crossing, and ``make crossings`` ran only ff at 125 °C. A uniform rise of VB cannot serve, because the top sources keep only 53 mV at ss_cold: a 20 mV source in series with VB there raised the fundamental by 1.3%, while 50 mV at ff, -40 °C gave 41.7 dB, at tt 42.8 dB and at ff_hot 41.9 dB (scratch copies of the sfdr deck, same commit). The top sources' room falls as M2's VSG rises, and in the kit the lvt PMOS's VSG at M2's density moves by 167 mV between ss and ff at -40 °C while pfet_01v8's moves by 25 mV, and both fall alike with temperature (operating points of single devices). Fix: a current of (VSG(pfet_01v8) - VSG(pfet_01v8_lvt)) / R3 joins the PTAT current in R2, which now returns to vssa, so VB rises with the fast corner and holds at ss_cold. R3 at l = 73 µm lowered VB at ss_cold by 17 mV and raised it by 51 mV at ff, -40 °C, 1.62 V. At l = 70 µm VB moves by -7 mV at ss_cold, +30 mV at tt, -40 °C and +64 mV at ff, -40 °C, M2 keeps 77 mV at that crossing, and sfdr reads 41.27 to 44.84 dB over the twelve crossings, 42.57 dB at ff, 1.62 V, -40 °C (headroom and sfdr benches at the twelve crossings, nominal, working tree of commit beba799).
- **sfdr fell to 37.6 dB at ss, 1.62 V, -40 °C with the resistors and capacitors low.** The threshold term's VB sat at 0.598 V there against 0.638 V with them high, since the PTAT pair's reference current came from the bench current while its other current goes as 1/R, so n UT ln(8 I1 / I2) fell by 9%, and the lvt device's current in the threshold term goes as 1/R too. The lower Rdeg also swings more current through M2. M2 kept 11.4 mV of headroom at the crest while the top sources kept 106 mV, the converter's H3 read -37.5 dBc and sfdr 37.61 dB (the sfdr bench of signoff/passives.toml on commit 9dc3b7e, and the headroom bench at that crossing in a scratch copy of it, nominal). CI and `make crossings` paired ss with the passives high and ff with them low, so no bench ran sfdr with the passives against the transistors. The pair's reference taken as a quarter of R3's current made VB independent of the resistors in its PTAT part, 0.626 V there and 40.77 dB. Half of R3's current less 2.5 µA of the bench current made it grow faster than 1/R, 0.643 V and 42.53 dB, but VB rose by 97 mV at ff, 125 °C, 1.62 V, where the lvt device that fed R2 straight from R3 kept 2.3 mV of headroom. With that device's current passed through an NMOS mirror into the PTAT pair's PMOS mirror, the mirror's error scales all of VB, whose σ at ss_cold grew from 9.4 to 13.3 mV over 30 seeds of aq_bias alone and left the top sources 34.5 mV in one sample of six (scratch copies of commit 9dc3b7e). Fix: that PMOS mirror at 100/4 and 400/4 µm (σ of 6.7 mV). VB now moves by less than 6 mV between the resistor corners and sits at 0.644 V at ss, 1.62 V, -40 °C with them low (operating point of aq_bias, commit 3699ecf), where M2 keeps 52.5 mV and sfdr reads 42.62 dB, and sfdr is at least 41.14 dB at the twenty supply and temperature crossings with the passives as paired and against (`make crossings` on commit 3699ecf).

Fold sink share
---------------

The plan wants the fold sink to take under about 0.2% of the signal at ff_hot. The gm bench reads 0.331% there on the schematic (0.285% tt, 0.266% ss_cold), and the share is about g_sink / (gm_cas (1 + A)) at 1 MHz, with the sink's 50 µS output conductance, the cascode's 0.64 mS and the booster's gain of 22 at 1 MHz in the circuit (gm bench on the schematic with the converter's layout key removed, 2026-12-25).

- **A higher fold level took M1's room before it took the sink's share.** With the fold level's resistor in aq_bias at l = 70 against 64, the fold node rose 14 mV at ff_hot to 0.165 V and the sink's output conductance fell from 50 to 40 µS. Only part of it is the exp(-VDS/UT) term of weak inversion, and the rest, drain-induced barrier lowering at L = 2, falls slowly with VDS. The share read 0.259% at ff_hot, 0.228% at tt and 0.217% at ss_cold, and M1 kept 34 mV of headroom at ff_hot against 47 mV (gm, booster and headroom benches on the schematic, nominal runs, 2026-12-25). A sweep of one sink device at ff_hot puts 0.2% near 0.19 V at the fold node (30 µS), which would leave M1 about 7 mV. Open on this route.
- **Booster loads of 4/4 raised its DC gain and not its gain at 1 MHz.** The booster's dominant pole sits near 0.4 MHz, below the signal, so its gain at 1 MHz is its gm over the capacitance on the cascode gate. With 4/4 loads the DC loop gain rose from 85 to 117 at ff_hot, the share went from 0.331% to 0.333% (its in-phase part from 0.056% to 0.032%) and the phase margin fell from 43.0 to 41.8 degrees through the load mirror's pole (gm and booster benches on the schematic at ff_hot, 2026-12-25). Open on this route.
- **The booster's gain at 1 MHz was too low for the sink's share.** Its gain there is its gm over the capacitance on the cascode gate, 22 at ff_hot with 5 µA tails, so the sink took 0.331%. Fix: 15 µA tails (300/4, 12 fingers), a 1 pF MIM from each tail node to vdda, which holds the tail still above a few MHz so the load mirror's pole leaves the loop, 4/4 loads for the DC gain, and fold cascodes of 100/0.25 with less gate area. The booster's gain at 1 MHz is then 38.7 at ff_hot and the share 0.179% (schematic). On the extracted converter the share reads 0.163% (tt), 0.150% (ss_cold) and 0.194% (ff_hot), the booster's phase margin 54.4, 52.7 and 54.8 degrees against 48.9, 53.1 and 45.6 before, gm_r 0.974, 0.993 and 0.953, and the least headroom over six samples 37.4 mV at ff_hot and 39.1 mV at ss_cold (gm, booster and headroom benches, 2026-12-25). The converter's area grows from 97121 to 122986 µm², since the tails are now the widest device row.

Ladder
------

- **Switch overlap shorted the references.** With a plain inverter for the complement, the vrefh switch turned on before the vrefl switch turned off, so the reference current was 29.8 µA at tt. Fix: break-before-make from an inverter and two cross-coupled NOR gates per bit, 17.1 µA.
- **Code-edge distortion from the resistor units' own capacitance.** Each 20 kΩ unit at w = 2 µm has about 40 fF to substrate, so each bit arrives about 1 ns later than the one above it and a major carry overshoots by about 25 LSB. The two ladders alone give 40.7 dB SFDR at ss_cold. Open. A narrower unit (w = 1 µm gave 52.6 dB) doubles the mismatch, and a 10 kΩ unit doubles the reference current.
- **A transient sweep of all 256 codes took 145 s.** Fix: a DC sweep of the codes, 35 s.

Trim, calibration load and comparator
-------------------------------------

- **The trim bench read nA errors.** With reltol 1e-4, microvolt node errors read as tens of nA through the 1 kΩ loads, and the half step read -51.9 nA. Fix: the trim bench solves with reltol 1e-6 and vntol 1e-9.
- **Trim units copied with m= share one mismatch draw,** which misstates the trim's mismatch. Fix: analog/aq_trim_gen.py types out aq_trim.spice with each of the 42 reference and 64 source units as its own instance. Over six samples at tt the trim bench reads a unit of 45.7 to 48.1 nA and an INL of 0.20 to 0.45 units, where the shared draw had read 0.0015 units.
- **The comparator held its last state.** A NAND set-reset latch loaded the StrongARM outputs unequally depending on the stored state, and the latch kept its old state with 9 mV at its inputs. Fix: inverters, then a NOR set-reset latch.
- **Overdrive recovery failed at ss_cold.** PMOS autozero switches sat at the preamplifier's output level (0.88 V at ss_cold) and were nearly off. Fix: the latch inputs are held at the ibias_comp diode voltage through lvt nfets.
- **Latch offset too large.** With regular nfet latch inputs near 1.65 V one of six ff_hot samples had about 1.1 mV of input-referred offset. Fix: lvt latch inputs at 0.6 to 0.75 V, 0.1 to 0.2 mV on that sample.
- **Autozero too slow.** 0.5 pF band limit and 0.5 pF coupling gave 195 ns, so a saturated decision left up to 2 mV. Fix: 0.25 pF each (100 to 130 ns).
- **Leakage into the legs.** lvt nfets in the transmission gates leaked 5.8 nA into the legs at ff_hot while the pins were served. Fix: regular nfets, 1.4 nA.
- **Gap at the swap.** The first decode left both leg paths open at cal_swap, a 90 mV spike on the converter outputs at ss_cold. Fix: make-before-break decode with AOI gates (49 mV, gone within 2 ns).
- **Leg settling at ss_cold is 502 ns** against the 500 ns swap window, set by 20 kΩ and 4 pF. Fix: the 17 kΩ legs below. In the nominal ss_cold run of the whole-circuit bench (2026-12-25) the chopped difference now settles within 0.1 mV of its value at the latch clock, about 3 nA of offset, 470 ns after the largest swap step (54 mV) and 310 to 370 ns after the last ones.
- **The legs sat at 1.26 to 1.44 V at ss_cold,** the highest leg level over the search in six samples of the whole-circuit bench, against vdda - 0.35 V = 1.27 V. The outputs carry 53 µA there rather than 45 µA, and res_high_po is 11% high, so the output stage was calibrated near its triode edge, 0.2 to 0.5 V above where it runs. Fix: Rcal of 17 kΩ at tt. Over the search the legs now sit at 0.66 to 0.72 V at tt, 0.73 to 0.80 V at ss_cold and 0.60 to 0.64 V at ff_hot, over the nominal run and six samples at each corner (`signoff sim signoff/ashquad.toml top --samples 6` at each corner, 2026-12-25).
- **The ss_cold calibration still failed in one sample of six with the lvt short switch.** Sample 5 ended at code 31 with -0.70 µA. The gates followed VB within 8 to 16 mV at the first decision, but VB itself was still 47 mV above its level. VB comes from a 69 kΩ shift resistor in aq_bias and charges both batteries (about 14 pF at ss_cold) through the switches, a time constant of 1.2 to 1.3 µs, from about 0.86 V after power-up. Node A sat 30 to 50 mV below vdda through the settle phase, and the two gates were 2.2 mV apart at the first decision, which reads as about 0.37 µA. Fix: the settle phase grows from 64 to 256 cycles, so enable to ready is 560 cycles (17.5 µs). At the first decision the gates are now within 1.2 to 1.4 mV (tt), 8.6 to 10.2 mV (ss_cold) and 0.09 to 0.14 mV (ff_hot) of the VB level that the batteries store when the short opens, and at most 0.007, 0.12 and 0.0015 mV from each other, which reads as at most 20 nA (`signoff sim signoff/ashquad.toml top --samples 6` at each corner, 2026-12-25). The tt figures against the stored VB were taken from that run's saved waveforms, since its deck still compared the gates with VB at the decision (0.15 to 0.16 mV). A buffered VB would let the settle phase shrink again.
- **The gates sat 12.2 mV from the stored VB at the first decision at ss_cold.** With the booster's new tails the CI run of commit 0519c34 read 11.3 to 12.2 mV over the six ss_cold samples against the row's 12 mV (qfg_gate_vb), where the earlier converter had read 9.7 to 10.5 mV. VB still fell through the settle phase with a time constant near 2 µs, set by R2 charging both batteries through the short switches, and the new tail capacitors kick the gates higher at power-up (0.93 V against 0.80 V at 4 µs in sample 5). Fix: XMpvb carries four times I2 into R2 made of two w = 1 µm strips in parallel, each like R1, the same shift from half the source resistance, for 10 µA more supply current. At the first decision the gates are then within 1.36 to 1.54 mV of the stored VB at ss_cold and within 0.023 mV of each other, with offset_after at most 0.091 µA (`signoff sim signoff/ashquad.toml top --corner ss_cold --samples 6`, 2026-12-25), and the least headroom over six samples is 39.5 mV at ss_cold and 39.3 mV at ff_hot (headroom bench, same day).
- **The comparator's preamplifier overloaded.** With a few µA of offset the whole tail current steered to one side and each preamplifier output swung 0.65 to 0.8 V. The storage capacitors passed that to the latch inputs, which went to -0.05 V and 1.45 V at ss_cold. Fix: two opposed pfet_01v8_lvt diodes (8/1 µm, each n-well on its source) across the preamplifier outputs. They clamp the difference at about 0.75 V (ss_cold) to 0.55 V (ff_hot), cost 20% of the gain at ff_hot (7.7 against 9.6) and nothing at tt. A clamp at L = 0.5 µm took 43% of the ff_hot gain. The latch inputs now stay within 0.07 to 1.24 V (tt), -0.02 to 1.40 V (ss_cold) and 0.19 to 1.05 V (ff_hot) in the comparator bench (`signoff sim signoff/ashquad.toml comp` at each corner, 2026-12-25), whose input common mode takes the corner's leg level and the legs' range ends of 0.55 V and 1.27 V. At the corner's own leg level and 0.9 and 1.3 times it, the first version of that bench, the lowest was 0.04 V at ss_cold. There a 200 mV overdrive followed by 1 mV of the opposite sign, and one followed by 1 mV of the same sign, are decided right at every corner and common mode (comp_opposite_ok and comp_recover_ok are 1). The 18 mV below vssa at ss_cold is far from forward-biasing the autozero switch's junction. At 0.55 V and ss_cold the preamplifier's tail sits at 31 mV, in triode, and still decides right.
- **The leg case first read a tie as a leak.** The case deck runs the whole circuit twice, with equal legs and with the body of legp 1% long. Its first figure, the change of the offset's magnitude after calibration, read 12.3 nA (tt), 9.1 nA (ss_cold) and 67.9 nA (ff_hot) against 50 nA (`signoff sim signoff/ashquad.toml case_rcal_leg` at each corner, 2026-12-25). In every corner the search ended at code 31 instead of 32. A circuit without mismatch makes the first decision a tie, and at ff_hot the chopped leg difference there is 3.08 µV with equal legs and 2.93 µV with the long one, 0.1 nA of offset, so any change flips it. The two ends then differ by a whole step, +18 nA and -86 nA at ff_hot, because the offset moves by about -34 nA between the calibration and the running sine. Fix: the figure is now the change of the chopped difference at the first decision over Rp + Rn, which is what the search trims to. It reads 0.05 nA (tt), 0.29 nA (ss_cold) and 0.04 nA (ff_hot) against 50 nA, in the same deck rerun at each corner. Since the figure is read at the first decision, the deck now ends at 11 µs and no longer prints the offset after calibration.
- **The MSB case reads twice the per-output figure.** With both units of the true ladder's bit-7 leg 1% long, the differential offset after calibration changes by 111.6 nA (tt), 116.1 nA (ss_cold) and 118.4 nA (ff_hot), once the one-code move of the near tie is taken out (`signoff sim signoff/ashquad.toml case_msb_leg` at each corner, 2026-12-25). The true ladder's output at 128 falls by a quarter of 1% of 0.25 V, 0.62 mV, which the batteries store at release. That is 62 nA on each output and 125 nA between them, less the coupling ratio. The review's 62 nA is the per-output figure. The CI run of the drawn converter read 121.5 nA (tt), 114.8 nA (ss_cold) and 129.8 nA (ff_hot), over the case's band of 100 to 125 nA at ff_hot, because the deck's mean left out the start of its window (see Benches). With the mean on the even grid the case reads 116.0 nA (tt), 116.4 nA (ss_cold) and 117.9 nA (ff_hot), each with the search one code lower in the long run (`signoff sim signoff/ashquad.toml case_msb_leg` at each corner, 2026-12-25).
- **Decision noise above its budget line.** The .noise estimate of converter and comparator noise at a decision (`signoff sim signoff/ashquad.toml noise` at each corner, 2026-12-25) gives 34.9 nA (tt), 28.4 nA (ss_cold) and 47.6 nA (ff_hot) of offset at 3σ, against the plan's 25 nA. At ff_hot the converter's fold sinks make 47% of the noise power at the preamplifier output, and its output mirrors and top sources most of the rest. The calibration load and the comparator add about 2%. The estimate weights the spectrum by the difference of the two samples that a decision compares, 531 ns apart, which gave 47.6 nA where two uncorrelated samples had given 46.6 nA. On the noise bench alone at ff_hot, 8 pF legs gave 38.9 nA, a 0.5 pF band limit in the comparator 40.7 nA, both together 35.2 nA and 16 pF legs 30.8 nA. The current-equivalent noise falls only with the legs' time constant, and the 750 ns autozero and 500 ns crossed windows bound it, since 16 pF would give about 300 ns at ss_cold, where the 54 mV swap step of the second bit would still leave about 4 mV in the sample that the third bit stores. None was taken into the design. Open; a quieter fold sink or a longer search step is the fix. With the measured ff_hot figure in place of its line, the random terms add to 76 nA at 3σ and the whole offset budget to 144 nA against 0.2 µA. The release noise, 19.5 nA (tt), 14.4 nA (ss_cold) and 24.9 nA (ff_hot), meets its 40 nA line.
- **Decision noise weighted as the decision sees it.** The outputs are crossed between autozero and the latch clock, so the converter's noise enters a decision as n(t1) + n(t2), weight 4cos²(πfT) with T = 531 ns, and its flicker counts in full. The entry above weighted it as the comparator's own noise, 4sin²(πfT) from 1 kHz. Weighted from 10 Hz, with the comparator's own noise and the Rcal legs' at 4sin²(πfT), the noise bench reads 41.5 nA (tt), 35.5 nA (ss_cold) and 54.4 nA (ff_hot) at 3σ against 25 nA (`signoff sim signoff/ashquad.toml noise`, commit d65d470, extracted converter). The converter makes 98% of the weighted power. Its fold sinks take 40 to 46%, mostly white noise, which in weak inversion follows their 91.5 µA and not their size; its output mirrors take 20 to 29%, 36 to 56% of it flicker, the boosters' NMOS mirrors about 10% and the top sources 7%. The comparator alone gives 3.3 to 9.1 nA. Without any converter flicker the figure would still read 36.3, 29.3 and 50.0 nA, so degenerated mirrors and longer fold sinks leave at least 38.2, 31.7 and 51.8 nA. On scratch copies of the bench, 16 pF legs with a 65-cycle interval read 30.4 nA at tt and 38.1 nA at ff_hot. Open; the fix must cut the converter's white current noise within the decision's bandwidth: a narrower bandwidth with a longer crossed window, several decisions averaged on the last bits, or quieter fold sinks. With 54.4 nA in place of the 25 nA line, the random terms add to 80 nA at 3σ and the whole offset budget to 148 nA against 0.2 µA.
- **The pins took a spike at ready.** The pin paths closed before the leg paths opened, and the converter outputs, about 0.35 pF each at the legs' 0.6 to 0.8 V, were filled from the pins' 1 pF at 0.9 V. The pins showed -143 µA at tt and -310 µA at ff_hot for about 1 ns (whole-circuit bench, nominal). Fix: the leg capacitors let go on cal_load itself, and the pin paths close only after both leg paths have opened, through slow gate lines, so the converter's own current lifts its outputs toward the pins' level first. Gate lines of 41 and 82 kΩ left a 45 µA overshoot at ss_cold, where the outputs rise past the pins' level before the pins close; 10 and 20 kΩ left -27 µA at ff_hot, where the pins close early; 16 and 31 kΩ read 3.7, 22.1 and -14.8 µA at tt, ss_cold and ff_hot as the excursion beyond zero and the running current (whole-circuit bench, nominal). Those excursions hold for the bench's code at ready only, since the peak at ss_cold does not follow the code (The pins during calibration and at ready).
- **An ss_cold sample ends the search at code 0.** With the merged converter the whole-circuit bench draws new mismatch, and its ss_cold sample 5 starts the search with the legs 70.9 mV apart, about +3.2 µA of offset before trim, beyond the trim's 3 µA. Every decision clears its bit and 0.720 µA is left (extracted, CI run of commit 806cb65). The cause is the spread before trim, σ of about 1 µA at ss_cold against the plan's 0.75 µA. With the output mirrors of 30 fingers to 28 the samples draw their mismatch anew, and every sample of the CI run of commit e199988 ends within 0.062 µA, the largest offset before trim being +1.48 µA (ss_cold). The spread with the draws of commit 3699ecf is within the plan's 0.75 µA at every corner (0.562, 0.618 and 0.503 µA, `make offset-spread` on that commit).

Logic and co-simulation
-----------------------

- **vlnggen names its library after the first argument ending in .v,** so with .sv sources it wrote a hidden file named ".so", and it exits 0 when Verilator fails. Fix: rtl/Makefile renames the library and checks the log and the result.
- **An asynchronous reset held low from time 0 never fires** in Icarus or in d_cosim, since no negedge arrives. Fix: the reset test drives rst_n from X to 0, and the whole-circuit bench releases reset at 1.2 µs after holding it low over several clocks.
- **before is a SystemVerilog keyword,** and Icarus 12 does not support break. Fix: renamed variable, loop condition.

- **enable reached the state machine unsynchronised.** aq_cal fed the enable port straight into the next-state logic, and through it into the state, trim and output registers, while the benches raise enable at no fixed phase of the 32 MHz clock, and the constraints timed it as a clocked input. Fix: a two-register enable synchroniser, cleared by the synchronised reset, drives the state machine, and the constraints treat enable as comp_out (2 ns bound to the first register, no hold check). Enable to ready grows from 560 to 562 cycles, and a drop reaches the controls two cycles later. The logic bench, which now raises and drops enable at twelve phases, reads 0 failures in 337 cases, and the flow 0 violations.

Benches
-------

- **A nested min() of 29 measures made ngspice crawl** in the headroom bench (over 10 minutes for a 2 µs run). Fix: the least margin is kept by comparisons.
- **Param measures failed on their second evaluation.** With .meas cards and a run command in .control, ngspice evaluated the param measures twice and the second pass failed ("insertnumber: fails"). Fix: the whole-circuit bench measures in .control.
- **The drift bench's DC sweeps did not converge at ss_cold.** With gmin at 1e-18 S, 1e-16 S or 1e-15 S every point of the sweep failed Newton, both gmin steppings and source stepping, and fell back to a transient operating point of minutes, so one run did not end within 10 minutes. The comparator's floating latch inputs were reported as a singular node, but holding them did not help. Fix: each sweep runs at gmin 1e-13 S and 2e-13 S, where it converges at every corner, and the measurement takes the currents to zero gmin. At -40 °C the pseudo-resistor's own conductance is near 7e-14 S, so gmin alone would have set the equilibrium.
- **The gates' equilibrium at ss_cold is not resolved.** Over six ss_cold samples of the drift bench the two gates settle up to 3.35 mV apart, 0.495 µA of offset (sample 3), against at most 0.08 µA at tt and 0.15 µA at ff_hot. At -40 °C the pseudo-resistor conducts about 1e-15 S and the short switch about 1e-15 S, so the currents that set the equilibrium are 1e-18 to 1e-16 A, beside a gmin current of 7e-14 A that the sweeps take out with reltol at 1e-4. A pseudo-resistor ten times wider (w = 4.2 µm) read 0.245 µA worst, with one sample whose sweep at twice gmin did not follow the first, and in sweeps at reltol 1e-6 or 1e-7 every point fell back to a transient operating point, so those runs were stopped. Open. The equilibrium takes hours to form at that conductance, and the servo on the gates' differential level that the plan gives would hold it; it is not built.
- **The gates' equilibrium at ff_hot does not follow the pseudo-resistor's swing.** The extracted converter misses offset_equilibrium in one ff_hot sample of six (0.232 µA, sample 2), where the schematic reads at most 0.163 µA (qfg_drift at ff_hot, six samples, schematic, 2026-12-25). Each gate settles 7.8 to 8.3 mV above VB there, with up to 1.0 mV between the two. With bootstrap capacitors of 31 µm (twice the area) the pseudo-resistor's swing fell from 13.6 to 7.2 mV but the gates' common shift only from 7.8 to 7.5 mV and the worst offset rose to 0.171 µA. With the short switches returned to the bootstrapped bias nodes instead of VB the figures did not move (0.162 µA). So the shift is not the rectified swing across the pseudo-resistor or the switch, but a static balance of the leakage on each gate node against its pseudo-resistor, and the pair's spread follows the two pseudo-resistors' mismatch. Neither change was kept. Open.
- **Rows with samples and no corners were sampled at tt only.** signoff samples a row at the typical corner unless the row names its corners, so the CI run of the drawn converter judged headroom, offset_equilibrium and the gate, leg and fundamental rows on six samples at tt and on the nominal runs elsewhere, and the pending line of offset_equilibrium had nothing to hold. Fix: each sampled row of our own names tt, ss_cold and ff_hot.
- **CI took 69 minutes against 30.** The whole-circuit runs spent most of their steps on code edges. With reltol at 1e-4 the charge floor of the truncation error, reltol times chgtol, was 1e-18 C, ten times below ngspice's default, so each code edge of the running phase took about 80 steps of 7 ps, and steps were held to 1 ns between edges. Fix: chgtol 1e-13, which restores the default floor of 1e-17 C, steps of at most 4 ns in the whole-circuit decks, and the leg case ends just after its first decision. On one tt run each (`signoff sim signoff/ashquad.toml BENCH --corner tt`, 2026-12-25) the whole-circuit bench went from 428 s to 167 s of CPU and the sfdr bench from 221 s to 140 s. The figures moved by at most 0.2 nA of offset_after, 0.01 dB of H3 and sfdr, 0.01 mV of headroom, 0.1 nA of offset_equilibrium and 0.02 nA of the leg case, and ripple, offset_before and supply_fall did not move in their printed digits. The MSB case moved from 121.5 nA to 116.0 nA, see the next entry.
- **meas avg leaves out the start of its window.** ngspice's average begins at the first solver point after its from time. The MSB case took its offset that way over 21 to 23 µs, where the differential output is about 17 µA, so with steps of up to 1 ns it could read up to 8.5 nA off, and with steps of 4 ns it read 83.6 nA against 52.5 nA for the same run on an even grid (tt). Fix: the case takes the mean over the 2048 points of an even grid from 21 µs, as the whole-circuit bench does. The equal run then reads 52.58 nA, the whole-circuit bench's own figure, and the case 116.0 nA at tt.
- **CI still took 49 minutes, and this machine needed more than twice the CPU for the same runs.** Magic writes each finger of the drawn converter as its own device, so the benches simulated aq_vi as 424 transistors where the schematic has 36. The sfdr, headroom and supply-fall decks gave no maximum step, so ngspice held every step to their 1 ns print step, and the whole-circuit, sfdr and supply-fall decks ran two to four periods of the sine where one whole period serves. This machine (8 cores of 2.0 GHz) is also slower: in a CI run of commit 202ca18 the whole-circuit runs took about 750 s of CPU each, so the 21 of them alone would take about the 297 CPU-minutes that the whole CI run of commit 0519c34 used on the machine of the earlier runs. Fix: `make layout` extracts the converter and writes it with the fingers of each transistor merged into one multi-finger device (layout/merge_fingers.py), which signoff checks against the schematic; maximum steps of 4 ns (sfdr, headroom, supply_fall) and 10 ns (whole-circuit bench, both cases, offset); one period from 20 µs in the whole-circuit bench and the MSB case, from 2 µs in sfdr and from 3 µs in supply_fall; qfg_drift measures its test charge from 3.1 µs and ends at 4.1 µs. On one tt run each (`signoff sim`, eight runs side by side) the whole-circuit bench went from 465 s of CPU (merged, 23 µs) to 246 s, sfdr from 421 s to 137 s, supply_fall from 370 s to 171 s, headroom from 212 s to 143 s, qfg_drift from 377 s to 238 s and offset from 38 s to 27 s, while a 4 µs piece of the whole-circuit run went from 38.6 s to 26.5 s by the merge alone. The figures moved by at most 0.2 nA of offset_after, 0.05 mV of the leg levels, 0.01 dB of sfdr and supply_fall, 0.08 mV of headroom and 0.5% of qfg_drift's sensitivity; offset_before did not move in its printed digits. The comparator bench keeps its 0.1 ns step, because at 0.5 ns its delay read 2.6 ns against 3.0 ns. The merged devices take the kit's multi-finger form, as the schematic does, and the kit scales its corner shift of the threshold by a device's whole width, so at ss_cold and ff_hot a merged device carries 0.2 to 0.35% more or less current than its fingers at equal bias (one device of 150/1 µm against ten of 15/1 µm). gm_r read the same in four digits at all three corners with the fingers copied by m instead. The CI runs that followed took 32 to 39 minutes here, 34 minutes on commit ccb709f, see the next entry.
- **CI still took 34 minutes.** In the CI run of commit 4b33ca2 the whole-circuit runs took 86 CPU-minutes, qfg_drift 70, headroom 37 and the comparator bench 12, with the eight cores slowing each other's runs by about two thirds, and the build, the drawn converter's sign-off and the rest ran one after the other. Profiling one whole-circuit run at tt showed 14 s of netlist expansion, 42 s for the search and 50 s for the 1.8 µs after 19.2 µs, where each code edge takes about 75 solver points. A tighter trtol left the points as they were, and KLU saved 5%. Fix, taken bench by bench:

  - The decks of the converter (sfdr, headroom, supply_fall) open the QFG short at 0.4 µs and measure from 1.1 µs after it, sfdr and headroom from 1.5 µs, supply_fall from 2 µs after a fall from 0.6 to 1.6 µs. Measured 0.6 µs after the opening, sfdr read 35.96 dB at tt, and 1.1 µs after it 41.93 dB as before. Headroom moved by 0.15 mV and supply_fall not at all.
  - The whole-circuit bench and the MSB case take their period from 19.5 µs, half a microsecond after ready. On the saved waves of the CI run of commit 4b33ca2 the offsets moved by at most 10 nA (ff_hot, where the gates' equilibrium keeps drifting) and the fundamentals by 0.03 µA.
  - qfg_drift sweeps in steps of 3 mV, which read within 3 nA of offset of steps of 2 mV, and its transient starts with the short closed, opens it at 0.4 µs and measures from 1.5 µs. The ss_cold sensitivities rose by 1.4% and sample 4 read 0.417 µA against 0.404 µA (`signoff sim` at tt with three samples and at ss_cold with five).
  - The comparator bench reads its decisions and swings with steps of at most 1 ns and its delay and supply current in a second run over four cycles with 0.1 ns steps. At tt the delay, 3.018 ns, and every decision stayed, and the supply current moved from 15.492 to 15.499 µA.
  - Headroom solves at ngspice's default reltol of 1e-3, since its margins are read in millivolts. A tt run took 60 s against 84 s and moved by 0.25 mV.
  - `make test` builds, tests and draws side by side, runs the two sign-off runs side by side, and the longest project rows come first so that short runs fill the cores at the end.

  The CI run of commit 2c66281 took 24 minutes and 178 CPU-minutes (`.ci/run` in a clean clone with an empty HOME).
- **Two benches gave no value in the CI run of commit a281cd8.** The headroom generator copies the sfdr deck's circuit and dropped only its analysis lines, so the `set num_threads=1` newly added to the sfdr deck's control block landed in the circuit, where ngspice read it as an unknown device, and all 18 headroom runs stopped. The flow bench refused its run folder, since it kept ORFS out of the whole checkout and signoff's run folders lie under build/. Fix: the generator drops that line too and writes its own in the control block, and the flow bench accepts any folder under build/ or outside the checkout. Both benches then ran at tt through `signoff sim` (headroom 52.8 and 58.9 mV in two samples, every flow row met).
- **Two CI runs of one netlist gave different figures.** Between the CI runs of commits 806cb65 and e203b64, which simulate the same circuit, the MSB case at ff_hot moved from 127.0 to 128.1 nA, the leg case at tt from 0.069 to 0.068 nA and offset_equilibrium at ss_cold sample 4 from 0.404 to 0.402 µA. Magic writes the wiring capacitors in another order on each run, with a few values changed in their sixth digit, and ngspice's solution follows the order of its elements at that level. The mismatch draws did not change, since the devices keep their order. Fix: layout/merge_fingers.py writes the capacitors sorted by their nets and rounded to four digits, and three extractions in a row gave the same netlist.

- **No row judged start-up.** The start-up bench printed figures that no row named, so signoff never ran it. Fix: rows on the fold nodes, the boosters' output branches, VB, the gates and each output's DC current, after a 1 µs and a 100 µs supply ramp, at every corner.
- **The converter waits for its PMOS bias line after a fast ramp.** The line rises with vdda through the top sources' and booster tails' gates, and only the master's 10 µA pulls it down. At ss_cold the converter stays off until about 3.5 µs and VB overshoots to 0.73 V. The fast start-up bench judges 19 to 20 µs, and the settle phase covers it.
- **Calibration on a rising supply below about 1.2 V ends at code 0.** With a 100 µs ramp and enable raised at 50 µs (0.9 V) the search ran at 1.07 to 1.21 V, where the QFG short, driven from the rising logic supply, could not tie the gates to VB. The batteries stored 0.45 V between them and 13.5 µA remained (whole-circuit bench at tt, nominal, a run of the slow-ramp deck with enable moved). With enable at 80 µs (1.44 V) the search ends at code 32 with 0.047 µA. Open: the datasheet requires enable only once both supplies are within 1.62 to 1.98 V; a supply-good input to the logic would remove the requirement.
- **The code stream ended at 24 µs.** A later power-up would have held the last code. Fix: 104 periods, enough for the slow power-up record.
- **`make blocks` stopped on the cosim deck.** Once the block benches that feed no row moved to benches/records/records.toml with a target of their own, signoff refused the cosim deck at the named corners, since it holds the logic and its buffers alone and never uses the corner's vdd. Fix: a row on its final code (63 with comp_out held low) whose reason says that the deck has no analog supply; the four block benches then ran at the three corners.
- **`make sim` failed in a clean clone,** since the extracted converter it simulates is built by `make layout`, and a cut or garbled code stream showed only as a missed figure, because d_source takes a short file without a word. Fix: `make sim` builds the layout and checks the streams first, and `benches/codes.py check` stops with the file's name and line.
- **A vector made before a noise run was gone after it.** The reworked noise bench first took the storage kT/C with `let` before the noise run and wrote it to its file after, when ngspice had moved on to the noise plots, so the run stopped on "no such variable" and gave no figure. Fix: the value is kept in a `set` variable, as the gain already was.

Settled offset
--------------

Figures in this section are from the settled bench with the converter extracted (`signoff sim signoff/ashquad.toml settled --samples 6` at each corner, commit f96ab20, 2026-12-26) unless an entry says otherwise.

- **The drift bench forced the bias node through 1 MΩ against its 2.8 MΩ Rb.** The sweep that was to leave only the gate's other paths forced the pseudo-resistor's bias node with the gate through 1 MΩ, so the node reached only about 73% of the gate's offset (the gmin current of that sweep followed 1.27 times the gate's level), and the pseudo-resistor carried about a quarter of the sweep. Its rectified current then read as a static current of the other paths, which the equilibrium balanced against the full ±0.15 V swing of the gate. That was the common shift of 7.8 to 8.3 mV at ff_hot recorded above as a static balance of leakage, and most of qfg_drift's 0.15 µA there. Fix: the node's link is 1 Ω in that sweep, and the pseudo-resistor's share at the microvolts that the gate's 1 MΩ ammeter drops is taken off with its conductance from its own curve. On the same transient waves of ff_hot samples 1 and 6 the old link gives each gate 8.3 to 9.1 mV and -0.018 and -0.141 µA of offset, the new one 3.75 and 3.98 mV of common shift and -0.023 and +0.029 µA.
- **The settled bench's transient started from the last DC sweep.** The sweeps run first, since a DC sweep after a transient with the logic fails. The transient's operating point then started from the last sweep's solution, and ss_cold sample 1 ended its search at code 63 with 3.53 µA after calibration when the last sweep was at gmin 1e-13 S, where the same sample ends at code 24 with 0.021 µA after a last sweep at 6e-14 S. The comparator had started in another state. Fix: `reset` before the transient, which keeps the sample's mismatch. Every sample now ends at the whole-circuit bench's trim code, and offset_after agrees with that bench within 1.3 nA at ss_cold and 0.3 nA at ff_hot (whole-circuit bench, six samples at each, on the same circuit at commit e757250).
- **One run lost a trim bit in the co-simulation.** In an ss_cold run of the settled bench before the fix above, sample 5 ended at code 35 with -0.262 µA after calibration, where the whole-circuit bench ends at 38 with 0.025 µA. The converter's trim2 line never rose at 14.08 µs, while in a rerun of the same deck the logic's own trim2_d node rose there (eprint) and the run ended at 38. Runs of that one deck took 9140, 9150, 9156 or 9165 time points depending on the environment they ran in (the shell, `env -i`, signoff, and a co-simulation library rebuilt with a Verilator shim that keeps its context, which ngspice's shim frees at the end of Cosim_setup). d_cosim cannot abandon a time step that ngspice rejects, as ngspice's own comment on the model says, and every whole-circuit run prints "XSPICE time is behind vtime" 40 to 67 times. Fix: the settled bench checks each of the six decisions against the converter's trim lines (benches/measure/search.py) and fails a run in which a line did not follow its decision. Open: the whole-circuit bench and the cases have no such check, and the cause in ngspice is not found.
- **The gates' equilibrium at ss_cold is still not resolved.** With the force above and the gmin current of each sweep taken to zero gmin point by point, the equilibrium's offset at ss_cold moves with the sweeps' gmin and with nothing else. On the transient waves of sample 6 it reads +0.203, +0.207 and +0.217 µA at gmin 1e-13 S with reltol 1e-4, reltol 1e-5, and abstol 1e-20; -0.247 and -0.242 µA at 5e-14 S with reltol 1e-4 and 5e-5; +0.152 and +0.140 µA at 3e-14 S with reltol 1e-4 and 3e-5; +0.061 and +0.059 µA at 2e-14 and 1e-14 S, where most points fell back to transient operating points. The gates' links at 1 GΩ instead of 1 MΩ read +0.269, -0.263 and +0.167 µA at the first three gmins. Sample 3 reads -0.267 µA at 1e-13 S, +0.198 µA at 5e-14 S and -0.189 µA at 3e-14 S. The current of the gate's other paths at VB, taken to zero gmin, is +1.7e-18 A at 1e-13 S, -1.6e-18 A at 5e-14 S, +1.2e-18 A at 3e-14 S and +0.5e-18 A below, alike in every sample, so it is the solver's and not the devices'. The pseudo-resistors conduct 8e-18 to 6e-17 A at 10 mV, so a gate with a weak one moves by millivolts against it. Since the figure is not monotonic in gmin, no fit to zero gmin exists. At gmin 1e-14 S with reltol 1e-5 the sweeps do not converge, and at 3e-14 S with reltol 3e-5 one point of sample 4 fell back to a transient operating point with VB at 0.31 V. Fix in the bench: the sweeps run at 1e-13 S with the run's reltol and at 5e-14 S with half of it, and the printed magnitudes carry the offset's spread between the two, so over six samples offset_settled reads 0.016 to 0.724 µA as a bound, four above 0.2 µA. A point whose change with gmin leaves the junctions' fit by more than a tenth of its current, as in sample 4, fails the run. Open.
- **Pseudo-resistors ten times wider did not resolve ss_cold.** A stronger pseudo-resistor should hold each gate closer against the sweeps' unresolved current. With both at w = 4.2 µm (schematic, the QFG section only) the offset's spread between the two sweep settings over six ss_cold samples read 0.005 to 0.157 µA, against 0.007 to 0.164 µA for the same samples with w = 0.42 µm, and the bound on offset_settled 0.083 to 0.275 µA against 0.027 to 0.215 µA (`signoff sim signoff/ashquad.toml settled --corner ss_cold --samples 6 --schematic`, commit f96ab20 with and without the change). At ff_hot the bench could not measure it: through its 1 MΩ link the gate sweep drives the wider pseudo-resistor only to about -0.1 V, short of the range the equilibrium search needs, and one sample fell back to a transient operating point with VB 2.7 mV off. The change was not kept, and the drawn converter was not touched.
- **A sweep of the settled bench did not converge at ss_cold.** With the mismatch that the new devices of aq_bias draw in commit 3699ecf, sample 2's sweep at gmin 5e-14 S did not converge (at point 45 of its first sweep the current changed with gmin by 1.47e4 of itself off the junctions' fit), and the run gave no value (CI run of commit 3699ecf). The cause is the one of the entries above: at -40 °C the currents that set the gates' equilibrium lie at the sweeps' resolution. No fix yet; offset_settled and offset_equilibrium stay pending with five samples at ss_cold.

Real-number model
-----------------

Figures in this section are from the model bench with the converter extracted, nominal devices, unless they say otherwise.

- **A `>` in an ngspice `let` line is a redirection.** The comparator deck of the model bench first wrote `let decided = out > vmid`, which ngspice ran as `let decided = out` with its output sent to a file named vmid, so the decision sense read as reversed at tt and the bench stopped. Fix: `gt` in `let` lines, while `if` lines keep `>`.
- **A planted comparator slip stopped the model bench instead of failing a row.** The bench first checked the decision sense at ±3 mV. With the storage capacitors typed 1.1 × 1.1 µm the comparator decided low at both, which stopped the run, and signoff counts a crash as no catch. Fix: decisions at ±10 mV place the trip point, a trip point beyond them is taken at 10 mV (comp_offset_resolved = 0 marks it), and only a reversed sense stops the run. That slip then read comp_step_share 1.80 at tt but 0.83 at ss_cold and 0.36 at ff_hot, where its trip point stayed within 2.6 mV, so the planted slip is a latch input device typed 1.2 µm wide for 12 µm, whose offset lies beyond 10 mV at every corner (comp_step_share 3.04, 2.90 and 3.38 against 0.055, 0.040 and 0.094).
- **Gm's low-frequency shelf read 0.5% low at ff_hot.** The shelf was first read from the AC sweep at the geometric middle of the gates' corner and the bootstrap's, 7.3 kHz at ff_hot, where the corner of the bench's 1 GOhm hold with the leaky gates (660 Hz) still took 0.4%. Fix: the model's own form of Gm over frequency is solved for the shelf at that point. The shelf then lies 0.5% above Gm at 1 MHz at ff_hot and 0.2% at tt and ss_cold, and the model's MSB case at ff_hot went from 125.3 to 125.7 nA.
- **The MSB case takes a moved code out at the plan's 95.2 nA.** tests/cases/msb_leg_long.sp subtracts 95.2 nA for each code that the long leg moves, while the trim block gives two units of 98.2, 90.6 and 104.2 nA at tt, ss_cold and ff_hot. At tt and ss_cold the transistors' code moves from 32 to 31, so their case figure carries 3.0 and 4.6 nA of that difference, which is most of the model's 2.3 and -5.5 nA against them there. The model takes out its own two units. Open (msb_case_step in signoff/pending).
- **The trim span is short at ss_cold.** The model bench measures a trim unit of 49.1, 45.3 and 52.1 nA at tt, ss_cold and ff_hot at the pins, so 63 units span ±2.85 µA at ss_cold against the specification's ±3 µA. Open (trim_span in signoff/pending).
- **The logic bench took 183 s.** The model first updated 1024 times per µs. Fix: one update per clock cycle, which is exact because the model's states move only between input changes. The run takes 9 s with the same figures (Icarus, model).
- **The ramp record read the high-pass as INL at ff_hot.** With highpass_hz at 649 Hz each code left part of its level for the next, giving 2.23 LSB of INL and 0.20 LSB of DNL at code 1 (model, ff_hot parameters). Fix: the opposite code comes first for as long. It now reads 1.19 LSB and 0.048 LSB, which is the model's cubic term alone, over the record's own 1 LSB mark. The ff_hot parameters of the CI run of commit 3699ecf read 0.64 LSB (`make linearity`).

Calibration logic flow
----------------------

- **The comparator input left a port unclocked.** With only a 2 ns maximum delay and a hold false path on comp_out, OpenSTA's check_setup reported the port without an input delay and the first synchroniser register's D pin as an unconstrained endpoint, although the bound timed the path (1.29 ns of slack at the slow corner). Fix: comp_out gets an input delay of 0 on clk for the timer alone, the bound and the false path replace both of its checks, and the flow bench fails on any warning in its timing sessions.
- **rst_n was timed as a clocked input.** aq_cal had no reset synchroniser, so the flow's constraints had to assume that rst_n is released on the clock outside the block, while the whole-circuit bench releases it at 1.2 µs with no tie to the clock. Fix: a two-register reset synchroniser in aq_cal, which rst_n clears at once and which releases the other registers on the clock; the constraints now give rst_n no timed path. The flow bench at tt then read every row met (hold slack 0.33 ns slow and 0.10 ns fast), the logic bench 0 failures with ready 562 cycles after a reset released with enable high, and the whole-circuit bench at tt the same figures as before.

Layout
------

Figures in this section are from the extracted converter (capacitance only) unless they say otherwise.

- **The capacitors sat on the top sources after the mirrors shrank.** The script placed the batteries, bootstrap capacitors and input filters from the left edge of the first mirror row. With the mirrors at 2/1 µm per finger that row is 37 µm wide against 44 µm for the top sources and 48 µm for the booster tails, so the MIM plates landed on their M3 trunks, and LVS found vbp, vdda and vssa shorted. Fix: the core's edge is the widest device row of side a.
- **Metal1 spacing on the 2 µm mirror strips.** The well tie (0.6 µm tall) and the vdda strap's via pad on strip 0 came within 0.12 µm of each other, so both decks flagged met1.2. Fix: a 0.4 µm well tie on the mirror rows.
- **LVS refuses the schematic's estimated wire loads.** The fourteen Cwire capacitors of the converter netlist are ideal elements, which can't be drawn, so `signoff run` on the analog configuration fails lvs while they stand. Fix: the drawn block lost them, since its extracted netlist carries its wiring, and lvs passes.
- **Benches that found converter devices by name failed on the extracted converter** (fixed, see Benches on the extracted converter). The extracted netlist keeps the net names but numbers the devices, finger by finger. The gm bench sums `@r.xvi.xrdega.rhead[resistance]` and the like for its replica ratio and reads the fold sink's gds and cdd from `@m.xvi.xmsinka...`, the headroom bench saves `@m.xanalog.xvi.xmtopa...[vds]` for every device, the loop-gain bench looks for the batteries xcbata and xcbatb, and the booster bench for xmbfa. At tt each of the four runs gave no value. A device found by its terminals (the MIM from ga to xb, the pfet with its gate on fa and its drain on cga) serves both netlists. gm_r was measured on the extracted converter with those lines left out of a copy of its deck, and the loop-gain and booster figures with copies of their scripts that find the batteries, the booster inputs and the bootstrap capacitors by their terminals (and move the extracted plate-to-plate coupling with each battery).
- **Rdeg halves drawn as two parallel 1 µm strips are not the replica.** Each half is two interdigitated w = 1 µm strips, which LVS merges into w = 2 µm, but each strip carries its own heads, so the drawn Rdeg simulates 0.17% below one w = 2 µm strip a half (tt, from a plain deck on the kit's model). Fix: the schematic and the gm bench's replica carry two parallel w = 1 µm strips a half, as drawn, and the replica ratio reads 1 on the extracted converter.
- **The bootstrap resistors extract as the kit's 0.35 µm device.** Magic reads each 0.35 µm snake as one sky130_fd_pr__res_high_po_0p35 of l = 2502 µm, whose model has its own sheet and contact resistance, while the schematic has five generic res_high_po of w = 0.35 µm. LVS does not compare resistor bodies, so the two pass as one, but at tt the drawn Rb is 2.78 MΩ against 2.43 MΩ, 14% high (plain deck on the kit's models). Fix: the schematic names the drawn device, one res_high_po_0p35 of l = 2502 µm a side, so schematic runs see the 2.8 MΩ that the extracted converter has. The bootstrap branch then takes R/(2 Rb) = 0.18% of the signal at tt, and its corner sits near 60 kHz.
- **The input capacitance bench left the converter's source nodes to leakage.** With every bias at its off rail, nodes a and b floated to a level set by junction and channel leakage. In the drawn block, whose M2 dummies carry large source junctions on a and b, that level was 0.98 V at ss_cold against 0.52 V in the schematic, which turned M1 on and read 2.18 pF against 1.69 pF. Fix: the bench holds a and b at the inputs' level through 1 kΩ, so M1 stays off. With M1 at 225/1.5 µm the row then reads 1.71 pF (tt), 1.90 pF (ss_cold) and 1.65 pF (ff_hot) extracted against 1.7 pF, and 1.60, 1.80 and 1.55 pF on the schematic. Open.
- **The extraction gives the two sides different junctions on xa and xb.** Each finger gets its own share of drain and source area, and the rest of a net's diffusion, 87 µm² and 612 µm of edge on xa and on xb, goes to one device. On side a that device is an M1 dummy, whose well is xa, so the junction is shorted; on side b it is an M2 dummy in well b, so xb carries about 0.1 pF of junction that xa lacks. The totals per net are equal on both sides, but the extracted converter shows H2 of -77 dBc (tt) against -108 dBc on the schematic. Open; it does not bind, since H3 sets sfdr.
- **Half the fold cascode's fingers had open gates at L = 0.25 µm.** At that length the kit's generator contacts the fingers' gates at the top and the bottom of the diffusion in turn, so the one gate row on top joined five of the ten fingers of each cascode. LVS found 16 lvt nfets in the layout against 6 in the schematic, and five floating gates a side. Fix: a second gate row on the bottom contacts, on the same cg trunk. The booster loads' vssa bar, which ran at the height of that row, moves below the cascodes.
- **The tail capacitors' bottom plates floated.** The vdda trunk that carries on down to them began at the row's centre, 2.5 µm below the end of the trunk it extends, which stops at the tail's vdda strap. LVS found port vdda without its two MIM bottom plates. Fix: the extension begins at the strap's row.
- **The planted layout slip no longer reaches the whole circuit.** With the project's own extraction (the merged fingers) signoff first checks that netlist against the schematic, and under the slip that wires each battery to its own side it reports "nets wired differently: ga, gb" and gives no value in function_typical, which counts as an error and not as a caught fault. A strip length typed wrong (Rdeg at 24.6 µm) fails the same check, since the check compares resistor sizes too. The slip is caught by lvs:aq_vi in the converter's own configuration, so it stands only there now.
- **Metal2 spacing on the degenerated mirror's tracks.** With their sources apart, each mirror row carries four M2 tracks (sqa, qa, sma, pa) on its 2 µm strips, 0.53 µm apart. Drawn 0.4 µm wide like the other straps, the top track came within 0.125 µm of the gate row's bar and the middle tracks within 0.13 µm of the via2 pads on their neighbours, so both decks flagged m2.2. Fix: tracks 0.36 µm wide, as wide as the via1 pads, which leaves 0.15 µm beside a via2 pad and 0.145 µm under the gate bar.
- **The 29.25 µm sink fingers broke Magic's latch-up rule.** At 585/3 µm in 20 fingers a finger is 29.25 µm wide, so the middle of each source and drain strip lies 15.3 µm from the nearest contact of its guard ring's top and bottom sides, past the 15 µm of LU.2 (22 places in Magic's full rules; the kit's KLayout deck passed). Fix: each sink row is three groups of 6, 8 and 6 fingers whose guard rings share their sides, so the side taps reach every strip. The fingers keep their order and their a and b drains, and the row grows from 67.4 to 70.0 µm.

Benches on the extracted converter
----------------------------------

- **Four benches found converter devices by their instance names.** The extracted aq_vi keeps the net names but numbers its devices finger by finger, so the gm, headroom, loop-gain and booster benches gave no value on it. Fix: the devices are found by their terminals. A battery is the MIM from ga to xb (gb to xa), its pseudo-resistor the pfet with its gate and one end on that gate, a booster input the pfet with its gate on fa and one end on cga, a bootstrap capacitor the MIM from pba to xb (pbb to xa). Every finger is moved, with one test source a loop, and the extracted coupling between the two plates' wiring moves with its capacitor, since it is part of the same branch. Extraction may write drain and source the other way round, so a channel matches in either order.
- **A save in a sourced ngspice script is dropped.** The headroom bench writes its saves and measures at run time from the circuit's listing and sources them. With the saves in one script and `run` in the deck, ngspice saved every node and no device parameter, read each unsaved probe as one value at the last point, and measured 0 V for every device (schematic, tt). Fix: the run script holds the saves and the run, and a margin shorter than two points stops the run with an error.
- **The gm bench's replica ratio and fold sink share read devices by name.** Rdeg's resistance came from `@r.xvi.xrdega.rhead[resistance]` and the like, and the sink share from the gds and cdd of xmsinka, and a deck is not handed the netlist. Fix: as in the headroom bench, the deck writes its listing, finds Rdeg's strips (the res_high_po from a to rmid and from rmid to b, in parallel) and the sink's fingers (gate on vbn, channel from fa to vssa) by their terminals, and sources the sums. On the extracted converter the replica ratio reads 1.0017 at tt, the drawn parallel strips' 0.17%, against 1 on the schematic.
