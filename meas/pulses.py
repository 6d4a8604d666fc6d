"""Pulse counting and polarity

A pulse is an envelope maximum above a threshold. Its polarity is the sign
of the carrier against the LO: the output is correlated with the LO over
+-1 sigma around the peak, in phase and in quadrature.
"""
from dataclasses import dataclass

import numpy as np
from scipy.signal import find_peaks, hilbert

from .envelope import MeasureError, bandpass

THRESHOLD = 0.02
MIN_SPACING = 40e-9
MATCH_WINDOW = 400e-9


@dataclass
class Pulse:
    time: float
    peak: float
    polarity: int
    phase_deg: float


def edges(time, logic, level, rising=True):
    """Times at which a logic waveform crosses a level."""
    above = logic > level
    change = np.flatnonzero(above[1:] != above[:-1])
    picked = [i for i in change if above[i + 1] == rising]
    return np.array([time[i + 1] for i in picked])


def sample(time, logic, at, level):
    return np.interp(at, time, logic) > level


def carrier_phase(step, out, lo, center, half_width, time):
    inside = (time >= center - half_width) & (time <= center + half_width)
    lo_bp = bandpass(lo, step)
    analytic = hilbert(lo_bp)
    in_phase = np.sum(out[inside] * np.real(analytic[inside]))
    quadrature = np.sum(out[inside] * np.imag(analytic[inside]))
    # positive when the output lags the LO
    return np.degrees(np.arctan2(quadrature, in_phase))


def find_pulses(time, out, lo, env, threshold=THRESHOLD, spacing=MIN_SPACING):
    """Every pulse in a record: time of its peak, peak, polarity, carrier phase."""
    step = time[1] - time[0]
    if env.max() <= 0:
        return []
    peaks, _ = find_peaks(env, height=threshold, distance=max(1, int(spacing / step)))
    found = []
    out_bp = bandpass(out, step)
    for index in peaks:
        center = time[index]
        peak = env[index]
        above = env > peak * np.exp(-0.5)
        left, right = index, index
        while left > 0 and above[left - 1]:
            left -= 1
        while right < env.size - 1 and above[right + 1]:
            right += 1
        half_width = max((time[right] - time[left]) / 2, 2e-9)
        phase = carrier_phase(step, out_bp, lo, center, half_width, time)
        polarity = 1 if abs(phase) < 90.0 else -1
        found.append(Pulse(time=center, peak=peak, polarity=polarity, phase_deg=phase))
    return found


def pulse_errors(pulses, strobes, ignore=(), window=MATCH_WINDOW):
    """Strobes without exactly one pulse of the right polarity, plus pulses without a strobe.

    strobes: (time, polarity) in order; each takes the first free pulse after it
    and within the window. ignore: (start, end) spans whose pulses are not judged.
    """
    free = [p for p in sorted(pulses, key=lambda p: p.time)
            if not any(start <= p.time <= end for start, end in ignore)]
    errors = 0
    for when, polarity in sorted(strobes):
        match = next((p for p in free if when < p.time <= when + window), None)
        if match is None:
            errors += 1
            continue
        free.remove(match)
        if match.polarity != polarity:
            errors += 1
    return errors + len(free)


def check_pulses(pulses):
    if not pulses:
        raise MeasureError("no pulse found in the record")
    return pulses
