import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "records"))
import cal_sweep  # noqa: E402
import icarus  # noqa: E402
import linearity  # noqa: E402
import long_spectrum  # noqa: E402

UNIT = 47.6e-9


# LINEARITY
def test_inl_and_dnl_of_one_code_moved():
    levels = 3e-6 + 0.4e-6 * np.arange(256)
    levels[100] += 0.3 * 0.4e-6
    lsb, inl, dnl = linearity.inl_dnl(levels)
    assert lsb == pytest.approx(0.4e-6)
    assert inl[100] == pytest.approx(0.3)
    assert dnl[99] == pytest.approx(0.3)
    assert dnl[100] == pytest.approx(-0.3)
    assert np.max(np.abs(np.delete(inl, 100))) < 1e-9


def test_inl_against_the_end_points():
    codes = np.arange(256)
    levels = -50e-6 + 0.38e-6 * codes + 1e-6 * np.sin(np.pi * codes / 255)
    lsb, inl, dnl = linearity.inl_dnl(levels)
    assert lsb == pytest.approx(0.38e-6)
    assert np.max(inl) == pytest.approx(1e-6 / 0.38e-6, rel=1e-4)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert linearity.worst(np.array([0.1, -0.5, 0.3])) == (1, -0.5)
    assert linearity.worst(np.array([-0.1, 0.5, -0.3])) == (1, 0.5)
    assert linearity.worst(np.array([0.3, -0.1, -0.6])) == (2, -0.6)


def test_inl_fails_on_a_short_or_falling_ramp():
    with pytest.raises(icarus.RunError):
        linearity.inl_dnl(np.arange(255.0))
    with pytest.raises(icarus.RunError):
        linearity.inl_dnl(-np.arange(256.0))
    levels = np.arange(256.0)
    levels[7] = np.nan
    with pytest.raises(icarus.RunError):
        linearity.inl_dnl(levels)


def test_read_ramp_fails_on_a_missing_code(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("".join(f"{code} {code * 1e-7}\n" for code in range(256) if code != 40))
    with pytest.raises(icarus.RunError):
        linearity.read_ramp(path)
    path.write_text("0 1e-7\n1 garbled\n")
    with pytest.raises(icarus.RunError):
        linearity.read_ramp(path)


# SPECTRUM
def record(periods, points, parts):
    time = np.arange(periods * points) / points
    return sum(amplitude * np.cos(2 * np.pi * order * time + 0.3 * order) for order, amplitude in parts)


def test_sfdr_of_a_third_harmonic():
    fundamental, sfdr, frequency, levels = long_spectrum.spurs(record(8, 256, [(0, 5.0), (1, 2.0), (3, 0.02)]), 8, 16)
    assert fundamental == pytest.approx(2.0)
    assert sfdr == pytest.approx(40.0)
    assert frequency == 3
    assert levels[1] == pytest.approx(-40.0)


def test_sfdr_takes_the_larger_spur_in_either_order():
    first = long_spectrum.spurs(record(8, 256, [(1, 1.0), (2.5, 0.003), (7, 0.001)]), 8, 16)
    second = long_spectrum.spurs(record(8, 256, [(1, 1.0), (2.5, 0.001), (7, 0.003)]), 8, 16)
    assert first[1] == pytest.approx(-20 * math.log10(0.003))
    assert first[2] == 2.5
    assert second[1] == pytest.approx(-20 * math.log10(0.003))
    assert second[2] == 7


def test_sfdr_leaves_out_what_lies_above_the_band():
    result = long_spectrum.spurs(record(8, 256, [(1, 1.0), (17, 0.5), (5, 0.01)]), 8, 16)
    assert result[1] == pytest.approx(40.0)


def test_spectrum_fails_on_a_broken_record(tmp_path):
    with pytest.raises(icarus.RunError):
        long_spectrum.spurs(np.zeros(8 * 256), 8, 16)
    with pytest.raises(icarus.RunError):
        long_spectrum.spurs(record(8, 256, [(1, 1.0)])[:-3], 8, 16)
    path = tmp_path / "spectrum.txt"
    path.write_text("1.0\n2.0\n")
    with pytest.raises(icarus.RunError):
        long_spectrum.read_samples(path, 3)


# CALIBRATION SWEEP
def test_search_without_noise():
    assert cal_sweep.search(0.0, UNIT, UNIT) == 32
    assert cal_sweep.search(1.0e-6, UNIT, UNIT) == 21
    assert cal_sweep.search(-1.0e-6, UNIT, UNIT) == 42
    assert cal_sweep.search(5.0e-6, UNIT, UNIT) == 0
    assert cal_sweep.search(-5.0e-6, UNIT, UNIT) == 63


def sweep(before, codes):
    before = np.array(before)
    codes = np.array(codes)
    return before, codes, cal_sweep.law(before, codes, UNIT), np.full(len(before), cal_sweep.READY_CYCLES)


def test_summary_of_a_clean_sweep():
    before, codes, after, cycles = sweep([-4e-6, -1e-6, 1e-6, 4e-6], [63, 42, 21, 0])
    figures, misses = cal_sweep.summarize(before, codes, after, cycles, UNIT, UNIT, 0.0)
    assert misses == []
    assert figures["span_points"] == 2
    assert figures["beyond_points"] == 2
    assert figures["slips"] == 0
    assert abs(figures["worst_after_na"]) == pytest.approx((1e-6 - 21 * UNIT) * 1e9)


def test_summary_picks_the_worst_in_either_order():
    before, codes, after, cycles = sweep([1e-6, -1e-6], [21, 42])
    after = np.array([60e-9, -80e-9])
    for order in ([0, 1], [1, 0]):
        figures, _ = cal_sweep.summarize(before[order], codes[order], after[order], cycles, UNIT, UNIT, 0.0)
        assert figures["worst_after_na"] == pytest.approx(-80.0)


def test_summary_allows_a_slip_only_within_the_margin():
    # 0.9 units left at code 21, so code 20 leaves 1.1 units
    before, codes, after, cycles = sweep([21.9 * UNIT], [20])
    assert cal_sweep.search(21.9 * UNIT, UNIT, UNIT) == 21
    _, misses = cal_sweep.summarize(before, codes, after, cycles, UNIT, UNIT, 0.0)
    assert len(misses) == 1
    figures, misses = cal_sweep.summarize(before, codes, after, cycles, UNIT, UNIT, 30e-9)
    assert misses == []
    assert figures["slips"] == 1


def test_summary_catches_each_miss():
    before, codes, after, cycles = sweep([4e-6, 1e-6], [1, 21])
    assert len(cal_sweep.summarize(before, codes, after, cycles, UNIT, UNIT, 0.0)[1]) == 1
    before, codes, after, cycles = sweep([4e-6], [0])
    assert cal_sweep.summarize(before, codes, after, cycles, UNIT, UNIT, 0.0)[1] == ["no point within the span"]
    before, codes, after, cycles = sweep([1e-6], [21])
    assert len(cal_sweep.summarize(before, codes, after + 5e-9, cycles, UNIT, UNIT, 0.0)[1]) == 1
    assert len(cal_sweep.summarize(before, codes, after, cycles + 1, UNIT, UNIT, 0.0)[1]) == 1
    before, codes, after, cycles = sweep([2e-6], [32])
    assert len(cal_sweep.summarize(before, codes, after, cycles, UNIT, UNIT, 0.0)[1]) == 2


def test_read_sweep_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "cal_sweep.txt"
    path.write_text("1e-6 21 1e-9 561\n2e-6 64 1e-9 561\n")
    with pytest.raises(icarus.RunError):
        cal_sweep.read_sweep(path)
    path.write_text("1e-6 21 1e-9\n2e-6 11 1e-9\n")
    with pytest.raises(icarus.RunError):
        cal_sweep.read_sweep(path)
