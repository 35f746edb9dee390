import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import spectrum  # noqa: E402

FREQUENCY = 1e6
POINTS = 1024


def stream_codes(path, start_ns=1000.0, count=32):
    """The true ladder's codes of one period of the sine, from a code stream file."""
    codes = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if float(words[0].rstrip("n")) >= start_ns - 1e-6:
            codes.append(int("".join(word[0] for word in words[1:9]), 2))
    if len(codes) < count:
        raise spectrum.MeasureError(f"{path} holds {len(codes)} codes of the sine, not {count}")
    return np.array(codes[:count])


def held(codes, periods):
    """Each code held for its sample interval, as whole_periods samples it."""
    return np.tile(np.repeat(codes.astype(float), POINTS // len(codes)), periods)


# WINDOW
# file, start of the window in seconds and whole periods, and the code stream when the file also holds the converter inputs
name, START, PERIODS = sys.argv[1], float(sys.argv[2]), int(sys.argv[3])
codes_file = sys.argv[4] if len(sys.argv) > 4 else None
columns = 4 if codes_file else 2
time, vectors = spectrum.read_columns(Path(os.environ["SIGNOFF_DIR"]) / name, columns)
samples = spectrum.whole_periods(time, vectors[0] - vectors[1], FREQUENCY, START, PERIODS, POINTS)
amplitudes = spectrum.harmonics(samples, PERIODS, 16)
result, levels = spectrum.sfdr(amplitudes)
print(f"fund_diff_ua = {amplitudes[1] * 1e6:.5g}")
print(f"fund_ua = {amplitudes[1] * 0.5e6:.5g}")
for order, level in enumerate(levels, start=2):
    print(f"h{order}_dbc = {level:.4g}")

# SHARES OF THE THIRD HARMONIC
# the code's own H3, what the ladders add to it (code-edge overshoot and INL) and what the converter adds
if codes_file:
    code = spectrum.phasors(held(stream_codes(Path(__file__).resolve().parent / codes_file), PERIODS), PERIODS, 3)
    inputs = spectrum.phasors(spectrum.whole_periods(time, vectors[2] - vectors[3], FREQUENCY, START, PERIODS, POINTS), PERIODS, 3)
    output = spectrum.phasors(samples, PERIODS, 3)
    print(f"code_h3_dbc = {spectrum.level_dbc(code, 3):.4g}")
    print(f"input_h3_dbc = {spectrum.level_dbc(inputs, 3):.4g}")
    print(f"ladder_h3_dbc = {spectrum.residue_dbc(inputs, code, 3):.4g}")
    print(f"converter_h3_dbc = {spectrum.residue_dbc(output, inputs, 3):.4g}")
print(f"sfdr_db = {result:.4g}")
