"""Pulse train spectrum"""
from dataclasses import dataclass

import numpy as np
from scipy.signal import welch

SEGMENT = 16384
OCCUPIED = 0.99


class SpectrumError(Exception):
    pass


@dataclass
class Line:
    power: float
    total: float
    suppression_db: float


def uniform(time, values):
    """Check a record's time axis and return its step."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2 * SEGMENT:
        raise SpectrumError(f"the record holds {time.size} points, fewer than two segments of {SEGMENT}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds values that are not finite")
    steps = np.diff(time)
    step = float(np.median(steps))
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise SpectrumError("the record is not uniformly sampled")
    return step


def psd(values, step, segment=SEGMENT):
    """One-sided power spectral density (V^2/Hz), Welch with Hann segments at half overlap."""
    values = np.asarray(values, float)
    if values.size < 2 * segment:
        raise SpectrumError(f"{values.size} points are fewer than two segments of {segment}")
    return welch(values, fs=1.0 / step, window="hann", nperseg=segment, noverlap=segment // 2,
                 detrend=False, scaling="density")


def occupied_bandwidth(frequency, density, share=OCCUPIED):
    """Band holding `share` of the power, with equal parts left out below and above.

    Returns (low, high) edges in Hz, interpolated on the cumulative power.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 16 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise SpectrumError("the spectrum is short or its frequencies do not rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise SpectrumError("the spectrum holds negative or non-finite densities")
    steps = np.diff(frequency)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (density[1:] + density[:-1]) * steps)))
    total = cumulative[-1]
    if not total > 0:
        raise SpectrumError("the spectrum holds no power")
    share_out = 0.5 * (1.0 - share)
    low = float(np.interp(share_out * total, cumulative, frequency))
    high = float(np.interp((1.0 - share_out) * total, cumulative, frequency))
    return low, high


def cuts(values, step, starts, spacing):
    """The record cut into one row per pulse, each `spacing` long from its start."""
    length = spacing / step
    if abs(length - round(length)) > 1e-6 * length:
        raise SpectrumError(f"the spacing {spacing:.6g} s is not a whole number of {step:.6g} s steps")
    length = int(round(length))
    starts = np.asarray(starts, float)
    first = starts / step
    if np.any(np.abs(first - np.round(first)) > 1e-3):
        raise SpectrumError("a pulse start is off the sample grid")
    first = np.round(first).astype(int)
    if np.any(np.diff(first) != length):
        raise SpectrumError("the pulses are not exactly one spacing apart")
    if first[0] < 0 or first[-1] + length > len(values):
        raise SpectrumError("the pulses run off the record")
    return np.asarray(values, float)[first[0]:first[-1] + length].reshape(len(first), length)


def carrier_line(rows, step, carrier):
    """Power of the coherent part's component at the carrier, against the rows' whole power.

    The rows are the train cut at the same offset from each trigger; their mean,
    the coherent part, repeats every spacing and so holds the train's lines."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[0] < 2:
        raise SpectrumError("the line needs two or more pulses")
    length = rows.shape[1]
    harmonic = carrier * length * step
    if abs(harmonic - round(harmonic)) > 1e-6 * harmonic:
        raise SpectrumError(f"the carrier {carrier:.6g} Hz is no harmonic of the spacing")
    coherent = rows.mean(axis=0)
    phasor = np.dot(coherent, np.exp(-2j * np.pi * round(harmonic) * np.arange(length) / length))
    # a line of amplitude a gives |phasor| = a n / 2, and carries a^2 / 2
    power = 2.0 * abs(phasor) ** 2 / length**2
    total = float(np.mean(rows**2))
    if not total > 0:
        raise SpectrumError("the train holds no power")
    return Line(power=power, total=total, suppression_db=10.0 * np.log10(max(power, 1e-300) / total))
