"""Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
import numpy as np


class WaveformError(ValueError):
    pass


def load(path):
    """Returns a dict from vector name (as ngspice wrote it, lower case) to a numpy array."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise WaveformError(f"garbled data in {path}: {error}") from error
    if not header or header[0].lower() != "time":
        raise WaveformError(f"{path} has no header line starting with time")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {data.shape[1] if data.size else 0} columns of data for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def data_lines(path):
    """(line number, line) of each line of a text file that is neither blank nor a # comment."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    return [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]


def signal(waves, name):
    for key in (name, f"v({name})", name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise WaveformError(f"no vector {name} among {sorted(waves)}")


def crossings(time, values, level, start=-np.inf, stop=np.inf, direction=0):
    """Times where values cross level within [start, stop), by linear interpolation.

    direction is +1 for rising, -1 for falling, 0 for both.
    """
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = ~above[index]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times[(times >= start) & (times < stop)]


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"time {when:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def average(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule on the simulator's own steps."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:g} to {stop:g} s does not lie inside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.trapezoid(v, t) / (stop - start))
