#!/usr/bin/env python3
"""Draws the datasheet's figures from a sign-off run: python3 doc/plots.py build/signoff/ashquad/spec RUN."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
matplotlib.rcParams["axes.titlesize"] = 9
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FREQUENCY = 1e6
HIGHEST = 16
OUTPUT = Path(__file__).resolve().parent


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUTPUT / name)
    plot.close(figure)


# OUTPUT SPECTRUM
# one whole period from 1.5 us, as the sfdr bench measures it
def spectra(runs, label):
    figure, axis = plot.subplots(figsize=(7, 3.2), dpi=100)
    orders = np.arange(2, HIGHEST + 1)
    for offset, corner in zip((-0.25, 0.0, 0.25), CORNERS):
        time, (positive, negative, _, _) = spectrum.read_columns(runs / "sfdr" / corner / "sfdr_wave.txt", 4)
        samples = spectrum.whole_periods(time, positive - negative, FREQUENCY, 1.5e-6, 1)
        _, levels = spectrum.sfdr(spectrum.harmonics(samples, 1, HIGHEST))
        axis.bar(orders + offset, np.maximum(levels, -120) + 120, bottom=-120, width=0.25, label=corner)
    axis.axhline(-40, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("harmonic of 1 MHz")
    axis.set_ylabel("level (dBc)")
    axis.set_ylim(-120, 0)
    axis.set_title(f"Differential output harmonics, full-scale sine, converter extracted ({label})")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right")
    save(figure, "spectrum.png")


# GM TIMES R OVER FREQUENCY
def transconductance(runs, label):
    figure, axis = plot.subplots(figsize=(7, 3.2), dpi=100)
    for corner in CORNERS:
        data = np.loadtxt(runs / "gm" / corner / "gm_sweep.txt")
        axis.semilogx(data[:, 0], data[:, 1], label=corner)
    for bound in (0.97, 1.03):
        axis.axhline(bound, color="black", linewidth=0.8, linestyle="--")
    axis.axvline(FREQUENCY, color="gray", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("Gm x R")
    axis.set_title(f"Effective transconductance times replica R, converter extracted ({label})")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="lower left")
    save(figure, "gm_r.png")


# CALIBRATION TRACE
def calibration(runs, label, corner="tt"):
    folder = runs / "top" / corner
    time, (positive, negative, _) = spectrum.read_columns(folder / "top_wave.txt", 3)
    trim_time, (_, *bits) = spectrum.read_columns(folder / "trim_wave.txt", 7)
    level = 0.5 * np.max(bits[0])
    code = sum((np.asarray(bit) > level).astype(int) << (5 - index) for index, bit in enumerate(bits))
    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(7, 4.4), dpi=100)
    upper.plot(time * 1e6, positive * 1e6, label="I(outp)", linewidth=0.8)
    upper.plot(time * 1e6, negative * 1e6, label="I(outn)", linewidth=0.8)
    upper.set_ylabel("output current (uA)")
    upper.set_title(f"Power-up, calibration and 1 MHz sine, converter extracted, {corner} ({label})")
    upper.grid(alpha=0.3)
    upper.legend(loc="lower left")
    lower.step(trim_time * 1e6, code, where="post", linewidth=0.8)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("trim code")
    lower.set_ylim(-2, 65)
    lower.grid(alpha=0.3)
    save(figure, f"calibration_{corner}.png")


# OFFSET BEFORE AND AFTER TRIM
def offsets(runs, label):
    values = {}
    with open(runs / "values.csv", newline="") as table:
        for row in csv.DictReader(table):
            if row["row"] in ("offset_before", "offset_after"):
                corner = row["where"].split(" sample")[0]
                values.setdefault((row["row"], corner), []).append(float(row["value"]))
    figure, axis = plot.subplots(figsize=(7, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        before = values.get(("offset_before", corner), [])
        after = values.get(("offset_after", corner), [])
        if not before or not after:
            raise SystemExit(f"values.csv holds no offsets at {corner}")
        axis.scatter(np.full(len(before), index - 0.1), before, marker="o", color="tab:blue",
                     label="before trim, signed" if index == 0 else None)
        axis.scatter(np.full(len(after), index + 0.1), after, marker="x", color="tab:red",
                     label="after calibration, magnitude" if index == 0 else None)
    for bound in (-3.0, 3.0):
        axis.axhline(bound, color="gray", linewidth=0.8, linestyle=":")
    axis.axhline(0.2, color="black", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("differential offset (uA)")
    axis.set_title(f"Offset over the mismatch samples ({label})")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right")
    save(figure, "offset.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: doc/plots.py SPEC_FOLDER RUN_LABEL")
    runs, label = Path(sys.argv[1]), sys.argv[2]
    spectra(runs, label)
    transconductance(runs, label)
    calibration(runs, label)
    offsets(runs, label)


if __name__ == "__main__":
    main()
