import numpy as np

from .spectrum import MeasureError

DECIDED = 60e-9  # the latch has resolved comp_out this long after comp_clk rises
KEPT = 300e-9  # the logic has kept or cleared the bit this long after comp_clk rises
BEFORE = 10e-9


def _level(time, signal, instant, threshold):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant * 1e6:.4g} us lies outside the run")
    return bool(np.interp(instant, time, signal) > threshold)


def trim_code(time, clock, decision, bits, threshold):
    """The trim code that the search ends at, read from the converter's trim lines and checked decision by decision.

    bits are the trim lines from the top bit down. At each rise of comp_clk the bit under test must be set, and
    a little later it must be kept when comp_out reads 0 and cleared when it reads 1. A logic output that never
    reached its line, as d_cosim can lose one when ngspice abandons a step, fails here rather than in the figures.
    """
    time, clock, decision = (np.asarray(value, dtype=float) for value in (time, clock, decision))
    high = clock > threshold
    rises = time[1:][high[1:] & ~high[:-1]]
    if len(rises) != len(bits):
        raise MeasureError(f"comp_clk rose {len(rises)} times, not once for each of the {len(bits)} trim bits")
    code = 0
    for index, (rise, bit) in enumerate(zip(rises, bits)):
        name = f"trim{len(bits) - 1 - index}"
        if not _level(time, bit, rise - BEFORE, threshold):
            raise MeasureError(f"{name} was not set before its decision at {rise * 1e6:.4g} us")
        cleared = _level(time, decision, rise + DECIDED, threshold)
        if _level(time, bit, rise + KEPT, threshold) == cleared:
            raise MeasureError(f"{name} did not follow its decision at {rise * 1e6:.4g} us (comp_out {int(cleared)})")
        if _level(time, bit, time[-1], threshold) == cleared:
            raise MeasureError(f"{name} changed after its decision at {rise * 1e6:.4g} us")
        code = 2 * code + (0 if cleared else 1)
    return code
