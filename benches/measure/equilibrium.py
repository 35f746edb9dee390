import numpy as np

from .spectrum import MeasureError

CHORD = 3e-3  # half width of the chord that gives the pseudo-resistor's conductance at zero
UNCONVERGED = 0.1  # share of a point's current by which its change with gmin may leave the junctions' fit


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


def gmin_free(gmin, sweeps):
    """Forced currents at a gate with its junctions' gmin current taken to zero gmin, sweep by sweep.

    sweeps holds, for each forced sweep, (gate, node, current) at gmin and (gate, node, current) at twice gmin,
    where node is the gate's pseudo-resistor bias node. ngspice puts gmin across each junction, so the current is
    the devices' own plus gmin times a function of the levels, and twice the first sweep less the second takes it to
    zero gmin point by point. Where the second sweep's levels sit a solver's tolerance away from the first's, that
    function's change, gmin (a gate + b node) with a and b counting the junctions from the gate to each, would turn
    into current, so it is put back; a and b are fitted to the change between the two gmins over all sweeps.
    Returns the currents and (a, b).
    """
    rows, changes, parts = [], [], []
    for once, twice in sweeps:
        part = [np.asarray(value, dtype=float) for value in (*once, *twice)]
        if len({array.shape for array in part}) != 1:
            raise MeasureError("the two gmin sweeps differ in length")
        if not all(np.all(np.isfinite(array)) for array in part):
            raise MeasureError("a gmin sweep holds a value that is not finite")
        gate, node, current, gate_twice, node_twice, current_twice = part
        rows.append(np.column_stack([2 * gate_twice - gate, 2 * node_twice - node, np.ones_like(gate)]))
        changes.append((current_twice - current) / gmin)
        parts.append(part)
    rows, changes = np.vstack(rows), np.concatenate(changes)
    weights = np.linalg.lstsq(rows, changes, rcond=None)[0]
    # A point that the solver did not converge, or that fell into another state of the circuit, leaves the change
    # between the two gmins far off the fit: the fit holds the change within 6e-4 of the current at every corner, a
    # pseudo-resistor ten times wider within 0.06 at ff_hot, and two such points were off by 33 and 3600.
    size = np.concatenate([np.maximum(np.abs(part[2]), np.abs(part[5])) for part in parts])
    off = np.abs(changes - rows @ weights) * gmin / size
    worst = int(np.argmax(off))
    if off[worst] > UNCONVERGED:
        points = len(parts[0][0])
        raise MeasureError(f"a sweep at gmin {gmin:g} S did not converge: point {worst % points} of sweep {worst // points + 1} "
                           f"changes with gmin by {off[worst]:.3g} of its current off the junctions' fit")
    currents = []
    for gate, node, current, gate_twice, node_twice, current_twice in parts:
        moved = weights[0] * (gate_twice - gate) + weights[1] * (node_twice - node)
        currents.append(2 * current - current_twice + 2 * gmin * moved)
    return currents, (float(weights[0]), float(weights[1]))


def gate_curves(gate_sweep, other_sweep, gate_current, other_current):
    """A gate's pseudo-resistor curve and its other paths from the two forced sweeps, gmin taken out.

    gate_sweep and other_sweep each hold (gate, node, VB) levels: the first with the gate alone forced, so its
    current is the pseudo-resistor and every other path at the gate; the second with the bias node forced to the
    gate's level too, which leaves the other paths and the pseudo-resistor at the small voltage that the gate's
    ammeter drops. The other paths are read against the gate's offset from VB. Returns the pseudo-resistor's
    (voltage, current) and the other paths' (offset, current), both rising.
    """
    (gate, node, vb), (gate_other, node_other, vb_other) = (
        [np.asarray(value, dtype=float) for value in sweep] for sweep in (gate_sweep, other_sweep))
    offset = gate_other - vb_other
    order = np.argsort(offset)
    if np.any(np.diff(offset[order]) <= 0):
        raise MeasureError("the gate's offset does not rise with the sweep")
    residue = gate_other - node_other
    other = np.asarray(other_current, dtype=float)
    paths = (offset[order], other[order])
    curve = pseudo_resistor_curve(node, gate, gate_current, np.interp(gate - vb, *paths))
    # The pseudo-resistor's share of the second sweep, at the microvolts that the gate's ammeter drops, is its
    # conductance at zero times that voltage. The curve is off by the same share, a constant near zero, which leaves
    # the slope of a chord about zero as it is.
    conductance = (np.interp(CHORD, *curve) - np.interp(-CHORD, *curve)) / (2 * CHORD)
    share = conductance * residue
    paths = (offset[order], (other - share)[order])
    curve = pseudo_resistor_curve(node, gate, gate_current, np.interp(gate - vb, *paths))
    return curve, paths


def gate_shift(gate, node, vb, curve, other):
    """A gate's equilibrium shift and its pseudo-resistor's swing from whole periods of the gate, its bias node and VB.

    The bias node still relaxes to VB through Rb Cb after the short opens, so its swing is taken as it will be once
    it has settled there.
    """
    across = gate - settled(node, float(np.mean(vb)))
    return equilibrium(across, gate - vb, curve, other), 0.5 * float(np.max(across) - np.min(across))
