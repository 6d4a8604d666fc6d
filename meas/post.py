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
from .feedthrough import feedthrough_db, split_terms, tone_phasor
from .pulses import edges, find_pulses, pulse_errors, sample
from .ramp import core_pulse, ramp_slopes
from .wave import WaveformError, read_wrdata, resample

LOGIC_LEVEL = 0.5
SETTLE = 30e-9
RESET_GUARD = 50e-9
RESET_TAIL = 50e-9

COLUMNS = {
    "pulses": ["out", "lo", "strobe", "data", "core", "vtri", "vset"],
    "sequence": ["out", "lo", "strobe", "data", "rst_n"],
    "feedthrough": ["out", "lo", "strobe", "data", "hold", "pol"],
    "range": ["out", "lo", "strobe", "data", "core", "vtri", "vset"],
    "core": ["core", "vtri", "strobe"],
    "switch": ["core", "vtri", "strobe", "segl"],
}
SWITCH_BAND_PCT = 3.0
CODES = (0, 1, 2, 3)


def load(path, kind):
    time, waves = read_wrdata(path, COLUMNS[kind])
    uniform = {}
    for name in COLUMNS[kind]:
        grid, uniform[name] = resample(time, waves[name])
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


def core_figures(time, waves, strobes, judged):
    """Law ratio, rest level and ramp slopes of each judged pulse.

    Each pulse's ramp lies between the last strobe before it and the next
    strobe (or the end of the record).
    """
    rises = sorted(s[0] for s in strobes)
    rows = []
    for pulse in judged:
        before = [r for r in rises if r < pulse.time]
        if not before:
            raise MeasureError("a pulse comes before any strobe")
        start = before[-1]
        later = [r for r in rises if r > pulse.time]
        end = later[0] if later else time[-1]
        fit, rest_pct = core_pulse(time, waves["core"], start, end)
        up, down = ramp_slopes(time, waves["vtri"], start, end)
        inside = (time >= start) & (time <= end)
        vset = float(np.median(waves["vset"][inside]))
        slope = (up - down) / 2
        rows.append({
            "core_sigma": fit.sigma,
            "rest_pct": rest_pct,
            "up": up,
            "down": -down,
            "law_ratio": fit.sigma * 3.0 * slope / vset,
        })
    return rows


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
        return [], []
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
    rows = []
    if "core" in waves:
        rows = core_figures(time, waves, strobes, judged)
        figures["core_sigma_ns"] = 1e9 * float(np.mean([r["core_sigma"] for r in rows]))
        figures["law_ratio"] = float(np.mean([r["law_ratio"] for r in rows]))
        figures["rest_pct"] = max(r["rest_pct"] for r in rows)
        figures["updown_pct"] = max(abs(100.0 * (r["up"] / r["down"] - 1)) for r in rows)
        for index, row in enumerate(rows, 1):
            figures[f"slope_up{index}_mv_ns"] = 1e-6 * row["up"]
            figures[f"slope_down{index}_mv_ns"] = 1e-6 * row["down"]
        if len(rows) > 1:
            figures["first_vs_second_pct"] = 100.0 * (rows[0]["up"] / rows[1]["up"] - 1)
    return measured, rows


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
    phasors = []
    for (start, end), want in zip(windows, (0, 1)):
        inside = (time >= start) & (time <= end)
        pol = waves["pol"][inside]
        if want == 1 and not np.all(pol > level) or want == 0 and not np.all(pol < level):
            raise MeasureError(f"POL is not {want} throughout HOLD window {start * 1e9:.0f} ns")
        phasor = tone_phasor(time, waves["out"], start, end)
        phasors.append(phasor)
        figures[f"leak_pol{want}_mv"] = 1e3 * abs(phasor)

    # peak from the two pulses that follow the hold windows
    last_hold = windows[-1][1]
    after = time > last_hold + 10e-9
    sub = {name: values[after] for name, values in waves.items()}
    report_pulses(time[after], sub, figures)
    if figures.get("pulse_errors", 1) or "peak_mv" not in figures:
        raise MeasureError("the two pulses after the HOLD windows were not both found")

    # split into the terms ahead of and after the POL swap
    ahead, after_swap = split_terms(*phasors)
    peak = figures["peak_mv"] * 1e-3
    figures["ahead_mv"] = 1e3 * ahead
    figures["after_mv"] = 1e3 * after_swap
    figures["ahead_pct"] = 100 * ahead / peak
    figures["after_pct"] = 100 * after_swap / peak
    figures["ft_db"] = feedthrough_db(peak, [abs(phasor) for phasor in phasors])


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
    """Codes 0 to 3 fired in turn, at the low and at the high VSET end."""
    spans = {code: [0.0, 0.0] for code in CODES}
    for slot, end in enumerate(("lo", "hi")):
        time, waves = load(os.path.join(directory, f"wave_{end}.txt"), "range")
        one = {}
        measured, rows = report_pulses(time, waves, one)
        if one.get("pulse_errors", 1) or len(measured) != len(CODES):
            raise MeasureError(f"VSET {end}: not one pulse of the right polarity for each code")
        for code, fit, row in zip(CODES, measured, rows):
            spans[code][slot] = fit.sigma
            figures[f"sigma_c{code}_{end}_ns"] = 1e9 * fit.sigma
            figures[f"law_ratio_c{code}_{end}"] = row["law_ratio"]
        figures[f"rest_pct_{end}"] = one["rest_pct"]
        figures[f"updown_pct_{end}"] = one["updown_pct"]
        figures[f"env_err_{end}_pct"] = one["env_err_pct"]
    figures["sigma_min_ns"] = 1e9 * spans[CODES[0]][0]
    figures["sigma_max_ns"] = 1e9 * spans[CODES[-1]][1]
    figures["overlap_pct"] = overlap_pct({code: tuple(pair) for code, pair in spans.items()})


def report_core(time, waves, figures):
    """The core's own Gaussian (VGREF - VG) after the first trigger."""
    rises = edges(time, waves["strobe"], logic_level(waves), rising=True)
    if not rises.size:
        raise MeasureError("no trigger in the record")
    fit, rest_pct = core_pulse(time, waves["core"], rises[0], time[-1])
    up, down = ramp_slopes(time, waves["vtri"], rises[0], time[-1])
    figures["env_err_pct"] = fit.error_pct
    figures["sigma_ns"] = 1e9 * fit.sigma
    figures["peak_mv"] = 1e3 * fit.peak
    figures["rest_pct"] = rest_pct
    figures["updown_pct"] = abs(100.0 * (up / -down - 1))


def report_switch(time, waves, ref_time, ref_waves, figures):
    """sigma of each core pulse after a finger switch against the settled sigma.

    SEGL may toggle before it settles: the switch is its last rise through half
    its swing before the first trigger, and chatter_ns the time from its first
    rise to that one. SEGL must not fall again once the first trigger has come.
    The settled sigma is the first pulse of the reference run, which holds the new
    finger state from the start. settle_ns is the time from the switch to the first
    fire from which on every pulse is within SWITCH_BAND_PCT; it fails if the last
    one is not.
    """
    segl = waves["segl"]
    level = 0.5 * (float(np.min(segl)) + float(np.max(segl)))
    if float(np.max(segl)) - float(np.min(segl)) < 0.5 * max(float(np.max(segl)), 1e-3):
        raise MeasureError("SEGL does not switch in the record")
    segl_rises = edges(time, segl, level, rising=True)
    segl_falls = edges(time, segl, level, rising=False)
    if not segl_rises.size:
        raise MeasureError("SEGL does not rise in the record")
    rises = edges(time, waves["strobe"], logic_level(waves), rising=True)
    if not rises.size:
        raise MeasureError("no trigger in the record")
    if rises[0] <= segl_rises[0]:
        raise MeasureError("the first trigger comes before the switch")
    if np.any(segl_falls > rises[0]):
        raise MeasureError("SEGL falls again after the first trigger")
    switch = float(segl_rises[segl_rises < rises[0]][-1])
    figures["segl_rises"] = int(segl_rises.size)
    figures["chatter_ns"] = 1e9 * (switch - float(segl_rises[0]))
    ref_rises = edges(ref_time, ref_waves["strobe"], logic_level(ref_waves), rising=True)
    if not ref_rises.size:
        raise MeasureError("no trigger in the reference record")
    ref_fit, _ = core_pulse(ref_time, ref_waves["core"], ref_rises[0], ref_time[-1])
    bounds = list(rises[1:]) + [time[-1]]
    after, errors = [], []
    for index, (start, end) in enumerate(zip(rises, bounds)):
        fit, _ = core_pulse(time, waves["core"], start, end)
        after.append(1e9 * (start - switch))
        errors.append(100.0 * (fit.sigma / ref_fit.sigma - 1.0))
        figures[f"fire{index}_after_switch_ns"] = after[-1]
        figures[f"sigma_err{index}_pct"] = errors[-1]
    if abs(errors[-1]) > SWITCH_BAND_PCT:
        raise MeasureError(f"sigma is {errors[-1]:.2f} % off at the last pulse")
    first = len(errors) - 1
    while first > 0 and abs(errors[first - 1]) <= SWITCH_BAND_PCT:
        first -= 1
    figures["switch_ns"] = 1e9 * switch
    figures["settled_sigma_ns"] = 1e9 * ref_fit.sigma
    figures["sigma_err_max_pct"] = max(errors, key=abs)
    figures["settle_ns"] = after[first]


def run(kind, directory):
    figures = {}
    if kind == "range":
        report_range(directory, figures)
        return figures
    time, waves = load(os.path.join(directory, "wave.txt"), kind)
    if kind == "switch":
        ref_time, ref_waves = load(os.path.join(directory, "wave_ref.txt"), kind)
        report_switch(time, waves, ref_time, ref_waves, figures)
        return figures
    if kind == "pulses":
        report_pulses(time, waves, figures)
    elif kind == "sequence":
        spans = reset_spans(time, waves)
        kept = judged_strobes(strobe_list(time, waves), spans)
        env = envelope(waves["out"], time[1] - time[0])
        pulses = find_pulses(time, waves["out"], waves["lo"], env)
        figures["pulse_errors"] = pulse_errors(pulses, kept, ignore=ignored_pulses(spans))
        figures["pulse_count"] = len(pulses)
    elif kind == "core":
        report_core(time, waves, figures)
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
