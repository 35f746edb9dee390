import numpy as np

from .spectrum import MeasureError

# Vectors of the start-up decks' wave file, in the order the decks write them
SIGNALS = ("vdda", "vcn", "fa", "fb", "sa", "sb", "vb", "vrefh", "ga", "gb", "outp", "outn", "cga", "cgb")


def window(time, columns, start, stop, points=1001):
    """Each vector resampled at even steps from start to stop, by name."""
    if len(columns) != len(SIGNALS):
        raise MeasureError(f"{len(columns)} vectors, not the {len(SIGNALS)} of the start-up decks")
    if not stop > start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    time = np.asarray(time, dtype=float)
    if not np.all(np.diff(time) > 0) or not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError("a vector has gaps or the time does not rise")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, points)
    return {name: np.interp(grid, time, column) for name, column in zip(SIGNALS, columns)}


def figures(signals):
    """Start-up figures from the resampled window: worst of the two sides where a node has two."""
    fold_error = max(np.max(np.abs(signals[node] - signals["vcn"])) for node in ("fa", "fb"))
    # the booster's load sees the cascode gate's level, its input device the rest up to the tail
    booster_room = min(
        min(np.min(signals[gate]), np.min(signals[tail] - signals[gate]))
        for gate, tail in (("cga", "sa"), ("cgb", "sb"))
    )
    gate_vb = max(np.max(np.abs(signals[gate] - signals["vb"])) for gate in ("ga", "gb"))
    outputs = [float(np.mean(signals[name])) for name in ("outp", "outn")]
    return {
        "fold_error_mv": fold_error * 1e3,
        "booster_room_v": float(booster_room),
        "vb_shift_mv": float(np.mean(signals["vb"] - signals["vrefh"])) * 1e3,
        "gate_vb_mv": gate_vb * 1e3,
        "outp_ua": outputs[0] * 1e6,
        "outn_ua": outputs[1] * 1e6,
        "output_low_ua": min(outputs) * 1e6,
        "output_high_ua": max(outputs) * 1e6,
    }
