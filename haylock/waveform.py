"""Reading ngspice's wrdata files and the clock edges in them."""

import numpy as np


class WaveformError(ValueError):
    """A data file is missing, empty or garbled."""


def read(path):
    """{vector name: column} of a file written with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise WaveformError(f"can't read {path}: {error.strerror}") from None
    except ValueError as error:
        raise WaveformError(f"{path} holds a line that is not numbers: {error}") from None
    if not names or rows.size == 0:
        raise WaveformError(f"{path} holds no data")
    if rows.shape[1] != len(names):
        raise WaveformError(f"{path} names {len(names)} columns and holds {rows.shape[1]}")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path} holds NaN or infinite values")
    return {name.lower(): rows[:, k] for k, name in enumerate(names)}


def falling_edges(time, signal, threshold):
    """Times at which the signal falls through the threshold, interpolated."""
    above = signal > threshold
    starts = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (signal[starts] - threshold) / (signal[starts] - signal[starts + 1])
    return time[starts] + share * (time[starts + 1] - time[starts])
