"""Reading ngspice wrdata tables and finding edges in them."""

import math

import numpy as np


class WaveError(ValueError):
    """A table that can't be read, or a signal that isn't there."""


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by lower-case name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column names")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    if not np.all(np.diff(table[names[0]]) > 0):
        raise WaveError(f"{path}: time does not rise")
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError as error:
        raise WaveError(f"no column {name}") from error


def rising_edges(time, signal, threshold):
    """Times where signal crosses threshold upwards, interpolated between samples."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise WaveError(f"{when:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, signal))


def period(time, signal, threshold):
    """Median period of a clock, from its rising edges."""
    edges = rising_edges(time, signal, threshold)
    if len(edges) < 3:
        raise WaveError("fewer than three clock edges")
    result = float(np.median(np.diff(edges)))
    if not math.isfinite(result) or result <= 0:
        raise WaveError("no clock period")
    return result
