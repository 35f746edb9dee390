import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import noise  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

# aq_cal opens autozero at tick 24 of a search step and clocks the latch at tick 41
CLOCK_PERIOD = 31.25e-9
INTERVAL = 17 * CLOCK_PERIOD
SIGMAS = 3
LISTED = 8


def part(path):
    """Which half of a decision a device's noise enters, by its instance path.

    The comparator and the Rcal legs with their capacitor switches stay where they are
    when cal_swap crosses the converter's outputs, so they enter as n(t2) - n(t1).
    Everything else lies ahead of the crossing: converter, trim, bias, ladders, the
    transmission gates and the logic that drives them, as n(t2) + n(t1).
    """
    if path.startswith("xcomp."):
        return "comparator"
    if path.startswith(("xcalload.xrcal_", "xcalload.xcsw_")):
        return "legs"
    return "converter"


folder = Path(os.environ["SIGNOFF_DIR"])
scale = {}
for line in (folder / "noise_decision.txt").read_text().splitlines():
    key, value = line.split()
    scale[key] = float(value)
for key in ("preamp_gain", "r_legs", "storage_v"):
    if not math.isfinite(scale.get(key, math.nan)) or scale[key] <= 0:
        raise MeasureError(f"noise_decision.txt gives no positive {key}")

frequency, density, flicker = noise.device_spectra(noise.read_raw(folder / "noise_decision.raw"))

# WEIGHTED POWER AT THE PREAMPLIFIER OUTPUT
powers, flicker_powers, parts = {}, {}, {}
for path, values in density.items():
    parts[path] = part(path)
    crossed = parts[path] == "converter"
    powers[path] = noise.weighted_power(frequency, values, INTERVAL, crossed)
    flicker_powers[path] = noise.weighted_power(frequency, flicker[path], INTERVAL, crossed)

# REFERRED TO THE OUTPUT THROUGH BOTH LEGS
gain, legs = scale["preamp_gain"], scale["r_legs"]
storage_power = (scale["storage_v"] * gain) ** 2
total_power = sum(powers.values()) + storage_power


def nanoamps(power):
    return SIGMAS * math.sqrt(power) / gain / legs * 1e9


for name in ("converter", "comparator", "legs"):
    group = sum(power for path, power in powers.items() if parts[path] == name)
    print(f"{name}_noise_na = {nanoamps(group):.4g}")
converter_flicker = sum(power for path, power in flicker_powers.items() if parts[path] == "converter")
print(f"converter_flicker_na = {nanoamps(converter_flicker):.4g}")
print(f"storage_noise_na = {nanoamps(storage_power):.4g}")
print(f"decision_noise_uv = {math.sqrt(total_power) / gain * 1e6:.4g}")
print("calibration_noise_na is a .noise estimate: 3 sigma of the weighted decision noise over Rp + Rn")
print(f"calibration_noise_na = {nanoamps(total_power):.4g}")

# LARGEST DEVICES
blocks = noise.read_netlist(folder / "cells.spice", folder / "run.sp")
print(f"Largest shares of the decision's noise power, weighted as the decision sees each device (T {INTERVAL * 1e9:.2f} ns)")
for path in sorted(powers, key=powers.get, reverse=True)[:LISTED]:
    share = powers[path] / total_power
    flicker_share = flicker_powers[path] / powers[path] if powers[path] > 0 else 0
    print(f"  {share:6.1%} {parts[path]:10s} {flicker_share:4.0%} flicker  {noise.describe(blocks, path)}")
