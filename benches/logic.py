#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "records"))
import icarus  # noqa: E402

# BENCHES
# name, sources, the figure it prints
BENCHES = [
    ("aq_cal_model_tb", ["tests/rtl/aq_cal_model_tb.sv", "rtl/aq_cal.sv", "model/ashquad_model.sv"], "bench_failures"),
    ("aq_cal_reset_tb", ["tests/rtl/aq_cal_reset_tb.sv", "rtl/aq_cal.sv"], "reset_unknown_bits"),
]


def run_bench(name, sources, figure, folder):
    image = icarus.build(name, sources, folder)
    text = icarus.simulate(name, image, folder)
    value = icarus.figures(text, [figure])[figure]
    passed, failed = icarus.summary(text)
    if value != int(value) or value < 0:
        raise icarus.RunError(f"{name}: {figure} = {value} is not a count")
    if (value == 0) != (failed == 0):
        raise icarus.RunError(f"{name}: {figure} = {value:g} against {failed} failed checks")
    return int(value), passed, failed


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    broken = []
    for name, sources, figure in BENCHES:
        try:
            value, passed, failed = run_bench(name, sources, figure, folder)
        except icarus.RunError as error:
            broken.append(str(error))
            continue
        print(f"{name}: {passed} passed, {failed} failed")
        print(f"{figure} = {value}")
    for message in broken:
        sys.stderr.write(message + "\n")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
