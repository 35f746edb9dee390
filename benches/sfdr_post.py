import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import spectrum  # noqa: E402

FREQUENCY = 1e6

# WINDOW
# file, start of the window in seconds and whole periods, from the command line
name, START, PERIODS = sys.argv[1], float(sys.argv[2]), int(sys.argv[3])
time, (positive, negative) = spectrum.read_columns(Path(os.environ["SIGNOFF_DIR"]) / name, 2)
samples = spectrum.whole_periods(time, positive - negative, FREQUENCY, START, PERIODS)
amplitudes = spectrum.harmonics(samples, PERIODS, 16)
result, levels = spectrum.sfdr(amplitudes)
print(f"fund_diff_ua = {amplitudes[1] * 1e6:.5g}")
print(f"fund_ua = {amplitudes[1] * 0.5e6:.5g}")
for order, level in enumerate(levels, start=2):
    print(f"h{order}_dbc = {level:.4g}")
print(f"sfdr_db = {result:.4g}")
