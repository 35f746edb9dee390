import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
from measure import noise, spectrum  # noqa: E402

INTERVAL = 17 * 31.25e-9
GRID = np.logspace(1, 10, 181)


def exact_white(low, high, crossed):
    """Integral of 4 cos^2(pi f T) or 4 sin^2(pi f T) from low to high."""
    ripple = (math.sin(2 * math.pi * high * INTERVAL) - math.sin(2 * math.pi * low * INTERVAL)) / (math.pi * INTERVAL)
    return 2 * (high - low) + (ripple if crossed else -ripple)


def write_raw(path, vectors, points=None):
    names = list(vectors)
    points = len(vectors[names[0]]) if points is None else points
    header = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def device_vectors(frequency):
    """Two kit devices with their generators, as ngspice names them, and the output spectrum."""
    thermal = 1e-7 + 0 * frequency
    flicker = 1e-6 / np.sqrt(frequency)
    head = 2e-8 + 0 * frequency
    body = 4e-8 + 0 * frequency
    vectors = {
        "frequency": frequency,
        "inoise_spectrum": 0 * frequency,
        "onoise.m.xvi.x49.msky130_fd_pr__nfet_01v8_lvt": np.hypot(thermal, flicker),
        "onoise.m.xvi.x49.msky130_fd_pr__nfet_01v8_lvt.1overf": flicker,
        "onoise.m.xvi.x49.msky130_fd_pr__nfet_01v8_lvt.id": thermal,
        "onoise_r.xcomp.xloadp.rbody": body,
        "onoise_r.xcomp.xloadp.rbody_1overf": 0 * frequency,
        "onoise_r.xcomp.xloadp.rbody_thermal": body,
        "onoise_r.xcomp.xloadp.rhead": head,
        "onoise_r.xcomp.xloadp.rhead_thermal": head,
    }
    vectors["onoise_spectrum"] = np.sqrt(thermal ** 2 + flicker ** 2 + head ** 2 + body ** 2)
    return vectors


@pytest.mark.parametrize("crossed", [True, False])
def test_white_noise_matches_the_exact_weighted_integral(crossed):
    density = 3e-12 + 0 * GRID
    result = noise.weighted_power(GRID, density, INTERVAL, crossed)
    assert result == pytest.approx(3e-12 * exact_white(GRID[0], GRID[-1], crossed), rel=1e-9)


def test_a_band_below_one_over_t_keeps_the_crossed_weight_and_drops_the_difference():
    grid = np.logspace(1, 4, 61)
    density = 1 / grid
    crossed = noise.weighted_power(grid, density, INTERVAL, True)
    difference = noise.weighted_power(grid, density, INTERVAL, False)
    assert crossed == pytest.approx(4 * math.log(1e3), rel=3e-3)
    assert difference < 1e-4 * crossed


def test_a_grid_that_does_not_rise_fails():
    with pytest.raises(spectrum.MeasureError):
        noise.weighted_power(GRID[::-1], 0 * GRID, INTERVAL, True)


def test_devices_are_grouped_with_their_flicker(tmp_path):
    frequency = np.logspace(1, 6, 11)
    write_raw(tmp_path / "noise.raw", device_vectors(frequency))
    grid, power, flicker = noise.device_spectra(noise.read_raw(tmp_path / "noise.raw"))
    assert sorted(power) == ["xcomp.xloadp", "xvi.x49"]
    assert np.allclose(power["xcomp.xloadp"], 2e-16 + 0 * grid)
    assert np.allclose(flicker["xvi.x49"], 1e-12 / grid)
    assert np.allclose(flicker["xcomp.xloadp"], 0)


def test_devices_that_miss_the_output_spectrum_fail(tmp_path):
    frequency = np.logspace(1, 6, 11)
    vectors = device_vectors(frequency)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.01
    write_raw(tmp_path / "noise.raw", vectors)
    with pytest.raises(spectrum.MeasureError):
        noise.device_spectra(noise.read_raw(tmp_path / "noise.raw"))


def test_a_run_without_the_summary_fails(tmp_path):
    frequency = np.logspace(1, 6, 11)
    write_raw(tmp_path / "noise.raw", {"frequency": frequency, "onoise_spectrum": frequency, "inoise_spectrum": frequency})
    with pytest.raises(spectrum.MeasureError):
        noise.device_spectra(noise.read_raw(tmp_path / "noise.raw"))


def test_a_cut_raw_file_fails(tmp_path):
    frequency = np.logspace(1, 6, 11)
    write_raw(tmp_path / "noise.raw", device_vectors(frequency), points=12)
    with pytest.raises(spectrum.MeasureError):
        noise.read_raw(tmp_path / "noise.raw")


def test_an_extracted_device_is_described_by_its_nets(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt aq_vi fa vbn vssa\nX49 vssa vbn fa vssa sky130_fd_pr__nfet_01v8_lvt"
                                          " ad=1\n+ w=390 l=2 nf=20\n.ends aq_vi\n")
    (tmp_path / "run.sp").write_text("title\nxvi fa vbn 0 aq_vi ; the converter\n")
    blocks = noise.read_netlist(tmp_path / "cells.spice", tmp_path / "run.sp")
    assert noise.describe(blocks, "xvi.x49") == "xvi.x49 (nfet_01v8_lvt w 390 l 2 nf 20, nets vssa vbn fa vssa)"
    assert noise.describe(blocks, "xvi.x50") == "xvi.x50"


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "noise_post.py")], env=environment, capture_output=True,
                          text=True)


def write_run(folder, scale=True):
    write_raw(folder / "noise_decision.raw", device_vectors(GRID))
    (folder / "cells.spice").write_text("")
    (folder / "run.sp").write_text("title\n")
    if scale:
        (folder / "noise_decision.txt").write_text("preamp_gain 10\nr_legs 34000\nstorage_v 1e-5\ntemperature_c 27\n")


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_post_adds_the_parts_as_powers(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    parts = [values[f"{name}_noise_na"] for name in ("converter", "comparator", "legs", "storage")]
    assert values["legs_noise_na"] == 0
    assert values["calibration_noise_na"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-3)
    assert values["storage_noise_na"] == pytest.approx(3 * 1e-5 / 34000 * 1e9, rel=1e-3)


def test_post_fails_without_the_scale(tmp_path):
    write_run(tmp_path, scale=False)
    assert run_post(tmp_path).returncode != 0
