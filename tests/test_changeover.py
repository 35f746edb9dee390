import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
from measure import changeover, spectrum  # noqa: E402

FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY
EDGE = 19.0173e-6
WINDOW = 200e-9


def uneven_time(stop, count=40000, seed=5):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.unique(np.concatenate([[0, EDGE], np.cumsum(steps) * stop / steps.sum()]))


def output_current(time, glitch, peak_delay=20e-9, width=10e-9, sign=1.0):
    """41.5 uA and a 25 uA sine rising from the edge on with 1 ns, nothing before, and a triangular glitch."""
    running = (time >= EDGE) * (1 - np.exp(-np.clip(time - EDGE, 0, None) / 1e-9))
    signal = running * (41.5e-6 + sign * 25e-6 * np.sin(2 * math.pi * FREQUENCY * time))
    pulse = glitch * np.clip(1 - np.abs(time - EDGE - peak_delay) / width, 0, None)
    return signal + pulse


def ready_level(time, high=1.8, rise=2e-9):
    return high * np.clip((time - EDGE) / rise + 0.5, 0, 1)


def test_known_glitch_is_read_with_its_sign_and_size():
    time = uneven_time(20.5e-6)
    for glitch in (-150e-6, 150e-6):
        value, delay = changeover.step(time, output_current(time, glitch), EDGE, WINDOW, PERIOD)
        # the edge itself is the start of the output current, 41.5 uA and the sine's value one period on
        start = -(41.5e-6 + 25e-6 * math.sin(2 * math.pi * FREQUENCY * EDGE))
        expected = glitch if abs(glitch) > abs(start) else start
        assert value == pytest.approx(expected, rel=0.05)
        assert delay == pytest.approx(20e-9, abs=0.5e-9)


def test_a_clean_changeover_reads_the_start_of_the_current():
    time = uneven_time(20.5e-6)
    value, delay = changeover.step(time, output_current(time, 0.0), EDGE, WINDOW, PERIOD)
    assert value == pytest.approx(-(41.5e-6 + 25e-6 * math.sin(2 * math.pi * FREQUENCY * EDGE)), rel=0.02)
    assert delay < 0.1e-9


def test_excursion_reads_only_the_glitch():
    time = uneven_time(20.5e-6)
    value, _ = changeover.excursion(time, output_current(time, 0.0), EDGE, WINDOW, PERIOD)
    assert abs(value) < 0.2e-6
    running = 41.5e-6 + 25e-6 * math.sin(2 * math.pi * FREQUENCY * (EDGE + 20e-9))
    # below zero the pin gives back charge, so a negative glitch reads from zero; an overshoot reads from the running current
    value, delay = changeover.excursion(time, output_current(time, -150e-6), EDGE, WINDOW, PERIOD)
    assert value == pytest.approx(running - 150e-6, rel=0.05)
    assert delay == pytest.approx(20e-9, abs=0.5e-9)
    value, delay = changeover.excursion(time, output_current(time, 60e-6), EDGE, WINDOW, PERIOD)
    assert value == pytest.approx(60e-6, rel=0.02)
    assert delay == pytest.approx(20e-9, abs=0.5e-9)


def test_excursion_of_a_window_outside_the_run_fails():
    time = uneven_time(20.5e-6)
    with pytest.raises(spectrum.MeasureError):
        changeover.excursion(time, output_current(time, 0.0), 20.4e-6, WINDOW, PERIOD)


def test_a_peak_between_the_points_of_the_window_is_kept():
    # coarse points in the window, fine points one period on: the glitch sits in the later copy's sign
    coarse = np.linspace(0, 20.5e-6, 2051)
    fine = np.linspace(EDGE + PERIOD, EDGE + PERIOD + WINDOW, 4001)
    time = np.unique(np.concatenate([coarse, fine]))
    current = -80e-6 * np.clip(1 - np.abs(time - EDGE - PERIOD - 50.3e-9) / 0.5e-9, 0, None)
    value, delay = changeover.step(time, current, EDGE, WINDOW, PERIOD)
    assert value == pytest.approx(80e-6, rel=0.02)
    assert delay == pytest.approx(50.3e-9, abs=0.1e-9)


def test_worst_is_picked_in_both_orders():
    assert changeover.worst({"outp": -120e-6, "outn": 60e-6}) == ("outp", -120e-6)
    assert changeover.worst({"outp": 60e-6, "outn": -120e-6}) == ("outn", -120e-6)
    with pytest.raises(spectrum.MeasureError):
        changeover.worst({})


def test_ready_edge_is_found_and_a_wrong_edge_fails():
    time = uneven_time(20.5e-6)
    assert changeover.rising_edge(time, ready_level(time)) == pytest.approx(EDGE, abs=20e-12)
    assert changeover.rising_edge(time, ready_level(time, high=1.62)) == pytest.approx(EDGE, abs=20e-12)
    with pytest.raises(spectrum.MeasureError):
        changeover.rising_edge(time, 1.8 - ready_level(time))
    with pytest.raises(spectrum.MeasureError):
        changeover.rising_edge(time, 0 * time)
    twice = ready_level(time) + ready_level(time + 5e-6) - ready_level(time + 4e-6)
    with pytest.raises(spectrum.MeasureError):
        changeover.rising_edge(time, twice)


def test_window_outside_run_and_garbled_current_fail():
    time = uneven_time(20.0e-6)
    current = output_current(time, -100e-6)
    with pytest.raises(spectrum.MeasureError):
        changeover.step(time, current, EDGE, WINDOW, PERIOD)
    time = uneven_time(20.5e-6)
    current = output_current(time, -100e-6)
    current[5000] = np.nan
    with pytest.raises(spectrum.MeasureError):
        changeover.step(time, current, EDGE, WINDOW, PERIOD)
    with pytest.raises(spectrum.MeasureError):
        changeover.step(time, current[:-1], EDGE, WINDOW, PERIOD)


def write_run(folder, time, ready=True):
    positive = output_current(time, -150e-6)
    negative = output_current(time, -90e-6, sign=-1.0)
    supply = -0.35e-3 + 0 * time
    columns = [column for vector in (positive, negative, supply) for column in (time, vector)]
    np.savetxt(folder / "top_wave.txt", np.column_stack(columns))
    if ready:
        logic = [ready_level(time)] + [0 * time] * 6
        np.savetxt(folder / "trim_wave.txt", np.column_stack([column for vector in logic for column in (time, vector)]))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "top_post.py")], env=environment, capture_output=True,
                          text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_post_prints_each_output_and_the_worst(tmp_path):
    write_run(tmp_path, uneven_time(20.5e-6))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["changeover_step_outp_ua"] == pytest.approx(-150, rel=0.05)
    assert printed["changeover_step_outn_ua"] == pytest.approx(-90, rel=0.05)
    assert printed["changeover_step_ua"] == pytest.approx(-150, rel=0.05)
    # the excursions count from zero, where the running currents at the glitch stand 41.5 uA -+ 25 uA sin
    phase = 2 * math.pi * FREQUENCY * (EDGE + 20e-9)
    outp = 41.5 - 150 + 25 * math.sin(phase)
    outn = 41.5 - 90 - 25 * math.sin(phase)
    assert printed["changeover_outp_ua"] == pytest.approx(outp, rel=0.05)
    assert printed["changeover_outn_ua"] == pytest.approx(outn, rel=0.05)
    assert printed["changeover_ua"] == pytest.approx(min(outp, outn), rel=0.05)


def test_post_fails_without_or_with_garbled_ready(tmp_path):
    write_run(tmp_path, uneven_time(20.5e-6), ready=False)
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "trim_wave.txt").write_text("0 0 0\n1e-9 oops 1e-9\n")
    assert run_post(tmp_path).returncode != 0
