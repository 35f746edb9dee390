import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import spectrum  # noqa: E402

FREQUENCY = 1e6
# one period from half a microsecond after ready, or from the time given
START = float(sys.argv[1]) if len(sys.argv) > 1 else 19.5e-6
PERIODS = 1

time, (positive, negative, supply) = spectrum.read_columns(Path(os.environ["SIGNOFF_DIR"]) / "top_wave.txt", 3)
for name, current in (("outp", positive), ("outn", negative)):
    amplitudes = spectrum.harmonics(spectrum.whole_periods(time, current, FREQUENCY, START, PERIODS), PERIODS, 1)
    print(f"fund_{name}_ua = {amplitudes[1] * 1e6:.5g}")
    print(f"fund_ua = {amplitudes[1] * 1e6:.5g}")
offset = spectrum.mean(spectrum.whole_periods(time, positive - negative, FREQUENCY, START, PERIODS))
print(f"offset_signed_ua = {offset * 1e6:.5g}")
print(f"offset_after_ua = {abs(offset) * 1e6:.5g}")
print(f"idda_ma = {-spectrum.mean(spectrum.whole_periods(time, supply, FREQUENCY, START, PERIODS)) * 1e3:.5g}")
