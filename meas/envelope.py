"""Gaussian envelope measurement

Band-pass around the carrier, Hilbert envelope, and a Gaussian fitted over
+-3 sigma. The envelope error is the RMS residual over that window as a
share of the fitted peak.
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit
from scipy.signal import butter, hilbert, sosfiltfilt

BAND = (0.5e9, 1.4e9)
FIT_SIGMAS = 3.0
FIT_ROUNDS = 12


class MeasureError(Exception):
    pass


@dataclass
class GaussianFit:
    peak: float
    center: float
    sigma: float
    error_pct: float


def bandpass(values, step, band=BAND):
    sos = butter(4, band, btype="bandpass", fs=1.0 / step, output="sos")
    return sosfiltfilt(sos, values)


def envelope(values, step, band=BAND):
    """Carrier envelope of a uniformly sampled signal."""
    return np.abs(hilbert(bandpass(values, step, band)))


def gaussian(time, peak, center, sigma):
    return peak * np.exp(-0.5 * ((time - center) / sigma) ** 2)


def fit_gaussian(time, env, center=None, span=None):
    """Fit A, t0, sigma over +-3 sigma, refitting until the window holds."""
    if span is not None:
        inside = (time >= span[0]) & (time <= span[1])
        time, env = time[inside], env[inside]
    if time.size < 16:
        raise MeasureError("too few points to fit an envelope")
    index = int(np.argmax(env)) if center is None else int(np.argmin(np.abs(time - center)))
    peak = env[index]
    if not peak > 0:
        raise MeasureError("no envelope to fit")
    center = time[index]
    half = env >= peak / 2
    # first guess of sigma from the width at half height around the peak
    left = index
    while left > 0 and half[left - 1]:
        left -= 1
    right = index
    while right < env.size - 1 and half[right + 1]:
        right += 1
    sigma = max((time[right] - time[left]) / 2.3548, 5 * (time[1] - time[0]))
    window = None
    for _ in range(FIT_ROUNDS):
        lo, hi = center - FIT_SIGMAS * sigma, center + FIT_SIGMAS * sigma
        if lo < time[0] or hi > time[-1]:
            raise MeasureError("the +-3 sigma window runs off the record")
        inside = (time >= lo) & (time <= hi)
        try:
            (peak, center, sigma), _ = curve_fit(
                gaussian, time[inside], env[inside], p0=(peak, center, sigma), maxfev=4000
            )
        except RuntimeError as error:
            raise MeasureError(f"the Gaussian fit did not converge: {error}") from None
        sigma = abs(sigma)
        if window is not None and np.count_nonzero(inside ^ window) <= 1:
            break
        window = inside
    else:
        raise MeasureError("the fit window did not settle")
    inside = (time >= center - FIT_SIGMAS * sigma) & (time <= center + FIT_SIGMAS * sigma)
    residual = env[inside] - gaussian(time[inside], peak, center, sigma)
    error_pct = 100.0 * np.sqrt(np.mean(residual**2)) / peak
    return GaussianFit(peak=peak, center=center, sigma=sigma, error_pct=error_pct)
