import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import model_fit, spectrum  # noqa: E402


def high_pass(frequency, corner):
    ratio = 1j * frequency / corner
    return ratio / (1 + ratio)


def write_ac(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_printed_values_and_missing_or_garbled_ones():
    text = "model_trim_0_a = -3.01e-06\nother = 1\nmodel_rcal_ohm = 1.7e+04\n"
    assert model_fit.printed(text, ["model_trim_0_a", "model_rcal_ohm"]) == {"model_trim_0_a": -3.01e-6, "model_rcal_ohm": 1.7e4}
    with pytest.raises(spectrum.MeasureError):
        model_fit.printed(text, ["model_common_a"])
    for garbled in ("model_rcal_ohm = abc\n", "model_rcal_ohm = nan\n"):
        with pytest.raises(spectrum.MeasureError):
            model_fit.printed(garbled, ["model_rcal_ohm"])


def test_ac_file_round_trip_and_bad_files(tmp_path):
    frequency = np.logspace(0, 6, 13)
    gain = high_pass(frequency, 100.0)
    write_ac(tmp_path / "ac.txt", frequency, [gain, 2 * gain])
    read_frequency, (first, second) = model_fit.read_ac(tmp_path / "ac.txt", 2)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(second, 2 * gain)
    with pytest.raises(spectrum.MeasureError):
        model_fit.read_ac(tmp_path / "ac.txt", 3)
    with pytest.raises(spectrum.MeasureError):
        model_fit.read_ac(tmp_path / "missing.txt", 2)
    (tmp_path / "garbled.txt").write_text("1 2 x\n")
    with pytest.raises(spectrum.MeasureError):
        model_fit.read_ac(tmp_path / "garbled.txt", 1)


def test_corner_of_a_high_pass():
    frequency = np.logspace(-2, 7, 91)
    for corner in (0.37, 123.0, 5.7e4):
        response = 0.99 * high_pass(frequency, corner)
        plateau = model_fit.value_at(frequency, response, min(corner * 1e3, 1e7))
        assert model_fit.rising_corner(frequency, response, plateau) == pytest.approx(corner, rel=0.02)


def test_corner_outside_the_sweep_fails():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(spectrum.MeasureError):
        model_fit.rising_corner(frequency, high_pass(frequency, 10.0), 1.0)
    with pytest.raises(spectrum.MeasureError):
        model_fit.value_at(frequency, high_pass(frequency, 10.0), 10.0)


def test_own_corner_takes_out_the_hold():
    capacitance, own, hold = 16e-12, 0.3e-9, 1e-9
    corner = lambda conductance: conductance / (2 * math.pi * capacitance)  # noqa: E731
    result = model_fit.own_corner(corner(own + hold / 10), corner(own + hold), 10)
    assert result == pytest.approx(corner(own), rel=1e-9)
    with pytest.raises(spectrum.MeasureError):
        model_fit.own_corner(corner(own + hold), corner(own + hold / 10), 10)


def test_pole_from_gain():
    assert model_fit.pole_from_gain(1 / math.sqrt(1 + (1 / 6) ** 2), 1e6) == pytest.approx(6e6, rel=1e-9)
    for gain in (1.0, 1.2, 0.0, -0.5):
        with pytest.raises(spectrum.MeasureError):
            model_fit.pole_from_gain(gain, 1e6)


def test_cubic_from_a_sine_run():
    small, term, amplitude = 2e-4, -0.12, 0.25
    time = np.linspace(0, 2e-6, 4001)
    stimulus = amplitude * np.sin(2 * math.pi * 1e6 * time + 0.4) + 1e-4 * np.sin(6 * math.pi * 1e6 * time + 0.4)
    output = small * (stimulus + term * stimulus ** 3)
    voltage = spectrum.phasors(spectrum.whole_periods(time, stimulus, 1e6, 0.5e-6, 1), 1, 3)
    current = spectrum.phasors(spectrum.whole_periods(time, output, 1e6, 0.5e-6, 1), 1, 3)
    large, gain, cubic = model_fit.cubic(voltage, current)
    assert gain == pytest.approx(small, rel=1e-3)
    assert cubic == pytest.approx(term, rel=0.02)
    assert large == pytest.approx(small * (1 + 0.75 * term * amplitude ** 2), rel=1e-3)
    # an expanding stage gives the opposite sign
    _, _, expanding = model_fit.cubic(voltage, spectrum.phasors(
        spectrum.whole_periods(time, small * (stimulus - term * stimulus ** 3), 1e6, 0.5e-6, 1), 1, 3))
    assert expanding == pytest.approx(-term, rel=0.02)


def test_trim_law_and_its_sign():
    unit, half, offset = 47.6e-9, 46.0e-9, 0.3e-6
    result = model_fit.trim_law(offset - 63 * unit, offset + 63 * unit, offset + unit, offset + unit - half)
    assert result == pytest.approx((unit, half, offset), rel=1e-9)
    with pytest.raises(spectrum.MeasureError):
        model_fit.trim_law(offset + 63 * unit, offset - 63 * unit, offset - unit, offset - unit)


def test_error_is_a_magnitude_in_percent():
    assert model_fit.error_pct(24.0, 23.8) == pytest.approx(0.8403, rel=1e-3)
    assert model_fit.error_pct(23.6, 23.8) == pytest.approx(0.8403, rel=1e-3)
    for model, transistor in ((24.0, 0.0), (float("nan"), 23.8), (24.0, -23.8)):
        with pytest.raises(spectrum.MeasureError):
            model_fit.error_pct(model, transistor)


def test_comparator_error_refers_offset_and_noise_to_the_output():
    for offset in (20e-6, -20e-6):
        assert model_fit.comparator_error(offset, 50e-6, 17e3) == pytest.approx(170e-6 / 34e3, rel=1e-9)
    for noise, leg in ((-1e-6, 17e3), (50e-6, 0.0)):
        with pytest.raises(spectrum.MeasureError):
            model_fit.comparator_error(0.0, noise, leg)


def test_shelf_comes_back_from_one_frequency_between_the_corners():
    low, level, high, corner, bootstrap = -2.5e-6, 2.09e-4, 2.1e-4, 650.0, 8e4
    for frequency in (7e3, 2e3):
        gates, node = model_fit.high_pass(frequency, corner), model_fit.high_pass(frequency, bootstrap)
        measured = low + (level - low) * gates + (high - level) * gates * node
        assert model_fit.shelf(measured, frequency, low, high, corner, bootstrap) == pytest.approx(level, rel=1e-9)
    # read without the corners, the same point would sit 0.4% low
    assert abs(measured / level) < 0.997
