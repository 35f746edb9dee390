import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import search  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

STEP = 1.5e-6
FIRST = 10.8606e-6
TIME = np.arange(0, 20e-6, 2e-9)


def pulse(start, stop):
    return 1.8 * ((TIME >= start) & (TIME < stop))


def search_waves(decisions, lose=None):
    """comp_clk, comp_out and the six trim lines of a search that takes each decision, top bit first."""
    clock = sum(pulse(FIRST + index * STEP, FIRST + index * STEP + 125e-9) for index in range(6))
    decision = np.zeros_like(TIME)
    bits = []
    for index, cleared in enumerate(decisions):
        rise = FIRST + index * STEP
        decision[TIME >= rise + 1e-9] = 1.8 if cleared else 0.0
        start = 0.54e-6 if index == 0 else rise - STEP + 219e-9
        bits.append(pulse(start, rise + 156e-9 if cleared else 1.0))
    if lose is not None:
        bits[lose] = np.zeros_like(TIME)
    return clock, decision, bits


def test_the_code_follows_the_decisions():
    clock, decision, bits = search_waves([1, 0, 0, 1, 1, 1])
    assert search.trim_code(TIME, clock, decision, bits, 0.9) == 0b011000


def test_a_lost_set_fails():
    clock, decision, bits = search_waves([1, 0, 0, 0, 1, 1], lose=3)
    with pytest.raises(MeasureError, match="trim2 was not set"):
        search.trim_code(TIME, clock, decision, bits, 0.9)


def test_a_bit_against_its_decision_fails():
    clock, decision, bits = search_waves([1, 0, 0, 1, 1, 1])
    bits[2] = pulse(FIRST + STEP + 219e-9, 1.0) * 0 + pulse(FIRST + STEP + 219e-9, FIRST + 2 * STEP + 156e-9)
    with pytest.raises(MeasureError, match="trim3 did not follow"):
        search.trim_code(TIME, clock, decision, bits, 0.9)


def test_a_missing_decision_fails():
    clock, decision, bits = search_waves([1, 0, 0, 1, 1, 1])
    with pytest.raises(MeasureError):
        search.trim_code(TIME, clock, decision, bits[:5], 0.9)
