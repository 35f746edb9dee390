#!/usr/bin/env python3
"""Each QFG gate's DC equilibrium under the full-scale sine, and the offset that the two equilibria leave."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from decks import simulate  # noqa: E402
from measure import equilibrium, spectrum  # noqa: E402

FREQUENCY = 1e6
BEFORE, AFTER = 1.5e-6, 2.6e-6  # one whole period before and after the test charge
NODES = {"$NODE_A": "pba", "$NODE_B": "pbb"}  # each pseudo-resistor's bias node inside aq_vi
TEST_SHIFT = 0.5e-3  # least gate movement that the test charge must make


def window(time, signal, start):
    return spectrum.whole_periods(time, signal, FREQUENCY, start, 1)


def measure(folder):
    time, (gate_a, node_a, gate_b, node_b, vb, positive, negative) = spectrum.read_columns(folder / "drift_wave.txt", 7)
    offset, (sweep_gate_a, sweep_node_a, forced_a, sweep_gate_b, sweep_node_b, forced_b) = spectrum.read_columns(folder / "drift_gate.txt", 6)
    other_offset, (other_a, other_b) = spectrum.read_columns(folder / "drift_other.txt", 2)
    twice = [spectrum.read_columns(folder / f"drift_{name}_twice.txt", 2) for name in ("gate", "other")]
    if not all(np.array_equal(offset, sweep) for sweep in (other_offset, twice[0][0], twice[1][0])):
        raise spectrum.MeasureError("the sweeps ran on different points")
    # zero gmin
    forced_a, forced_b = (equilibrium.without_gmin(once, again) for once, again in zip((forced_a, forced_b), twice[0][1]))
    other_a, other_b = (equilibrium.without_gmin(once, again) for once, again in zip((other_a, other_b), twice[1][1]))

    # EQUILIBRIUM OF EACH GATE
    shifts, swings = [], []
    for gate, node, sweep_gate, sweep_node, forced, other in (
            (gate_a, node_a, sweep_gate_a, sweep_node_a, forced_a, other_a),
            (gate_b, node_b, sweep_gate_b, sweep_node_b, forced_b, other_b)):
        # Rb Cb is about 2.5 us, so the bias node still relaxes after the sine starts; it settles at VB.
        across = window(time, gate, BEFORE) - equilibrium.settled(window(time, node, BEFORE), np.mean(window(time, vb, BEFORE)))
        gate_offset = window(time, gate - vb, BEFORE)
        curve = equilibrium.pseudo_resistor_curve(sweep_node, sweep_gate, forced, other)
        shifts.append(equilibrium.equilibrium(across, gate_offset, curve, (offset, other)))
        swings.append(0.5 * (np.max(across) - np.min(across)))

    # OFFSET PER MV BETWEEN THE GATES
    moved = [np.mean(window(time, gate, AFTER)) - np.mean(window(time, gate, BEFORE)) for gate in (gate_a, gate_b)]
    if moved[0] < TEST_SHIFT or moved[1] > -TEST_SHIFT:
        raise spectrum.MeasureError(f"the test charge moved the gates by {moved[0] * 1e3:.3f} and {moved[1] * 1e3:.3f} mV")
    difference = positive - negative
    change = np.mean(window(time, difference, AFTER)) - np.mean(window(time, difference, BEFORE))
    sensitivity = change / (moved[0] - moved[1])
    drift_offset = sensitivity * (shifts[0] - shifts[1])

    print(f"gate_shift_a_mv = {shifts[0] * 1e3:.4g}")
    print(f"gate_shift_b_mv = {shifts[1] * 1e3:.4g}")
    print(f"gate_common_mv = {0.5 * (shifts[0] + shifts[1]) * 1e3:.4g}")
    print(f"gate_pair_mv = {abs(shifts[0] - shifts[1]) * 1e3:.4g}")
    print(f"pseudo_resistor_swing_mv = {max(swings) * 1e3:.4g}")
    print(f"sensitivity_na_per_mv = {sensitivity * 1e6:.4g}")
    # The offset that the drift adds to the calibrated one is the measured sensitivity times the gates' difference.
    print(f"offset_equilibrium_signed_ua = {drift_offset * 1e6:.4g}")
    print(f"offset_equilibrium_ua = {abs(drift_offset) * 1e6:.4g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulate(folder, "qfg_drift", NODES)
    measure(folder)


if __name__ == "__main__":
    main()
