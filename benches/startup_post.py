import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import spectrum, startup  # noqa: E402

# WINDOW
# file and the window after the supply ramp, in seconds
name, start, stop = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
time, columns = spectrum.read_columns(Path(os.environ["SIGNOFF_DIR"]) / name, len(startup.SIGNALS))
for figure, value in startup.figures(startup.window(time, columns, start, stop)).items():
    print(f"{figure} = {value:.5g}")
