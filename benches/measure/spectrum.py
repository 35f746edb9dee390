import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, count):
    """Columns of an ngspice wrdata file: time and each vector, as arrays."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise MeasureError(f"{path} holds {table.shape[1]} columns, not the {2 * count} of {count} vectors")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError(f"{path} has vectors on different time points")
    return time, [table[:, column] for column in range(1, table.shape[1], 2)]


def whole_periods(time, signal, frequency, start, periods, points=1024):
    """The signal resampled at even steps over whole periods from start."""
    if periods < 1 or points < 8:
        raise MeasureError("the window needs at least one period and eight points a period")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time) > 0):
        raise MeasureError("the signal has gaps or its time does not rise")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    grid = start + np.arange(periods * points) / (points * frequency)
    return np.interp(grid, time, signal)


def harmonics(samples, periods, highest):
    """Amplitude of the mean and of harmonics 1 to highest, from whole periods."""
    spectrum = np.fft.rfft(samples) / len(samples)
    bins = [periods * order for order in range(highest + 1)]
    if bins[-1] >= len(spectrum):
        raise MeasureError("too few points a period for the highest harmonic")
    return [abs(spectrum[0])] + [2 * abs(spectrum[index]) for index in bins[1:]]


def sfdr(amplitudes):
    """SFDR in dB and each harmonic from the second, in dBc, from the list that harmonics gives."""
    fundamental = amplitudes[1]
    if fundamental <= 0:
        raise MeasureError("the fundamental is zero")
    levels = [20 * math.log10(max(value, 1e-30) / fundamental) for value in amplitudes[2:]]
    return -max(levels), levels


def mean(samples):
    return float(np.mean(samples))


def phasors(samples, periods, highest):
    """Complex amplitude of harmonics 0 to highest, from whole periods, each turned as if the fundamental had zero phase."""
    spectrum = np.fft.rfft(samples) / len(samples)
    bins = [periods * order for order in range(highest + 1)]
    if bins[-1] >= len(spectrum):
        raise MeasureError("too few points a period for the highest harmonic")
    values = [spectrum[index] * (1 if order == 0 else 2) for order, index in enumerate(bins)]
    if abs(values[1]) == 0:
        raise MeasureError("the fundamental is zero")
    turn = values[1] / abs(values[1])
    return [value / turn ** order for order, value in enumerate(values)]


def residue_dbc(output, stimulus, order):
    """Level in dBc of what a stage adds to one harmonic, from the phasors of its output and its input.

    Each harmonic is taken relative to its own fundamental, so the stage's gain and delay cancel, and what remains
    is the difference of the two relative harmonics.
    """
    added = output[order] / output[1] - stimulus[order] / stimulus[1]
    return 20 * math.log10(max(abs(added), 1e-30))


def level_dbc(values, order):
    """Level of one harmonic in dBc from a list of phasors or amplitudes."""
    return 20 * math.log10(max(abs(values[order]), 1e-30) / abs(values[1]))
