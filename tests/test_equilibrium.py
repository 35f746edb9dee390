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


def sweep_pair(gmin, device, gate, node, moved=0.0):
    """A forced sweep at gmin and at twice gmin, two junctions from the gate (one to its bias node), the second
    sweep with every level moved by a solver's tolerance."""
    junctions = lambda gate, node: 2 * gate - node
    once = (gate, node, device(gate, node) + gmin * junctions(gate, node))
    gate_twice, node_twice = gate + moved, node + moved
    twice = (gate_twice, node_twice, device(gate_twice, node_twice) + 2 * gmin * junctions(gate_twice, node_twice))
    return once, twice


def test_gmin_leaves_at_the_levels_each_sweep_reached():
    # 1 fS devices beside 0.1 pS of gmin, where the second sweep's levels sit 50 uV off the first's.
    device = lambda gate, node: 1e-15 * (gate - 0.65) + 3e-16 * (gate - node)
    gate = 0.65 + SWEEP
    sweeps = [sweep_pair(1e-13, device, gate, np.full_like(SWEEP, 0.65), 5e-5),
              sweep_pair(1e-13, device, gate, gate - 1e-6, -3e-5)]
    currents, fit = equilibrium.gmin_free(1e-13, sweeps)
    assert fit == pytest.approx((2, -1), abs=1e-3)
    for current, (once, _) in zip(currents, sweeps):
        assert np.allclose(current, device(once[0], once[1]), rtol=0, atol=1e-19)
    # taking twice the first sweep less the second turns the moved levels into current
    naive = 2 * sweeps[0][0][2] - sweeps[0][1][2]
    assert np.max(np.abs(naive - device(gate, sweeps[0][0][1]))) > 1e-18


def test_a_point_the_solver_did_not_converge_fails():
    device = lambda gate, node: 1e-15 * (gate - 0.65)
    gate = 0.65 + SWEEP
    once, twice = sweep_pair(1e-13, device, gate, np.full_like(SWEEP, 0.65))
    broken = twice[2].copy()
    broken[40] += 1e-8
    with pytest.raises(MeasureError, match="did not converge"):
        equilibrium.gmin_free(1e-13, [(once, (twice[0], twice[1], broken))])


def test_gmin_sweeps_of_different_lengths_fail():
    once = (SWEEP, SWEEP, SWEEP)
    with pytest.raises(MeasureError):
        equilibrium.gmin_free(1e-13, [(once, (SWEEP[:-1], SWEEP[:-1], SWEEP[:-1]))])


def test_the_other_paths_lose_the_pseudo_resistor_share_of_their_sweep():
    # Pseudo-resistor 1 pS with a square term, other paths 0.2 pS to 30 mV above VB; in the second sweep the
    # bias node sits 20 uV below the gate.
    vb = np.full_like(SWEEP, 0.65)
    pseudo = lambda voltage: 1e-12 * voltage + 5e-12 * voltage ** 2
    paths = lambda offset: 2e-13 * (offset - 0.03)
    gate = vb + SWEEP
    node = vb + 0.01 * SWEEP
    gate_current = pseudo(gate - node) + paths(gate - vb)
    node_other = gate - 2e-5
    other_current = paths(gate - vb) + pseudo(gate - node_other)
    curve, other = equilibrium.gate_curves((gate, node, vb), (gate, node_other, vb), gate_current, other_current)
    assert np.allclose(curve[1], pseudo(curve[0]), rtol=0, atol=1e-20)
    assert np.allclose(other[1], paths(other[0]), rtol=0, atol=1e-20)
