#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus  # noqa: E402

AFTER_LIMIT = 0.2e-6  # A, the specification's offset after calibration
LAW_TOLERANCE = 2e-9  # A, offset in run against the trim law for the code found
READY_CYCLES = 562  # the sequence's 560 and the enable synchroniser's two
NOISE_SIGMAS = 6.0  # a decision this far from its threshold never flips
TOP = 63


def read_sweep(path):
    """Rows of offset before, code, offset left and negative edges from enable to ready."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise icarus.RunError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise icarus.RunError(f"{path} does not hold rows of four finite numbers")
    codes = table[:, 1]
    if not np.array_equal(codes, np.round(codes)) or codes.min() < 0 or codes.max() > TOP:
        raise icarus.RunError(f"{path} holds a code outside 0 to {TOP}")
    return table[:, 0], codes.astype(int), table[:, 2], table[:, 3].astype(int) - 1


def law(before, code, unit):
    """Offset left with trim_half off."""
    return before + (2 * np.asarray(code) - TOP) * unit


def search(before, unit, half):
    """The code that a search without noise ends on: a bit is cleared when the offset with it set is positive."""
    code = 0
    for bit in range(5, -1, -1):
        code |= 1 << bit
        if before + (2 * code - TOP) * unit - half > 0:
            code &= ~(1 << bit)
    return code


def summarize(before, codes, after, cycles, unit, half, margin):
    """Figures of the sweep and the list of misses. Within the span (|before| up to 64 units) the code must
    leave at most half a step, or one code more where the margin allows a decision to flip; beyond it the
    code must sit at its end."""
    before, codes, after, cycles = (np.asarray(values) for values in (before, codes, after, cycles))
    if not (len(before) == len(codes) == len(after) == len(cycles)) or len(before) == 0:
        raise icarus.RunError("the sweep's columns differ in length")
    if not unit > 0 or margin < 0:
        raise icarus.RunError("the trim unit must be positive and the margin not negative")
    edge = (TOP + 1) * unit
    inside = np.abs(before) <= edge
    ideal = np.array([search(value, unit, half) for value in before])
    left = law(before, codes, unit)
    misses = []

    law_error = np.abs(after - left)
    if np.any(law_error > LAW_TOLERANCE):
        point = int(np.argmax(law_error))
        misses.append(f"offset in run {after[point] * 1e9:.2f} nA against {left[point] * 1e9:.2f} nA for code {codes[point]}")
    for point in np.nonzero(inside & (np.abs(left) > unit + margin))[0]:
        misses.append(f"offset {before[point] * 1e9:.1f} nA: code {codes[point]} leaves {left[point] * 1e9:.1f} nA")
    for point in np.nonzero(~inside & (codes != np.where(before > 0, 0, TOP)))[0]:
        misses.append(f"offset {before[point] * 1e9:.1f} nA beyond the span: code {codes[point]}")
    if np.any(cycles != READY_CYCLES):
        misses.append(f"ready after {sorted(set(cycles.tolist()))} cycles")

    figures = {"sweep_points": len(before), "span_points": int(np.sum(inside))}
    if np.any(inside):
        worst = int(np.argmax(np.where(inside, np.abs(after), -1.0)))
        figures["worst_after_na"] = after[worst] * 1e9
        figures["worst_after_before_na"] = before[worst] * 1e9
        figures["rms_after_na"] = float(np.sqrt(np.mean(after[inside] ** 2))) * 1e9
        figures["worst_excess_na"] = max(float(np.max(np.abs(left[inside]))) - unit, 0.0) * 1e9
        if abs(after[worst]) > AFTER_LIMIT:
            misses.append(f"{after[worst] * 1e9:.1f} nA left within the span, beyond {AFTER_LIMIT * 1e9:.0f} nA")
    else:
        misses.append("no point within the span")
    figures["slips"] = int(np.sum(codes != ideal))
    figures["beyond_points"] = int(np.sum(~inside))
    figures["ready_cycles"] = int(cycles.max())
    return figures, misses


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else icarus.ROOT / "build" / "records" / "cal_sweep")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        image = icarus.build("cal_sweep_tb", ["benches/records/cal_sweep_tb.sv", "rtl/aq_cal.sv", "model/ashquad_model.sv"], folder)
        text = icarus.simulate("cal_sweep_tb", image, folder, [f"+out={folder / 'cal_sweep.txt'}"] + sys.argv[2:])
        model = icarus.figures(text, ["trim_unit_a", "trim_half_a", "comp_noise_v", "comp_offset_v", "rcal_ohm", "rcal_leg_error", "sweep_points"])
        before, codes, after, cycles = read_sweep(folder / "cal_sweep.txt")
        if len(before) != model["sweep_points"]:
            raise icarus.RunError(f"{len(before)} rows for {model['sweep_points']:g} points")
        scale = model["rcal_ohm"] * (2 + model["rcal_leg_error"])
        margin = (NOISE_SIGMAS * model["comp_noise_v"] + abs(model["comp_offset_v"])) / scale
        figures, misses = summarize(before, codes, after, cycles, model["trim_unit_a"], model["trim_half_a"], margin)
    except icarus.RunError as error:
        sys.stderr.write(f"cal_sweep: {error}\n")
        return 1
    print(f"noise_na = {model['comp_noise_v'] / scale * 1e9:.4g}")
    print(f"margin_na = {margin * 1e9:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for message in misses[:20]:
        print(f"missed: {message}")
    print("cal_sweep: " + ("missed" if misses else "met"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
