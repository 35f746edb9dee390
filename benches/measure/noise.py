import math
import re
from pathlib import Path

import numpy as np

from .spectrum import MeasureError

# A device's noise vector in ngspice's summary plot holds its name and, for each
# generator, one more vector with a suffix such as .id, .1overf or _thermal.
PREFIX = re.compile(r"^onoise[._]([a-z])\.(.+)$")
FLICKER = re.compile(r"[._]1overf$")
# The kit's devices are subcircuits around one primitive, whose name ends the path.
KIT_PRIMITIVE = re.compile(r"^(msky130_\w+|rbody|rhead)$")


def read_raw(path):
    """Names and columns of the one plot in an ngspice binary raw file of real vectors."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    lines = data[:at].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds complex vectors")
    first = lines.index("Variables:") + 1 if "Variables:" in lines else None
    if first is None:
        raise MeasureError(f"{path} lists no variables")
    names = [line.split("\t")[2] for line in lines[first:first + count]]
    values = np.frombuffer(data[at + len(marker):], dtype="<f8")
    if len(names) != count or values.size != count * points:
        raise MeasureError(f"{path} holds {values.size} values, not {count} vectors of {points} points")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def device_path(name):
    """The instance path of the device that a noise vector belongs to."""
    match = PREFIX.match(name)
    if not match:
        raise MeasureError(f"{name} is not a device's noise vector")
    parts = match.group(2).split(".")
    if len(parts) > 1 and KIT_PRIMITIVE.match(parts[-1]):
        parts = parts[:-1]
    return ".".join(parts)


def device_spectra(vectors):
    """Frequency, and each device's noise power density and its flicker part, in V^2/Hz.

    A device's total is a vector whose name, with a separator, begins other vectors'
    names; the kit's resistors give two primitives, head and body, summed here. The
    totals must add up to ngspice's own output spectrum.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError("the plot holds no frequency or output spectrum")
    frequency = vectors["frequency"]
    names = [name for name in vectors if PREFIX.match(name)]
    stems = {re.sub(r"[._][^._]+$", "", name) for name in names}
    totals = [name for name in names if name in stems]
    if not totals:
        raise MeasureError("the plot holds no device's noise; the summary argument of noise is missing")
    flicker_parts = {FLICKER.sub("", name): vectors[name] ** 2 for name in names if FLICKER.search(name)}
    power, flicker = {}, {}
    for name in totals:
        path = device_path(name)
        power[path] = power.get(path, 0) + vectors[name] ** 2
        flicker[path] = flicker.get(path, 0) + flicker_parts.get(name, 0 * frequency)
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(power.values())
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        worst = float(np.max(np.abs(summed / total - 1)))
        raise MeasureError(f"the devices' noise differs from the output spectrum by up to {worst:.2%}")
    return frequency, power, flicker


def weighted_power(frequency, density, interval, crossed):
    """Power of n(t) + n(t - T) when crossed, else of n(t) - n(t - T), over the grid.

    The weight 4 cos^2(pi f T) or 4 sin^2(pi f T) is averaged exactly over each cell of
    the grid, so a logarithmic grid that cannot follow its ripple above 1/T still gives
    the mean weight of two there; the density is taken as linear across the cell.
    """
    if np.any(np.diff(frequency) <= 0) or interval <= 0:
        raise MeasureError("the frequency grid does not rise, or the interval is not positive")
    low, high = frequency[:-1], frequency[1:]
    width = high - low
    centre = math.pi * interval * (low + high)
    half = math.pi * interval * width
    small = half < 1e-3
    safe = np.where(small, 1.0, half)
    # 1 - sin(x)/x without cancellation for narrow cells
    short = np.where(small, half ** 2 / 6 - half ** 4 / 120, 1 - np.sin(safe) / safe)
    if crossed:
        mean_weight = 2 * (2 * np.cos(centre / 2) ** 2 - np.cos(centre) * short)
    else:
        mean_weight = 2 * (2 * np.sin(centre / 2) ** 2 + np.cos(centre) * short)
    return float(np.sum(0.5 * (density[:-1] + density[1:]) * width * mean_weight))


def read_netlist(*paths):
    """Each subcircuit's instance lines by lowercase name, with the top level under ''."""
    blocks, current = {"": {}}, ""
    for path in paths:
        text = Path(path).read_text()
        text = re.sub(r"\n\+", " ", text)
        for line in text.splitlines():
            words = re.split(r"[;$]", line, maxsplit=1)[0].split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                blocks[current] = {}
            elif head == ".ends":
                current = ""
            elif head[0] in "xrmc":
                blocks[current][head] = words
    return blocks


def describe(blocks, path):
    """Nets, device and size of an instance path, from the netlists, or the path alone."""
    level = ""
    words = None
    for part in path.split("."):
        words = blocks.get(level, {}).get(part)
        if words is None:
            return path
        level = next((word.lower() for word in reversed(words) if "=" not in word), "")
    nets = [word for word in words[1:] if "=" not in word][:-1]
    sizes = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
    device = words[len(nets) + 1].replace("sky130_fd_pr__", "")
    size = " ".join(f"{key} {sizes[key]}" for key in ("w", "l", "nf") if key in sizes)
    return f"{path} ({device} {size}, nets {' '.join(nets)})"
