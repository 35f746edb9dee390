import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import changeover, spectrum  # noqa: E402

FREQUENCY = 1e6
# one period from half a microsecond after ready, or from the time given
START = float(sys.argv[1]) if len(sys.argv) > 1 else 19.5e-6
PERIODS = 1
# The changeover at ready is read within 200 ns of ready's rise, against the same point one period later, since the
# code stream repeats every microsecond from then on. The step i(t) - i(t + 1 us) keeps the start of the output
# current itself, about -(41.5 uA + the sine's value at ready); the excursion beyond the band between zero and the
# running current is the glitch alone, zero for a clean changeover.
CHANGEOVER_WINDOW = 200e-9

time, (positive, negative, supply) = spectrum.read_columns(Path(os.environ["SIGNOFF_DIR"]) / "top_wave.txt", 3)
for name, current in (("outp", positive), ("outn", negative)):
    amplitudes = spectrum.harmonics(spectrum.whole_periods(time, current, FREQUENCY, START, PERIODS), PERIODS, 1)
    print(f"fund_{name}_ua = {amplitudes[1] * 1e6:.5g}")
    print(f"fund_ua = {amplitudes[1] * 1e6:.5g}")
offset = spectrum.mean(spectrum.whole_periods(time, positive - negative, FREQUENCY, START, PERIODS))
print(f"offset_signed_ua = {offset * 1e6:.5g}")
print(f"offset_after_ua = {abs(offset) * 1e6:.5g}")
print(f"idda_ma = {-spectrum.mean(spectrum.whole_periods(time, supply, FREQUENCY, START, PERIODS)) * 1e3:.5g}")

time_logic, (ready, *_trim) = spectrum.read_columns(Path(os.environ["SIGNOFF_DIR"]) / "trim_wave.txt", 7)
edge = changeover.rising_edge(time_logic, ready)
steps, excursions = {}, {}
for name, current in (("outp", positive), ("outn", negative)):
    steps[name], delay = changeover.step(time, current, edge, CHANGEOVER_WINDOW, 1 / FREQUENCY)
    print(f"changeover_step_{name}_ua = {steps[name] * 1e6:.5g}")
    excursions[name], delay = changeover.excursion(time, current, edge, CHANGEOVER_WINDOW, 1 / FREQUENCY)
    print(f"changeover_{name}_ua = {excursions[name] * 1e6:.5g}")
    print(f"changeover_{name}_delay_ns = {delay * 1e9:.4g}")
print(f"changeover_step_ua = {changeover.worst(steps)[1] * 1e6:.5g}")
print(f"changeover_ua = {changeover.worst(excursions)[1] * 1e6:.5g}")
