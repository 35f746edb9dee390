#!/usr/bin/env python3
"""The settled offset in each sample: the offset after calibration plus the QFG gates' move to their equilibrium under the full-scale sine, from one run."""
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from decks import simulate  # noqa: E402
from measure import equilibrium, search, spectrum  # noqa: E402

FREQUENCY = 1e6
BEFORE = 19.5e-6  # one whole period half a microsecond after ready, where the whole-circuit bench reads offset_after
AFTER = 20.6e-6  # one whole period after the test charge
NODES = {"$NODE_A": "pba", "$NODE_B": "pbb"}  # each pseudo-resistor's bias node inside aq_vi
TEST_SHIFT = 0.5e-3  # least gate movement that the test charge must make
# Sweep settings, gmin and reltol as a share of the run's own, lowered together from where the earlier drift bench
# swept; the last gives the figures, and the spread of the equilibrium's offset over the settings is the
# resolution. At 3e-14 S and 3e-5 one ss_cold sample of six fell into a state with VB at vrefh at one point.
SETTINGS = {"coarse": (1e-13, 1.0), "fine": (5e-14, 0.5)}
SWEEPS = ("gate", "other", "gate_twice", "other_twice")


def header_reltol():
    found = re.findall(r"reltol=(\S+)", Path(os.environ["SIGNOFF_HEADER"]).read_text())
    if not found:
        raise SystemExit("the header sets no reltol")
    return float(found[-1])


def window(time, signal, start):
    return spectrum.whole_periods(time, signal, FREQUENCY, start, 1)


def gate_offsets(folder, name, gmin, waves):
    """Each gate's equilibrium shift and pseudo-resistor swing from the four sweeps of one setting."""
    read = {sweep: spectrum.read_columns(folder / f"settled_{sweep}_{name}.txt", 7) for sweep in SWEEPS}
    offset = read["gate"][0]
    if not all(np.array_equal(offset, sweep) for sweep, _ in read.values()):
        raise spectrum.MeasureError(f"the sweeps of the {name} setting ran on different points")
    results, fits = [], []
    for gate, (wave_gate, wave_node) in enumerate((waves[0:2], waves[2:4])):
        # columns: gate a, node a, current a, gate b, node b, current b, VB
        levels = {sweep: (columns[3 * gate], columns[3 * gate + 1], columns[3 * gate + 2], columns[6])
                  for sweep, (_, columns) in read.items()}
        (gate_current, other_current), fit = equilibrium.gmin_free(gmin, [
            (levels[sweep][:3], levels[f"{sweep}_twice"][:3]) for sweep in ("gate", "other")])
        curve, other = equilibrium.gate_curves(
            [levels["gate"][index] for index in (0, 1, 3)], [levels["other"][index] for index in (0, 1, 3)],
            gate_current, other_current)
        results.append(equilibrium.gate_shift(wave_gate, wave_node, waves[4], curve, other))
        fits.append(fit)
    return results, fits


def measure(folder, gmins):
    time, columns = spectrum.read_columns(folder / "settled_wave.txt", 7)
    gate_a, node_a, gate_b, node_b, vb, positive, negative = columns
    difference = positive - negative

    # CALIBRATION
    logic_time, (ready, _short, clock, decision, *bits) = spectrum.read_columns(folder / "settled_logic.txt", 10)
    threshold = 0.5 * float(np.max(ready))
    code = search.trim_code(logic_time, clock, decision, bits, threshold)
    if np.interp(BEFORE, logic_time, ready) < threshold:
        raise spectrum.MeasureError(f"ready is low at {BEFORE * 1e6:g} us")
    offset_after = spectrum.mean(window(time, difference, BEFORE))

    # OFFSET PER MV BETWEEN THE GATES
    moved = [spectrum.mean(window(time, gate, AFTER)) - spectrum.mean(window(time, gate, BEFORE)) for gate in (gate_a, gate_b)]
    if moved[0] < TEST_SHIFT or moved[1] > -TEST_SHIFT:
        raise spectrum.MeasureError(f"the test charge moved the gates by {moved[0] * 1e3:.3f} and {moved[1] * 1e3:.3f} mV")
    sensitivity = (spectrum.mean(window(time, difference, AFTER)) - offset_after) / (moved[0] - moved[1])

    # EQUILIBRIUM OF EACH GATE
    waves = [window(time, signal, BEFORE) for signal in (gate_a, node_a, gate_b, node_b, vb)]
    shifts, fits, drift = {}, {}, {}
    for name, gmin in gmins.items():
        shifts[name], fits[name] = gate_offsets(folder, name, gmin, waves)
        drift[name] = sensitivity * (shifts[name][0][0] - shifts[name][1][0])
    names = list(gmins)
    (shift_a, swing_a), (shift_b, swing_b) = shifts[names[-1]]
    resolution = max(drift.values()) - min(drift.values())
    settled = offset_after + drift[names[-1]]

    print(f"trim_code = {code}")
    print(f"offset_after_signed_ua = {offset_after * 1e6:.5g}")
    print(f"offset_after_ua = {abs(offset_after) * 1e6:.5g}")
    print(f"gate_shift_a_mv = {shift_a * 1e3:.4g}")
    print(f"gate_shift_b_mv = {shift_b * 1e3:.4g}")
    print(f"gate_common_mv = {0.5 * (shift_a + shift_b) * 1e3:.4g}")
    print(f"gate_pair_mv = {abs(shift_a - shift_b) * 1e3:.4g}")
    print(f"pseudo_resistor_swing_mv = {max(swing_a, swing_b) * 1e3:.4g}")
    print(f"sensitivity_na_per_mv = {sensitivity * 1e6:.4g}")
    # gmin's share of each gate's current per volt of the gate and of its bias node; the two junctions at the gate,
    # one of them to the bias node, read near 2 and -1 where the devices' own currents are small, at tt and ss_cold
    for gate, fit in zip("ab", fits[names[-1]]):
        print(f"gmin_gate_junctions_{gate} = {fit[0]:.4g}")
        print(f"gmin_node_junctions_{gate} = {fit[1]:.4g}")
    for name in names:
        print(f"offset_equilibrium_{name}_signed_ua = {drift[name] * 1e6:.4g}")
    print(f"resolution_ua = {resolution * 1e6:.3g}")
    # The magnitudes carry the spread over the settings, so a figure that the sweeps do not resolve cannot pass.
    print(f"offset_equilibrium_signed_ua = {drift[names[-1]] * 1e6:.4g}")
    print(f"offset_equilibrium_ua = {(abs(drift[names[-1]]) + resolution) * 1e6:.4g}")
    print(f"offset_settled_signed_ua = {settled * 1e6:.4g}")
    print(f"offset_settled_ua = {(abs(settled) + resolution) * 1e6:.4g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    reltol = header_reltol()
    values = {**NODES, "$VDD": os.environ["SIGNOFF_VDD"], "$NAMES": " ".join(SETTINGS),
              "$GMINS": " ".join(f"{gmin:g}" for gmin, _ in SETTINGS.values()),
              "$RELTOLS": " ".join(f"{reltol * share:g}" for _, share in SETTINGS.values()), "$RELTOL": f"{reltol:g}"}
    simulate(folder, "settled", values)
    measure(folder, {name: gmin for name, (gmin, _) in SETTINGS.items()})
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.4g}")


if __name__ == "__main__":
    main()
