"""Reading and measuring the waveforms that ngspice writes with wrdata."""

import warnings
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def column_name(token):
    name = token.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


class Waves:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.columns = {name: data[:, index] for index, name in enumerate(names)}
        self.time = self.columns["time"]

    def __getitem__(self, name):
        if name not in self.columns:
            listed = " ".join(self.names)
            raise WaveError(f"{self.path}: no column {name} (it has: {listed})")
        return self.columns[name]

    def __contains__(self, name):
        return name in self.columns

    def at(self, name, instant):
        return value_at(self.time, self[name], instant)


def read(path):
    """Waves of a file written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    try:
        with path.open() as stream:
            header = stream.readline().split()
    except OSError as error:
        raise WaveError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise WaveError(f"{path}: not a text file") from None
    if not header:
        raise WaveError(f"{path}: no header line of names")
    names = [column_name(token) for token in header]
    if names[0] != "time":
        raise WaveError(f"{path}: the first column is {header[0]}, not time "
                        "(wrdata needs wr_singlescale and wr_vecnames)")
    for name in names:
        if names.count(name) > 1:
            raise WaveError(f"{path}: column {name} appears twice")

    # Rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=1, comments=None, ndmin=2)
    except ValueError as error:
        locate_bad_row(path, names)
        raise WaveError(f"{path}: {error}") from None
    if data.shape[0] < 2:
        raise WaveError(f"{path}: fewer than two rows of data")
    if data.shape[1] != len(names):
        locate_bad_row(path, names)
        raise WaveError(f"{path}: {data.shape[1]} values a row under {len(names)} names")
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise WaveError(f"{path}: row {row + 1} of data has {names[column]} = {data[row, column]}")

    # Time order
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise WaveError(f"{path}: row {row + 1} of data has time {data[row, 0]:.9g}, which does not increase "
                        "(set numdgt=15 before wrdata, because its default 9 digits can print two steps alike)")
    return Waves(path, names, data)


def locate_bad_row(path, names):
    """Raises with the line number of the first row that is short, long or not numeric."""
    with path.open() as stream:
        for number, line in enumerate(stream, 1):
            tokens = line.split()
            if number == 1 or not tokens:
                continue
            if len(tokens) != len(names):
                raise WaveError(f"{path}:{number}: {len(tokens)} values under {len(names)} names")
            for column, token in enumerate(tokens):
                try:
                    float(token)
                except ValueError:
                    raise WaveError(f"{path}:{number}: {token} under {names[column]} is not a number") from None


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise WaveError(f"{instant:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(instant, time, values))


def crossings(time, values, level):
    """Interpolated times at which values cross level, with +1 for rising and -1 for falling."""
    difference = np.asarray(values, dtype=float) - level
    above = difference > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    before = difference[index]
    after = difference[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * before / (before - after)
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def rising(time, values, level):
    times, directions = crossings(time, values, level)
    return times[directions > 0]


def falling(time, values, level):
    times, directions = crossings(time, values, level)
    return times[directions < 0]


def first_after(times, instant):
    later = times[times > instant]
    return float(later[0]) if later.size else None


def last_before(times, instant):
    earlier = times[times <= instant]
    return float(earlier[-1]) if earlier.size else None


def rise_time(time, values, low, high, instant):
    """Time from low to high on the rising edge that passes through instant."""
    start = last_before(rising(time, values, low), instant)
    if start is None:
        raise WaveError(f"no rising crossing of {low:.4g} V up to {instant:.6g} s")
    ends = rising(time, values, high)
    ends = ends[ends >= instant]
    if not ends.size:
        raise WaveError(f"no rising crossing of {high:.4g} V from {instant:.6g} s on")
    end = float(ends[0])
    return end - start


def settling_time(time, values, target, band, start, end):
    """Time from start to the last entry of values into target +- band up to end."""
    error = np.asarray(values, dtype=float) - target
    value_at(time, error, start)
    final = value_at(time, error, end)
    if abs(final) > band:
        raise WaveError(f"{final:.4g} V off target at {end:.6g} s, outside the band of {band:.4g} V")

    # The last crossing of either band edge before end must be an entry, because the signal is
    # inside the band at end. Negating the error keeps -band itself inside the band.
    upper, _ = crossings(time, error, band)
    lower, _ = crossings(time, -error, band)
    edges = np.concatenate([upper, lower])
    edges = edges[(edges >= start) & (edges <= end)]
    entry = edges.max() if edges.size else start
    return float(entry - start)
