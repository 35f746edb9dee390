#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus  # noqa: E402

CODES = 256
# An endpoint INL of 1 LSB as a cubic bow is an H3 of -46 dBc, inside the -45 dBc that the plan
# allows the compressive terms together; half an LSB of DNL keeps the output monotonic with margin.
INL_LIMIT = 1.0
DNL_LIMIT = 0.5


def read_ramp(path):
    """Differential output at each code, from lines of code and current in ascending code order."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise icarus.RunError(f"cannot read {path}: {error}") from None
    if table.shape != (CODES, 2) or not np.array_equal(table[:, 0], np.arange(CODES)):
        raise icarus.RunError(f"{path} does not hold codes 0 to {CODES - 1} in order")
    if not np.all(np.isfinite(table[:, 1])):
        raise icarus.RunError(f"{path} holds a level that is not finite")
    return table[:, 1]


def inl_dnl(levels):
    """LSB, and INL and DNL of each code in LSB, against the line through the end points."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise icarus.RunError(f"the ramp needs {CODES} finite levels")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if not lsb > 0:
        raise icarus.RunError("the ramp's end points do not rise")
    line = levels[0] + lsb * np.arange(CODES)
    inl = (levels - line) / lsb
    dnl = np.diff(levels) / lsb - 1.0
    return lsb, inl, dnl


def worst(values):
    """Index and value of the entry of largest magnitude."""
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else icarus.ROOT / "build" / "records" / "linearity")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        image = icarus.build("ramp_tb", ["benches/records/ramp_tb.sv", "model/ashquad_model.sv"], folder)
        text = icarus.simulate("ramp_tb", image, folder, [f"+out={folder / 'ramp.txt'}"] + sys.argv[2:])
        icarus.figures(text, ["ramp_codes"])
        lsb, inl, dnl = inl_dnl(read_ramp(folder / "ramp.txt"))
    except icarus.RunError as error:
        sys.stderr.write(f"linearity: {error}\n")
        return 1
    inl_code, inl_worst = worst(inl)
    dnl_step, dnl_worst = worst(dnl)
    print(f"lsb_na = {lsb * 1e9:.4f}")
    print(f"full_scale_ua = {lsb * (CODES - 1) * 1e6:.4f}")
    print(f"inl_lsb = {inl_worst:.4f}")
    print(f"inl_code = {inl_code}")
    print(f"dnl_lsb = {dnl_worst:.4f}")
    print(f"dnl_code = {dnl_step + 1}")
    missed = []
    if abs(inl_worst) > INL_LIMIT:
        missed.append(f"INL {inl_worst:.3f} LSB at code {inl_code} beyond {INL_LIMIT} LSB")
    if abs(dnl_worst) > DNL_LIMIT:
        missed.append(f"DNL {dnl_worst:.3f} LSB at code {dnl_step + 1} beyond {DNL_LIMIT} LSB")
    for message in missed:
        print(f"missed: {message}")
    print("linearity: " + ("missed" if missed else "met"))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
