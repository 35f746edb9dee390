import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed\s*$")


class RunError(RuntimeError):
    pass


def build(name, sources, folder):
    """Compiles the sources with Icarus into folder/name.vvp; a warning-free compile is not required."""
    image = Path(folder) / f"{name}.vvp"
    # a source's own folder serves its includes
    folders = sorted({str((ROOT / source).parent) for source in sources})
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + [f"-I{folder}" for folder in folders]
    command += [str(ROOT / source) for source in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{name}: cannot start iverilog: {error}") from None
    (Path(folder) / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise RunError(f"{name}: compile failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return image


def simulate(name, image, folder, plusargs=()):
    """Runs a compiled bench from the project's root and returns its output."""
    command = ["vvp", "-n", str(image)] + list(plusargs)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{name}: cannot start vvp: {error}") from None
    text = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise RunError(f"{name}: run failed with status {done.returncode}\n{text[-2000:]}")
    return text


def figures(text, names):
    """The last value printed under each name as 'name = number'; a missing or unreadable one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunError(f"unreadable figure: {line.strip()}") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise RunError(f"figure is not finite: {line.strip()}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"no line for {', '.join(missing)}")
    return found


def summary(text):
    """Passed and failed counts of a bench's closing line, which must exist and count something."""
    counts = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    counts = [match for match in counts if match]
    if not counts:
        raise RunError("no closing line 'N passed, M failed'")
    passed, failed = int(counts[-1].group(1)), int(counts[-1].group(2))
    if passed + failed == 0:
        raise RunError("the bench checked nothing")
    return passed, failed
