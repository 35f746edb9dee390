import numpy as np

from .spectrum import MeasureError


def settled(samples, level, harmonics=5):
    """Whole-period samples of a node that still relaxes to its DC level, as they will be once it has.

    A least-squares fit of a constant, a ramp and the first harmonics takes out the constant and the ramp, and the
    DC level that the node settles at is put back.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4 * harmonics + 4 or not np.all(np.isfinite(samples)):
        raise MeasureError("too few or broken samples to fit a period")
    phase = 2 * np.pi * np.arange(samples.size) / samples.size
    columns = [np.ones_like(phase), phase - np.pi]
    for order in range(1, harmonics + 1):
        columns += [np.sin(order * phase), np.cos(order * phase)]
    basis = np.column_stack(columns)
    weights = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return samples - basis[:, :2] @ weights[:2] + level


def without_gmin(once, twice):
    """A current swept at gmin and at twice gmin, taken to zero gmin; the junctions' gmin adds linearly."""
    once, twice = (np.asarray(value, dtype=float) for value in (once, twice))
    if once.shape != twice.shape or not np.all(np.isfinite(once)) or not np.all(np.isfinite(twice)):
        raise MeasureError("the two gmin sweeps differ in length or hold a value that is not finite")
    return 2 * once - twice


def pseudo_resistor_curve(node_level, gate_level, forced_current, other_current):
    """Current of the pseudo-resistor against its own voltage, from the two forced sweeps.

    The first sweep forces the gate alone, so its current holds the pseudo-resistor and every other path at the
    gate. The second forces the pseudo-resistor's bias node with the gate, which leaves the other paths only.
    """
    arrays = [np.asarray(value, dtype=float) for value in (node_level, gate_level, forced_current, other_current)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 3:
        raise MeasureError("the sweeps differ in length or hold fewer than three points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("a sweep holds a value that is not finite")
    across = arrays[1] - arrays[0]
    order = np.argsort(across)
    if np.any(np.diff(across[order]) <= 0):
        raise MeasureError("the pseudo-resistor's voltage does not rise with the sweep")
    return across[order], (arrays[2] - arrays[3])[order]


def _within(values, curve, shift, name):
    if np.min(values) + shift < curve[0][0] or np.max(values) + shift > curve[0][-1]:
        raise MeasureError(f"the swing leaves the swept range of the {name} at a shift of {shift * 1e3:.1f} mV")
    return np.interp(values + shift, *curve)


def mean_current(shift, across, gate_offset, curve, other):
    """Mean DC current drawn from a gate over whole periods once its level moves by shift.

    across and gate_offset are waveforms of the pseudo-resistor's voltage and of the gate against VB. curve is the
    pseudo-resistor's (voltage, current) and other the remaining paths' (gate offset, current), both rising.
    """
    return float(np.mean(_within(across, curve, shift, "pseudo-resistor")) + np.mean(_within(gate_offset, other, shift, "other paths")))


def equilibrium(across, gate_offset, curve, other, limit=0.1, steps=60):
    """The shift of a gate's DC level at which its mean DC current is zero, by bisection within +-limit."""
    low, high = -limit, limit
    current_low = mean_current(low, across, gate_offset, curve, other)
    current_high = mean_current(high, across, gate_offset, curve, other)
    if current_low >= 0 or current_high <= 0:
        raise MeasureError(f"no equilibrium within {limit * 1e3:.0f} mV: mean currents {current_low:.3g} and {current_high:.3g} A")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if mean_current(middle, across, gate_offset, curve, other) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
