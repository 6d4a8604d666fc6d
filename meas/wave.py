"""Waveform files

ngspice `wrdata` writes one (time, value) column pair for each vector.
"""
import os

import numpy as np

STEP = 10e-12


class WaveformError(Exception):
    pass


def read_wrdata(path, names):
    """Return (time, {name: values}) from a wrdata file holding len(names) vectors."""
    if not os.path.exists(path):
        raise WaveformError(f"waveform file {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"waveform file {path} cannot be read: {error}") from None
    if data.size == 0:
        raise WaveformError(f"waveform file {path} is empty")
    if data.shape[1] != 2 * len(names):
        raise WaveformError(
            f"waveform file {path} has {data.shape[1]} columns, expected {2 * len(names)} for {names}"
        )
    time = data[:, 0]
    if data.shape[0] < 16:
        raise WaveformError(f"waveform file {path} has only {data.shape[0]} points")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"waveform file {path} holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"waveform file {path} has time running backwards")
    for column in range(1, len(names)):
        if not np.allclose(data[:, 2 * column], time, rtol=0, atol=1e-15):
            raise WaveformError(f"waveform file {path}: vectors do not share one time axis")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def resample(time, values, step=STEP):
    """Put a waveform on a uniform grid (ngspice steps are uneven)."""
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], values[keep]
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)
