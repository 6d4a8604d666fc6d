"""Noise spectra from ngspice"""
import os
import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


class NoiseError(Exception):
    pass


def read_spectrum(path):
    """Return (frequency in Hz, density in V/sqrt(Hz)) from a wrdata file."""
    if not os.path.exists(path):
        raise NoiseError(f"noise spectrum {path} is missing")
    if os.path.getsize(path) == 0:
        raise NoiseError(f"noise spectrum {path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"noise spectrum {path} cannot be read: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 16:
        raise NoiseError(f"noise spectrum {path} is not 16 or more (frequency, density) rows")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(density < 0):
        raise NoiseError(f"noise spectrum {path} holds negative or non-finite values")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"noise spectrum {path}: frequencies do not rise")
    return frequency, density


def density_at(frequency, density, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:.6g} Hz lies outside the spectrum ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    return float(np.interp(at, frequency, density))


def band_rms(frequency, density, band):
    """RMS noise over the band (V), integrating the density squared."""
    low, high = band
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:.6g} to {high:.6g} Hz lies outside the spectrum")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density**2)
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def read_figures(path, names):
    """The named "name = number" lines of a log; each exactly once, each a number."""
    if not os.path.exists(path):
        raise NoiseError(f"log {path} is missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match or match.group(1) not in names:
                continue
            name, text = match.groups()
            if name in found:
                raise NoiseError(f"{path}: {name} printed twice")
            try:
                found[name] = float(text)
            except ValueError:
                raise NoiseError(f"{path}: {name} is not a number ({text!r})") from None
            if not np.isfinite(found[name]):
                raise NoiseError(f"{path}: {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{path} lacks {', '.join(missing)}")
    return found


def operating_point(path):
    """How ngspice found the operating point: "transient" where optran's fallback ran, else "dc"."""
    with open(path) as handle:
        text = handle.read().lower()
    if "transient op" in text:
        return "transient"
    return "dc"
