import numpy as np

from .spectrum import MeasureError


def rising_edge(time, level):
    """Time at which a logic signal first rises through half its high level; it must rise exactly once."""
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    if time.ndim != 1 or time.shape != level.shape or time.size < 2:
        raise MeasureError("the logic signal and its time differ in length or hold fewer than two points")
    if not np.all(np.isfinite(level)) or not np.all(np.diff(time) > 0):
        raise MeasureError("the logic signal has gaps or its time does not rise")
    high = level.max()
    if high <= 0 or level[0] > 0.5 * high:
        raise MeasureError("the logic signal does not start low and rise")
    above = level > 0.5 * high
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if rises.size != 1 or falls.size != 0:
        raise MeasureError(f"the logic signal rises {rises.size} times and falls {falls.size} times, not once and never")
    index = rises[0]
    share = (0.5 * high - level[index]) / (level[index + 1] - level[index])
    return time[index] + share * (time[index + 1] - time[index])


def _paired(time, current, edge, window, period):
    """The current and its value one period on, on every time point of the run in the window or its copy.

    Reading both copies' points keeps a peak that falls between the points of one of them.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("the current and its time differ in length or hold fewer than two points")
    if not np.all(np.isfinite(current)) or not np.all(np.diff(time) > 0):
        raise MeasureError("the current has gaps or its time does not rise")
    if window <= 0 or period <= window:
        raise MeasureError("the window must be positive and shorter than the period")
    stop = edge + window
    if edge < time[0] or stop + period > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {edge:g} to {stop:g} s and its copy one period on lie outside the run")
    inside = time[(time >= edge) & (time <= stop)]
    later = time[(time >= edge + period) & (time <= stop + period)] - period
    grid = np.unique(np.concatenate([[edge, stop], inside, later]))
    return grid, np.interp(grid, time, current), np.interp(grid + period, time, current)


def _largest(grid, values, edge):
    """The signed value of largest magnitude and its time after the edge."""
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), float(grid[index] - edge)


def step(time, current, edge, window, period):
    """Largest step of a current in the window after an edge, against the same point one period later.

    The current is periodic after the window, so i(t) - i(t + period) keeps what the edge adds and takes out the
    signal itself. Returns the signed step of largest magnitude and its time after the edge.
    """
    grid, now, running = _paired(time, current, edge, window, period)
    return _largest(grid, now - running, edge)


def excursion(time, current, edge, window, period):
    """Largest excursion of a current in the window after an edge beyond the band that a clean changeover keeps.

    Before the edge the pin carries nothing, and after it the current it will carry one period on, so a clean
    changeover stays between zero and i(t + period). What lies beyond that band is the glitch: below zero when the
    pin gives back charge, above the running current when it overshoots. Returns the signed excursion of largest
    magnitude, zero for a clean changeover, and its time after the edge.
    """
    grid, now, running = _paired(time, current, edge, window, period)
    low, high = np.minimum(0.0, running), np.maximum(0.0, running)
    beyond = np.where(now < low, now - low, np.where(now > high, now - high, 0.0))
    return _largest(grid, beyond, edge)


def worst(steps):
    """Name and value of the step of largest magnitude among named signed steps."""
    if not steps:
        raise MeasureError("no steps to compare")
    name = max(steps, key=lambda key: abs(steps[key]))
    return name, steps[name]
