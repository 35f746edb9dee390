#!/usr/bin/env python3
"""Draws the whole-circuit run's output currents: python3 doc/plots.py RUN_FOLDER CORNER."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import spectrum  # noqa: E402


def main():
    folder, corner = Path(sys.argv[1]), sys.argv[2]
    time, (positive, negative, _) = spectrum.read_columns(folder / "top_wave.txt", 3)
    figure, axis = plot.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(time * 1e6, positive * 1e6, label="I(outp)", linewidth=0.8)
    axis.plot(time * 1e6, negative * 1e6, label="I(outn)", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output current (uA)")
    axis.set_title(f"Power-up, calibration and 1 MHz sine, converter extracted, {corner}")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / f"top_{corner}.png")


if __name__ == "__main__":
    main()
