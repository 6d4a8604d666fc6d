"""Ramp slopes and the baseband Gaussian at the core's output"""
import numpy as np

from .envelope import MeasureError, fit_gaussian

LOW, HIGH = 0.2, 0.8
REST_SPAN = 5e-9


def ramp_lines(time, vtri, start, end):
    """Straight lines (slope V/s, intercept V) fitted to the up and down edges
    of the one ramp between start and end.

    Each fit covers the part of its edge between 20 % and 80 % of the swing.
    """
    inside = (time >= start) & (time <= end)
    t, v = time[inside], vtri[inside]
    if t.size < 16:
        raise MeasureError("too few points for a ramp")
    bottom, top = np.min(v), np.max(v)
    swing = top - bottom
    if swing <= 1e-3:
        raise MeasureError("no ramp in the window")
    apex = int(np.argmax(v))
    band = (v >= bottom + LOW * swing) & (v <= bottom + HIGH * swing)
    lines = []
    for part in (slice(0, apex + 1), slice(apex, v.size)):
        chosen = band[part]
        if np.count_nonzero(chosen) < 8:
            raise MeasureError("a ramp edge has too few points between 20 and 80 % of the swing")
        slope, intercept = np.polyfit(t[part][chosen], v[part][chosen], 1)
        lines.append((float(slope), float(intercept)))
    (up, _), (down, _) = lines
    if up <= 0 or down >= 0:
        raise MeasureError("the ramp does not rise and then fall")
    return lines


def ramp_slopes(time, vtri, start, end):
    """Up and down slopes (V/s) of the one ramp between start and end."""
    (up, _), (down, _) = ramp_lines(time, vtri, start, end)
    return up, down


def core_pulse(time, core, start, end):
    """Fit of the core's Gaussian between start and end, and its rest level.

    The rest level is the core's mean over the 5 ns before start, in % of
    the fitted peak above it.
    """
    rest = (time >= start - REST_SPAN) & (time < start)
    if np.count_nonzero(rest) < 8:
        raise MeasureError("no rest span before the pulse")
    base = float(np.mean(core[rest]))
    inside = (time >= start) & (time <= end)
    fit = fit_gaussian(time[inside], core[inside] - base)
    return fit, 100.0 * base / fit.peak
