import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import equilibrium  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

SWEEP = np.linspace(-0.3, 0.3, 301)
PHASE = 2 * math.pi * np.arange(1024) / 1024


def linear(conductance, zero=0.0):
    return SWEEP, conductance * (SWEEP - zero)


def test_linear_paths_settle_where_the_currents_balance():
    # 10 pS across the pseudo-resistor, 30 pS to a level 20 mV above VB: the gate settles at 30/40 of 20 mV.
    swing = 0.15 * np.sin(PHASE)
    shift = equilibrium.equilibrium(0.1 * swing, swing, linear(10e-12), linear(30e-12, 0.02))
    assert shift == pytest.approx(0.015, abs=1e-6)


def test_an_exponential_device_rectifies_downwards_by_the_bessel_law():
    # I = I0 (exp(u/V) - 1) under u = A sin: the mean is zero where exp(shift/V) I0(A/V) = 1.
    thermal, amplitude = 0.035, 0.05
    across = amplitude * np.sin(PHASE)
    curve = (SWEEP, 1e-12 * (np.exp(SWEEP / thermal) - 1))
    shift = equilibrium.equilibrium(across, across, curve, linear(0.0))
    assert shift == pytest.approx(-thermal * math.log(np.i0(amplitude / thermal)), abs=1e-5)
    assert shift < -0.01


def test_the_curve_subtracts_the_other_paths_in_either_sweep_order():
    gate = 0.7 + SWEEP
    node = np.full_like(SWEEP, 0.7)
    other = 2e-12 * SWEEP
    forced = 5e-12 * SWEEP + other
    for order in (slice(None), slice(None, None, -1)):
        voltage, current = equilibrium.pseudo_resistor_curve(node[order], gate[order], forced[order], other[order])
        assert np.all(np.diff(voltage) > 0)
        assert np.interp(0.1, voltage, current) == pytest.approx(0.5e-12, rel=1e-9)
        assert np.interp(-0.2, voltage, current) == pytest.approx(-1e-12, rel=1e-9)


def test_garbled_sweeps_fail():
    gate = 0.7 + SWEEP
    node = np.full_like(SWEEP, 0.7)
    with pytest.raises(MeasureError):
        equilibrium.pseudo_resistor_curve(node[:-1], gate, SWEEP, SWEEP)
    broken = SWEEP.copy()
    broken[7] = np.nan
    with pytest.raises(MeasureError):
        equilibrium.pseudo_resistor_curve(node, gate, broken, SWEEP)
    with pytest.raises(MeasureError):
        equilibrium.pseudo_resistor_curve(node, np.full_like(SWEEP, 0.7), SWEEP, SWEEP)


def test_a_swing_beyond_the_sweep_or_no_balance_fails():
    swing = 0.35 * np.sin(PHASE)
    with pytest.raises(MeasureError):
        equilibrium.equilibrium(swing, swing, linear(1e-12), linear(1e-12))
    swing = 0.1 * np.sin(PHASE)
    with pytest.raises(MeasureError):
        equilibrium.equilibrium(swing, swing, (SWEEP, np.full_like(SWEEP, 1e-12)), linear(0.0))


def test_a_relaxing_node_is_put_back_on_its_level():
    time = np.arange(1024) / 1024e6
    swing = 0.01 * np.sin(PHASE + 0.4) + 0.002 * np.sin(3 * PHASE)
    relaxing = 0.7 + 0.004 * np.exp(-(time + 1e-6) / 2.5e-6) + swing
    result = equilibrium.settled(relaxing, 0.7)
    assert np.max(np.abs(result - (0.7 + swing))) < 3e-4
    assert np.mean(result) == pytest.approx(0.7, abs=1e-4)
    with pytest.raises(MeasureError):
        equilibrium.settled(relaxing[:10], 0.7)


def test_gmin_is_taken_out_of_a_swept_current():
    # A 1 pS device beside a gmin of 0.1 pS to a 0.7 V level, swept at gmin and twice gmin.
    device = 1e-12 * SWEEP
    once, twice = device + 1e-13 * (SWEEP + 0.7), device + 2e-13 * (SWEEP + 0.7)
    assert np.allclose(equilibrium.without_gmin(once, twice), device, rtol=0, atol=1e-24)


def test_gmin_sweeps_of_different_lengths_fail():
    with pytest.raises(MeasureError):
        equilibrium.without_gmin(SWEEP, SWEEP[:-1])
