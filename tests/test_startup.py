import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import spectrum, startup  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# LEVELS
# a settled circuit at tt, each output 40 uA
SETTLED = {
    "vdda": 1.8, "vcn": 0.127, "fa": 0.128, "fb": 0.128, "sa": 1.387, "sb": 1.387, "vb": 0.698, "vrefh": 0.310,
    "ga": 0.698, "gb": 0.698, "outp": 40e-6, "outn": 40e-6, "cga": 0.657, "cgb": 0.657,
}


def uneven_time(stop, count=3000, seed=5):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / steps.sum()


def columns(time, **changes):
    levels = dict(SETTLED, **changes)
    return [np.full_like(time, levels[name]) if np.isscalar(levels[name]) else levels[name] for name in startup.SIGNALS]


def measure(time, start=19e-6, stop=20e-6, **changes):
    return startup.figures(startup.window(time, columns(time, **changes), start, stop))


def test_settled_circuit_reads_its_levels():
    time = uneven_time(20e-6)
    result = measure(time)
    assert result["fold_error_mv"] == pytest.approx(1.0, abs=1e-6)
    assert result["booster_room_v"] == pytest.approx(0.657, abs=1e-9)
    assert result["vb_shift_mv"] == pytest.approx(388.0, abs=1e-6)
    assert result["gate_vb_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["output_low_ua"] == pytest.approx(40.0, abs=1e-6)
    assert result["output_high_ua"] == pytest.approx(40.0, abs=1e-6)


def test_fold_error_takes_the_worse_side_in_both_orders_and_either_sign():
    time = uneven_time(20e-6)
    for fa, fb in ((0.127 + 0.003, 0.127 - 0.008), (0.127 - 0.008, 0.127 + 0.003)):
        assert measure(time, fa=fa, fb=fb)["fold_error_mv"] == pytest.approx(8.0, abs=1e-6)


def test_booster_room_takes_the_nearer_rail_of_the_worse_booster():
    time = uneven_time(20e-6)
    # side a near its tail, side b near ground, in both orders
    for cga, cgb, least in ((1.30, 0.20, 0.087), (0.20, 1.30, 0.087), (0.657, 0.150, 0.150), (0.150, 0.657, 0.150)):
        assert measure(time, cga=cga, cgb=cgb)["booster_room_v"] == pytest.approx(least, abs=1e-9)


def test_gate_distance_takes_the_worse_gate_in_both_orders():
    time = uneven_time(20e-6)
    for ga, gb in ((0.698 + 0.004, 0.698 - 0.010), (0.698 - 0.010, 0.698 + 0.004)):
        assert measure(time, ga=ga, gb=gb)["gate_vb_mv"] == pytest.approx(10.0, abs=1e-6)


def test_output_band_takes_each_end_in_both_orders():
    time = uneven_time(20e-6)
    for outp, outn in ((38e-6, 44e-6), (44e-6, 38e-6)):
        result = measure(time, outp=outp, outn=outn)
        assert result["output_low_ua"] == pytest.approx(38.0, abs=1e-6)
        assert result["output_high_ua"] == pytest.approx(44.0, abs=1e-6)
        assert result["outp_ua"] == pytest.approx(outp * 1e6, abs=1e-6)


def test_only_the_window_counts():
    # the outputs are dead until 10 us and carry 40 uA from 12 us; the fold nodes swing before the window
    time = uneven_time(20e-6)
    outp = np.interp(time, [0, 10e-6, 12e-6, 20e-6], [0, 0, 40e-6, 40e-6])
    fa = np.where(time < 15e-6, 0.5, 0.128)
    result = measure(time, outp=outp, fa=fa)
    assert result["output_low_ua"] == pytest.approx(40.0, abs=1e-6)
    assert result["fold_error_mv"] == pytest.approx(1.0, abs=1e-6)
    early = measure(time, 8e-6, 9e-6, outp=outp, fa=fa)
    assert early["output_low_ua"] == pytest.approx(0.0, abs=1e-6)
    assert early["fold_error_mv"] == pytest.approx(373.0, abs=1e-6)


def test_mean_is_even_over_an_uneven_grid():
    # VB with a 1 MHz ripple of 10 mV on steps that crowd the window's start: the mean keeps the shift
    time = np.concatenate([np.linspace(0, 19e-6, 200), 19e-6 + np.geomspace(1e-12, 1e-6, 4000)])
    vb = 0.698 + 0.01 * np.sin(2 * np.pi * 1e6 * (time - 19e-6) + 0.5)
    result = measure(time, vb=vb, ga=vb, gb=vb)
    assert result["vb_shift_mv"] == pytest.approx(388.0, abs=0.05)


def test_window_outside_the_run_fails():
    time = uneven_time(20e-6)
    with pytest.raises(MeasureError):
        measure(time, 109e-6, 110e-6)
    with pytest.raises(MeasureError):
        measure(time, 20e-6, 19e-6)


def test_broken_vectors_fail():
    time = uneven_time(20e-6)
    broken = np.full_like(time, 40e-6)
    broken[-5] = np.nan
    with pytest.raises(MeasureError):
        measure(time, outn=broken)
    with pytest.raises(MeasureError):
        startup.window(time, columns(time)[:-1], 19e-6, 20e-6)


def test_short_or_garbled_wave_file_fails():
    for name in ("startup_wave_short.txt", "startup_wave_garbled.txt"):
        with pytest.raises(MeasureError):
            spectrum.read_columns(CASES / name, len(startup.SIGNALS))
    with pytest.raises(MeasureError):
        spectrum.read_columns(CASES / "startup_wave_missing.txt", len(startup.SIGNALS))
