import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import spectrum  # noqa: E402

FREQUENCY = 1e6


def uneven_time(stop, count=6000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / steps.sum()


def tone(time, amplitude, order=1, phase=0.0):
    return amplitude * np.sin(2 * math.pi * order * FREQUENCY * time + phase)


def test_fundamental_and_harmonic_levels():
    time = uneven_time(6e-6)
    signal = 3e-6 + tone(time, 25e-6, 1, 0.3) + tone(time, 25e-8, 3, 1.0) + tone(time, 25e-9, 5)
    samples = spectrum.whole_periods(time, signal, FREQUENCY, 1e-6, 4)
    amplitudes = spectrum.harmonics(samples, 4, 16)
    assert amplitudes[0] == pytest.approx(3e-6, rel=1e-3)
    assert amplitudes[1] == pytest.approx(25e-6, rel=1e-3)
    result, levels = spectrum.sfdr(amplitudes)
    assert result == pytest.approx(40.0, abs=0.05)
    assert levels[1] == pytest.approx(-40.0, abs=0.05)
    assert levels[3] == pytest.approx(-60.0, abs=0.1)
    assert levels[0] < -90


def test_worst_harmonic_is_picked_in_both_orders():
    time = uneven_time(6e-6)
    low_then_high = tone(time, 1.0) + tone(time, 0.001, 2) + tone(time, 0.01, 9)
    high_then_low = tone(time, 1.0) + tone(time, 0.01, 2) + tone(time, 0.001, 9)
    for signal in (low_then_high, high_then_low):
        samples = spectrum.whole_periods(time, signal, FREQUENCY, 1e-6, 4)
        result, _ = spectrum.sfdr(spectrum.harmonics(samples, 4, 16))
        assert result == pytest.approx(40.0, abs=0.05)


def test_mean_keeps_its_sign():
    time = uneven_time(4e-6)
    for offset in (0.4e-6, -0.4e-6):
        samples = spectrum.whole_periods(time, offset + tone(time, 25e-6), FREQUENCY, 1e-6, 2)
        assert spectrum.mean(samples) == pytest.approx(offset, abs=1e-9)


def test_window_outside_run_fails():
    time = uneven_time(3e-6)
    with pytest.raises(spectrum.MeasureError):
        spectrum.whole_periods(time, tone(time, 1.0), FREQUENCY, 1e-6, 4)


def test_garbled_signal_fails():
    time = uneven_time(6e-6)
    signal = tone(time, 1.0)
    signal[100] = np.nan
    with pytest.raises(spectrum.MeasureError):
        spectrum.whole_periods(time, signal, FREQUENCY, 1e-6, 4)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_columns(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n1e-9 oops 1e-9\n")
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_columns(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_columns(short, 1)


def test_residue_separates_what_a_stage_adds():
    time = uneven_time(6e-6)
    stimulus = tone(time, 1.0, 1, 0.3) + tone(time, 0.01, 3, 0.9)
    # the stage doubles, delays by 30 ns and adds its own third harmonic 60 dB down
    delayed = time - 30e-9
    output = tone(delayed, 2.0, 1, 0.3) + tone(delayed, 0.02, 3, 0.9) + tone(delayed, 0.002, 3, 2.0)
    inputs = spectrum.phasors(spectrum.whole_periods(time, stimulus, FREQUENCY, 1e-6, 4), 4, 3)
    outputs = spectrum.phasors(spectrum.whole_periods(time, output, FREQUENCY, 1e-6, 4), 4, 3)
    assert spectrum.level_dbc(inputs, 3) == pytest.approx(-40.0, abs=0.05)
    assert spectrum.residue_dbc(outputs, inputs, 3) == pytest.approx(-60.0, abs=0.1)
    # the same harmonic in phase with the input's adds nothing
    same = spectrum.phasors(spectrum.whole_periods(time, 3 * stimulus, FREQUENCY, 1e-6, 4), 4, 3)
    assert spectrum.residue_dbc(same, inputs, 3) < -100


def test_phasors_of_a_silent_signal_fail():
    time = uneven_time(6e-6)
    samples = spectrum.whole_periods(time, 0 * time, FREQUENCY, 1e-6, 4)
    with pytest.raises(spectrum.MeasureError):
        spectrum.phasors(samples, 4, 3)
