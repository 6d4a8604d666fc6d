"""Bench post-processing

Run from the project root after an ngspice bench, with SIGNOFF_DIR set (or
--dir): reads the bench's wave.txt and prints figures as name = value.
Any missing input or failed measurement exits non-zero and prints no figure.
"""
import argparse
import os
import sys

import numpy as np

from .envelope import MeasureError, envelope, fit_gaussian
from .feedthrough import feedthrough_db, tone_amplitude
from .pulses import edges, find_pulses, pulse_errors, sample
from .wave import WaveformError, read_wrdata, resample

LOGIC_LEVEL = 0.5
SETTLE = 30e-9
RESET_GUARD = 50e-9
RESET_TAIL = 50e-9

COLUMNS = {
    "pulses": ["out", "lo", "strobe", "data", "core"],
    "sequence": ["out", "lo", "strobe", "data", "rst_n"],
    "feedthrough": ["out", "lo", "strobe", "data", "hold", "pol"],
    "range": ["out", "lo", "strobe", "data", "core"],
}
CODES = (0, 1, 2, 3)
BASELINE = (5e-9, 15e-9)


def load(path, kind):
    time, waves = read_wrdata(path, COLUMNS[kind])
    grid, out = resample(time, waves["out"])
    uniform = {"out": out}
    for name in COLUMNS[kind][1:]:
        uniform[name] = resample(time, waves[name])[1]
    return grid, uniform


def logic_level(waves):
    return LOGIC_LEVEL * max(np.max(waves["strobe"]), 1e-3)


def strobe_list(time, waves):
    level = logic_level(waves)
    rises = edges(time, waves["strobe"], level, rising=True)
    falls = edges(time, waves["strobe"], level, rising=False)
    strobes = []
    for rise in rises:
        after = falls[falls > rise]
        middle = (rise + after[0]) / 2 if after.size else rise + 1e-9
        polarity = 1 if sample(time, waves["data"], middle, level) else -1
        strobes.append((rise, polarity))
    return strobes


def fits(time, env, pulses):
    results = []
    for pulse in pulses:
        span = (pulse.time - 80e-9, pulse.time + 80e-9)
        results.append(fit_gaussian(time, env, center=pulse.time, span=span))
    return results


def report_pulses(time, waves, figures, ignore=()):
    env = envelope(waves["out"], time[1] - time[0])
    pulses = find_pulses(time, waves["out"], waves["lo"], env)
    strobes = strobe_list(time, waves)
    if not strobes:
        raise MeasureError("no strobe in the record")
    figures["pulse_errors"] = pulse_errors(pulses, strobes, ignore=ignore)
    figures["pulse_count"] = len(pulses)
    judged = [p for p in pulses if not any(a <= p.time <= b for a, b in ignore)]
    if not judged:
        return env, pulses, []
    measured = fits(time, env, judged)
    figures["env_err_pct"] = max(f.error_pct for f in measured)
    figures["peak_mv"] = 1e3 * min(f.peak for f in measured)
    figures["sigma_ns"] = 1e9 * float(np.mean([f.sigma for f in measured]))
    for sign, label in ((1, "p"), (-1, "n")):
        chosen = [f for p, f in zip(judged, measured) if p.polarity == sign]
        if chosen:
            figures[f"sigma_{label}_ns"] = 1e9 * chosen[0].sigma
            figures[f"env_err_{label}_pct"] = chosen[0].error_pct
    figures["carrier_phase_deg"] = max((abs(p.phase_deg) if p.polarity > 0 else 180 - abs(p.phase_deg))
                                       for p in judged)
    return env, pulses, measured


def hold_windows(time, waves):
    level = logic_level(waves)
    rises = edges(time, waves["hold"], level, rising=True)
    falls = edges(time, waves["hold"], level, rising=False)
    windows = []
    for rise in rises:
        after = falls[falls > rise]
        if not after.size:
            raise MeasureError("a HOLD window does not close in the record")
        windows.append((rise + SETTLE, after[0] - 2e-9))
    return windows


def report_feedthrough(time, waves, figures):
    windows = hold_windows(time, waves)
    if len(windows) != 2:
        raise MeasureError(f"expected two HOLD windows, found {len(windows)}")
    level = logic_level(waves)
    leaks = []
    for (start, end), want in zip(windows, (0, 1)):
        inside = (time >= start) & (time <= end)
        pol = waves["pol"][inside]
        if want == 1 and not np.all(pol > level) or want == 0 and not np.all(pol < level):
            raise MeasureError(f"POL is not {want} throughout HOLD window {start * 1e9:.0f} ns")
        leak = tone_amplitude(time, waves["out"], start, end)
        leaks.append(leak)
        figures[f"leak_pol{want}_mv"] = 1e3 * leak
    last_hold = windows[-1][1]
    after = time > last_hold + 10e-9
    sub = {name: values[after] for name, values in waves.items()}
    report_pulses(time[after], sub, figures)
    if figures.get("pulse_errors", 1) or "peak_mv" not in figures:
        raise MeasureError("the two pulses after the HOLD windows were not both found")
    figures["ft_db"] = feedthrough_db(figures["peak_mv"] * 1e-3, leaks)


def reset_spans(time, waves):
    """(start, release) of each reset pulse, start moved back by RESET_GUARD."""
    level = logic_level(waves)
    falls = edges(time, waves["rst_n"], level, rising=False)
    rises = edges(time, waves["rst_n"], level, rising=True)
    spans = []
    for fall in falls:
        later = rises[rises > fall]
        release = later[0] if later.size else time[-1]
        spans.append((fall - RESET_GUARD, release))
    return spans


def judged_strobes(strobes, spans):
    """Strobes that a reset may cut are not judged; one after the release is."""
    return [s for s in strobes if not any(a <= s[0] <= b for a, b in spans)]


def ignored_pulses(spans):
    """Pulses peaking from a guarded reset start to 50 ns after its release."""
    return [(a, b + RESET_TAIL) for a, b in spans]


def core_sigma(time, core):
    """Sigma of the baseband Gaussian at the core's output."""
    rest = (time >= BASELINE[0]) & (time <= BASELINE[1])
    return fit_gaussian(time, core - np.mean(core[rest])).sigma


def overlap_pct(spans):
    """Least overlap of adjacent codes' sigma spans, as % of the upper code's low end.

    spans: {code: (sigma at low VSET, sigma at high VSET)}, code 0 the fastest ramp.
    """
    overlaps = []
    for code in sorted(spans)[:-1]:
        upper_low = spans[code + 1][0]
        overlaps.append(100.0 * (spans[code][1] - upper_low) / upper_low)
    if not overlaps:
        raise MeasureError("fewer than two range codes measured")
    return min(overlaps)


def report_range(directory, figures):
    spans = {}
    for code in CODES:
        ends = []
        for end in ("lo", "hi"):
            time, waves = load(os.path.join(directory, f"wave_c{code}{end}.txt"), "range")
            sigma = core_sigma(time, waves["core"])
            figures[f"sigma_core_c{code}_{end}_ns"] = 1e9 * sigma
            ends.append(sigma)
            if (code, end) in ((0, "lo"), (3, "hi")):
                one = {}
                report_pulses(time, waves, one)
                if one.get("pulse_errors", 1) or "sigma_ns" not in one:
                    raise MeasureError(f"code {code}, VSET {end}: no single pulse of the right polarity")
                key = "sigma_min_ns" if code == 0 else "sigma_max_ns"
                figures[key] = one["sigma_ns"]
        spans[code] = tuple(ends)
    figures["overlap_pct"] = overlap_pct(spans)


def run(kind, directory):
    figures = {}
    if kind == "range":
        report_range(directory, figures)
        return figures
    time, waves = load(os.path.join(directory, "wave.txt"), kind)
    if kind == "pulses":
        report_pulses(time, waves, figures)
    elif kind == "sequence":
        spans = reset_spans(time, waves)
        kept = judged_strobes(strobe_list(time, waves), spans)
        env = envelope(waves["out"], time[1] - time[0])
        pulses = find_pulses(time, waves["out"], waves["lo"], env)
        figures["pulse_errors"] = pulse_errors(pulses, kept, ignore=ignored_pulses(spans))
        figures["pulse_count"] = len(pulses)
    elif kind == "feedthrough":
        report_feedthrough(time, waves, figures)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="print a bench's figures from its waveforms")
    parser.add_argument("kind", choices=sorted(COLUMNS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        sys.stderr.write("meas.post: no run folder (set SIGNOFF_DIR or --dir)\n")
        return 2
    try:
        figures = run(args.kind, args.dir)
    except (WaveformError, MeasureError) as error:
        sys.stderr.write(f"meas.post: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
