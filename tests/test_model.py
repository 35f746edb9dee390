import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402
from measure import spectrum  # noqa: E402

STREAM_TB = [ROOT / "model" / "stream_tb.sv", ROOT / "model" / "code_stream.sv", ROOT / "model" / "ashquad_model.sv"]
CASE_TB = [ROOT / "tests" / "cases" / "model_calibration_tb.sv", ROOT / "model" / "code_stream.sv", ROOT / "model" / "ashquad_model.sv", ROOT / "rtl" / "aq_cal.sv"]
# the full-scale stream's differential fundamental at the ladders with 0.31 and 0.06 V references
AMPLITUDE = 2 * 127.465257 / 256 * 0.25 * math.sin(math.pi / 32) / (math.pi / 32)
LINEAR = ["+gm_s=2e-4", "+gm_dc_s=2e-4", "+gm_short_s=0", "+cubic_per_v2=0", "+ladder_pole_hz=1e12", "+offset_a=0",
          "+vrefh_v=0.31", "+vrefl_v=0.06"]


def compile_bench(folder, sources):
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(folder / "bench.vvp"), *map(str, sources)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    assert "warning" not in built.stderr.lower(), built.stderr
    return folder / "bench.vvp"


def run(program, arguments):
    return subprocess.run(["vvp", "-n", str(program), *arguments], cwd=ROOT, capture_output=True, text=True)


def stream_fundamental(folder, arguments):
    program = compile_bench(folder, STREAM_TB)
    done = run(program, [f"+out={folder / 'wave.txt'}", *arguments])
    assert done.returncode == 0, done.stdout + done.stderr
    return bench.fundamental(*bench.read_samples(folder / "wave.txt"))


def test_fundamental_follows_gm_and_the_ladder_pole(tmp_path):
    fundamental, _ = stream_fundamental(tmp_path, LINEAR)
    assert fundamental == pytest.approx(0.5 * 2e-4 * AMPLITUDE, rel=5e-4)
    pole = [word for word in LINEAR if not word.startswith("+ladder_pole_hz")] + ["+ladder_pole_hz=6e6"]
    with_pole, _ = stream_fundamental(tmp_path, pole)
    assert with_pole == pytest.approx(fundamental / math.sqrt(1 + (1 / 6) ** 2), rel=5e-4)


def test_cubic_term_compresses_and_makes_a_third_harmonic(tmp_path):
    linear, linear_h3 = stream_fundamental(tmp_path, LINEAR)
    cubic = [word for word in LINEAR if not word.startswith("+cubic")] + ["+cubic_per_v2=-0.12"]
    compressed, h3 = stream_fundamental(tmp_path, cubic)
    assert compressed / linear == pytest.approx(1 + 0.75 * -0.12 * AMPLITUDE ** 2, rel=3e-4)
    # the code's own third harmonic, -60.7 dBc, lies in phase with the cubic term's
    assert h3 == pytest.approx(20 * math.log10(10 ** (linear_h3 / 20) + 0.12 * AMPLITUDE ** 2 / 4), abs=0.3)
    assert linear_h3 == pytest.approx(-60.7, abs=0.2)


def test_missing_or_garbled_stream_fails(tmp_path):
    program = compile_bench(tmp_path, STREAM_TB)
    assert run(program, [f"+stream={tmp_path / 'none.txt'}", f"+out={tmp_path / 'wave.txt'}"]).returncode != 0
    (tmp_path / "garbled.txt").write_text("* codes\n0.0000n 1s 0s 0s\n")
    assert run(program, [f"+stream={tmp_path / 'garbled.txt'}", f"+out={tmp_path / 'wave.txt'}"]).returncode != 0


def calibrate(program, arguments):
    done = run(program, arguments)
    assert done.returncode == 0, done.stdout + done.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if line.startswith("case_")}


def test_calibration_trims_either_sign_and_the_chop_removes_the_legs(tmp_path):
    program = compile_bench(tmp_path, CASE_TB)
    unit = 47.6e-9
    # gm_s and gm_dc_s alike, so the bootstrap's settling after ready adds nothing to the period's mean
    settings = [f"+trim_unit_a={unit}", f"+trim_half_a={unit}", "+comp_noise_v=0", "+comp_offset_v=0", "+rcal_ohm=17e3", "+gm_short_s=0",
                "+gm_s=2e-4", "+gm_dc_s=2e-4"]
    for offset, code in ((0.3e-6, 28), (-0.3e-6, 35)):
        result = calibrate(program, [f"+offset_a={offset}", *settings])
        assert result["case_trim_code"] == code
        assert result["case_offset_a"] == pytest.approx(offset + (2 * code - 63) * unit, abs=0.2e-9)
        # the first decision sees the offset with the half step, crossed minus straight, on both legs
        assert result["case_legs_chopped_v"] == pytest.approx(-offset * 2 * 17e3, rel=1e-3)
        long_leg = calibrate(program, [f"+offset_a={offset}", "+rcal_leg_error=0.01", *settings])
        assert long_leg["case_trim_code"] == code
        assert long_leg["case_legs_chopped_v"] == pytest.approx(-offset * 17e3 * 2.01, rel=1e-3)


def test_model_samples_must_be_whole(tmp_path):
    (tmp_path / "short.txt").write_text("0 1 2\n1 1 2\n")
    with pytest.raises(spectrum.MeasureError):
        bench.read_samples(tmp_path / "short.txt")
    with pytest.raises(spectrum.MeasureError):
        bench.read_samples(tmp_path / "missing.txt")
    time = 1.5e-6 + np.arange(1024) / 1024e6
    with pytest.raises(spectrum.MeasureError):
        bench.fundamental(time, np.sin(2 * math.pi * 1e6 * time), np.zeros(1024))
