"""The real-number model's parameters from block runs, and its agreement with the transistors."""
import math
import re

import numpy as np

from .spectrum import MeasureError


def printed(text, names):
    """Values that ngspice printed as 'name = number', one for each name; a missing or unreadable one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise MeasureError(f"the run printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise MeasureError(f"{name} reads {found[-1]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} is {found[-1]}")
    return values


def read_ac(path, count):
    """Frequency and each complex vector of an ngspice wrdata file of an AC run."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 3 * count:
        raise MeasureError(f"{path} holds {table.shape[1]} columns, not the {3 * count} of {count} complex vectors")
    frequency = table[:, 0]
    for column in range(3, table.shape[1], 3):
        if not np.array_equal(table[:, column], frequency):
            raise MeasureError(f"{path} has vectors on different frequencies")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasureError(f"the frequencies of {path} do not rise from above zero")
    vectors = [table[:, column + 1] + 1j * table[:, column + 2] for column in range(0, table.shape[1], 3)]
    if not all(np.all(np.isfinite(vector)) for vector in vectors):
        raise MeasureError(f"{path} holds a value that is not finite")
    return frequency, vectors


def value_at(frequency, values, target):
    """A complex vector at one frequency, interpolated on a logarithmic frequency axis."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    axis = np.log(frequency)
    return complex(np.interp(math.log(target), axis, values.real), np.interp(math.log(target), axis, values.imag))


def rising_corner(frequency, values, plateau):
    """Lowest frequency at which a high-pass response reaches its plateau over the square root of two."""
    level = np.abs(values) / abs(plateau)
    edge = 1 / math.sqrt(2)
    above = np.nonzero(level >= edge)[0]
    if plateau == 0 or len(above) == 0 or above[0] == 0:
        raise MeasureError("the response does not rise through its corner inside the sweep")
    index = above[0]
    low, high = level[index - 1], level[index]
    share = (math.log(edge) - math.log(low)) / (math.log(high) - math.log(low))
    return math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))


def own_corner(corner_low, corner_high, ratio):
    """A node's own corner from two runs with a bench conductance of 1 and of 1/ratio added to it.

    Each corner is the node's conductance plus the bench's over its capacitance, so the bench's share
    is the difference of the two corners times 1/(ratio - 1)."""
    if ratio <= 1 or corner_high <= corner_low:
        raise MeasureError("the larger bench conductance must give the higher corner")
    return corner_low - (corner_high - corner_low) / (ratio - 1)


def high_pass(frequency, corner):
    ratio = 1j * frequency / corner
    return ratio / (1 + ratio)


def shelf(measured, frequency, low, high, corner, bootstrap):
    """Gm on its shelf between the gates' corner and the bootstrap's, from the complex Gm at one frequency
    where both corners still act, with the model's form
    Gm = low + (shelf - low) H(corner) + (high - shelf) H(corner) H(bootstrap), H a first-order high-pass."""
    gates, node = high_pass(frequency, corner), high_pass(frequency, bootstrap)
    return ((measured - low * (1 - gates) - high * gates * node) / (gates * (1 - node))).real


def pole_from_gain(gain, frequency):
    """Corner of a single pole whose magnitude is gain at the frequency."""
    if not 0 < gain < 1:
        raise MeasureError(f"a gain of {gain:g} is not that of a pole")
    return frequency / math.sqrt(1 / gain ** 2 - 1)


def cubic(stimulus, output):
    """Large-signal gain, small-signal gain and cubic term in 1/V^2 from phasors of a sine run.

    The phasors are turned so that the fundamental has zero phase (spectrum.phasors). For
    y = a1 (x + c x^3) and x = A cos, the third harmonic over the fundamental is (c A^2 / 4) / (1 + 3 c A^2 / 4);
    what the stage adds to the stimulus's own third harmonic is taken as that ratio, in phase with the
    fundamental."""
    amplitude = abs(stimulus[1])
    if amplitude == 0 or abs(output[1]) == 0:
        raise MeasureError("the sine run has no fundamental")
    added = (output[3] / output[1] - stimulus[3] / stimulus[1]).real
    term = 4 * added / (amplitude ** 2 * (1 - 3 * added))
    large = abs(output[1]) / amplitude
    return large, large / (1 + 0.75 * term * amplitude ** 2), term


def trim_law(code_0, code_63, code_32, code_32_half):
    """Unit, half step and offset with no trim current between the outputs, from outp - outn at
    codes 0, 63 and 32, and 32 with trim_half, as (2k - 63) unit - half + offset."""
    unit = (code_63 - code_0) / 126
    if unit <= 0:
        raise MeasureError(f"code 63 gives {code_63:g} A against {code_0:g} A at code 0: the trim law's sign is reversed")
    return unit, code_32 - code_32_half, code_32 - unit


def comparator_error(offset, noise, leg):
    """Output current that the comparator's offset and 3 sigma of its noise stand for: the chopped decision
    sees the output difference times both legs."""
    if noise < 0 or leg <= 0:
        raise MeasureError(f"a noise of {noise:g} V or a leg of {leg:g} Ohm is not physical")
    return (abs(offset) + 3 * noise) / (2 * leg)


def error_pct(model, transistor):
    """Magnitude of the model's difference from the transistors, in percent of the transistor figure."""
    if transistor <= 0 or not math.isfinite(model):
        raise MeasureError(f"cannot compare {model:g} with {transistor:g}")
    return 100 * abs(model - transistor) / transistor
