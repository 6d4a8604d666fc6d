"""LO feedthrough by quadrature

The leak is the 915 MHz phasor over a whole number of LO cycles, taken
against absolute time so that two windows of one record share a phase.
"""
import numpy as np

from .envelope import MeasureError

LO_HZ = 915e6


def tone_phasor(time, values, start, end, frequency=LO_HZ):
    """Complex amplitude of one tone over the whole cycles between start and end.

    A value a cos(2 pi f t + phi) gives a exp(j phi).
    """
    if not np.all(np.isfinite(values)):
        raise MeasureError("feedthrough record holds a value that is not finite")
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
    return complex(in_phase, -quadrature)


def tone_amplitude(time, values, start, end, frequency=LO_HZ):
    """Amplitude of one tone over the whole cycles that fit between start and end."""
    return abs(tone_phasor(time, values, start, end, frequency))


def split_terms(leak_pol0, leak_pol1):
    """Split the two POL states' leaks into the terms ahead of and after the swap.

    The term ahead of the POL swap changes sign with POL, the one after it does
    not: L0 = after - ahead, L1 = after + ahead.
    """
    for leak in (leak_pol0, leak_pol1):
        if not np.isfinite(complex(leak)):
            raise MeasureError("a feedthrough phasor is not finite")
    ahead = abs(leak_pol1 - leak_pol0) / 2
    after = abs(leak_pol1 + leak_pol0) / 2
    return ahead, after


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
