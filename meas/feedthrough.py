"""LO feedthrough by quadrature

The leak is the 915 MHz amplitude over a whole number of LO cycles.
"""
import numpy as np

from .envelope import MeasureError

LO_HZ = 915e6


def tone_amplitude(time, values, start, end, frequency=LO_HZ):
    """Amplitude of one tone over the whole cycles that fit between start and end."""
    cycles = int(np.floor((end - start) * frequency))
    if cycles < 4:
        raise MeasureError("feedthrough window holds fewer than 4 LO cycles")
    stop = start + cycles / frequency
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 8 * cycles:
        raise MeasureError("feedthrough window is too coarsely sampled")
    t, v = time[inside], values[inside]
    phase = 2 * np.pi * frequency * t
    in_phase = 2 * np.mean(v * np.cos(phase))
    quadrature = 2 * np.mean(v * np.sin(phase))
    return float(np.hypot(in_phase, quadrature))


def feedthrough_db(peak, leaks):
    """Worst ratio of pulse peak to leak, in dB, over the states given."""
    if peak <= 0:
        raise MeasureError("pulse peak is not positive")
    if not leaks:
        raise MeasureError("no feedthrough window measured")
    worst = max(leaks)
    if worst <= 0:
        raise MeasureError("feedthrough amplitude is not positive")
    return 20.0 * np.log10(peak / worst)
