#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import codes  # noqa: E402
import icarus  # noqa: E402

PERIODS = 256
POINTS = 1024  # points a period, the model's own update grid
BAND = 16  # MHz, in whole multiples of the 1 MHz fundamental
SFDR_LIMIT = 40.0  # dB, the specification's


def read_samples(path, count):
    try:
        samples = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise icarus.RunError(f"cannot read {path}: {error}") from None
    if samples.ndim != 1 or len(samples) != count:
        raise icarus.RunError(f"{path} holds {samples.size} samples, not {count}")
    if not np.all(np.isfinite(samples)):
        raise icarus.RunError(f"{path} holds a sample that is not finite")
    return samples


def spurs(samples, periods, band):
    """Fundamental amplitude, SFDR in dB over every bin up to band harmonics except DC, the worst spur's
    frequency in multiples of the fundamental, and each harmonic from the second in dBc."""
    samples = np.asarray(samples, dtype=float)
    if periods < 1 or len(samples) % periods or len(samples) // periods <= 2 * band:
        raise icarus.RunError("the record needs whole periods with more than two points a period for each harmonic")
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    fundamental = spectrum[periods]
    if not fundamental > 0:
        raise icarus.RunError("the fundamental is zero")
    others = spectrum[1:band * periods + 1].copy()
    others[periods - 1] = 0.0
    index = int(np.argmax(others))
    sfdr = 20 * math.log10(fundamental / max(others[index], 1e-30))
    levels = [20 * math.log10(max(spectrum[order * periods], 1e-30) / fundamental) for order in range(2, band + 1)]
    return fundamental, sfdr, (index + 1) / periods, levels


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else icarus.ROOT / "build" / "records" / "long_spectrum")
    folder.mkdir(parents=True, exist_ok=True)
    phase, _ = codes.choose_phase()
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in codes.sine_codes(phase)))
    try:
        image = icarus.build("spectrum_tb", ["benches/records/spectrum_tb.sv", "model/ashquad_model.sv"], folder)
        arguments = [f"+codes={folder / 'codes.txt'}", f"+out={folder / 'spectrum.txt'}", f"+periods={PERIODS}", f"+points={POINTS}"]
        text = icarus.simulate("spectrum_tb", image, folder, arguments + sys.argv[2:])
        icarus.figures(text, ["spectrum_periods"])
        fundamental, sfdr, frequency, levels = spurs(read_samples(folder / "spectrum.txt", PERIODS * POINTS), PERIODS, BAND)
    except icarus.RunError as error:
        sys.stderr.write(f"long_spectrum: {error}\n")
        return 1
    print(f"periods = {PERIODS}")
    print(f"fund_ua = {fundamental * 0.5e6:.5g}")
    for order, level in enumerate(levels, start=2):
        print(f"h{order}_dbc = {level:.4g}")
    print(f"worst_spur_mhz = {frequency:.6g}")
    print(f"sfdr_db = {sfdr:.4g}")
    met = sfdr >= SFDR_LIMIT
    if not met:
        print(f"missed: SFDR {sfdr:.2f} dB below {SFDR_LIMIT} dB")
    print("long_spectrum: " + ("met" if met else "missed"))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
