"""Records for doc/records.md: the model's width law and train spectrum, the schematic's noise"""
import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
from time import monotonic

import numpy as np

from .envelope import MeasureError, envelope, fit_gaussian
from .model import SETTINGS
from .noise import NoiseError, band_rms, density_at, operating_point, read_figures, read_spectrum
from .spectrum import SpectrumError, carrier_line, cuts, occupied_bandwidth, psd, uniform
from .wave import WaveformError, resample

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "osage_pulse.sv")

SWEEP_VSET = tuple(round(0.28 + 0.01 * index, 3) for index in range(19))
SWEEP_CODES = (0, 1, 2, 3)
SWEEP_TSTOP_NS = 220.0
TARGETS_NS = (4.0, 8.0, 12.0)
SPEC_NS = (4.0, 12.0)

TRAIN_PULSES = 256
TRAIN_SEED = 915
TRAIN_SPACING = 200e-9
TRAIN_LEAD = 30e-9
CARRIER = 915e6
PLOT_BAND = (0.6e9, 1.25e9)

NOISE_SETTING = "8ns"
NOISE_BAND = (0.5e9, 1.4e9)
MIXER_BAND = (1e6, 450e6)
NOISE_FIGURES = (
    "vset_v", "steered_core_peak_mv", "steered_lo_gate_mv", "steered_quad_a1_ua", "steered_quad_a2_ua",
    "steered_tailen_v", "steered_mixer_in_mv", "steered_onoise_total_uv", "balanced_lo_gate_mv",
    "balanced_quad_a1_ua", "balanced_quad_a2_ua", "balanced_onoise_total_uv",
)

PICTURE = (6.4, 4.0)
DPI = 100


class RecordError(Exception):
    pass


FAILURES = (RecordError, MeasureError, SpectrumError, NoiseError, WaveformError, OSError, ValueError)


def say(text):
    print(f"records: {text}", file=sys.stderr, flush=True)


# ---- the model run

def read_params(path):
    """Parameter file as the model reads it: "name = number" lines and # comments."""
    if not os.path.exists(path):
        raise RecordError(f"parameter file {path} is missing")
    values, corner = {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if number == 1:
                match = re.search(r"block runs at (\S+)\s*$", line)
                corner = match.group(1) if match else None
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 3 or parts[1] != "=":
                raise RecordError(f"{path}:{number}: not a 'name = number' line")
            try:
                values[parts[0]] = float(parts[2])
            except ValueError:
                raise RecordError(f"{path}:{number}: {parts[2]!r} is not a number") from None
    if corner is None:
        raise RecordError(f"{path} does not say which corner's block runs wrote it")
    if not values:
        raise RecordError(f"{path} holds no parameters")
    return values, corner


def digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()[:12]


def source(params_path):
    _, corner = read_params(params_path)
    return {"params": os.path.relpath(params_path, ROOT), "params_sha256": digest(params_path), "corner": corner}


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise RecordError(f"{os.path.basename(command[0])} failed (see {log})")
    return text


def compile_model(work, bench):
    binary = os.path.join(work, f"{bench}.vvp")
    run(["iverilog", "-g2012", "-o", binary, MODEL, os.path.join(ROOT, "benches", f"{bench}.sv")],
        os.path.join(work, f"{bench}.iverilog.log"))
    return binary


# ---- width against VSET

def pulse_sigma(path):
    """sigma (s) of one model_pulse record's output envelope."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 1000 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise WaveformError(f"model record {path} is short or garbled")
    grid, out = resample(data[:, 0], data[:, 1])
    return fit_gaussian(grid, envelope(out, grid[1] - grid[0])).sigma


def crossings(vset, sigma, target):
    """VSET where the sampled sigma crosses the target, linear between points."""
    vset, sigma = np.asarray(vset, float), np.asarray(sigma, float)
    if vset.size < 2 or vset.shape != sigma.shape or np.any(np.diff(vset) <= 0):
        raise RecordError("the sweep's VSET points must rise")
    found = []
    for index in range(vset.size - 1):
        a, b = sigma[index] - target, sigma[index + 1] - target
        if a == 0:
            found.append(float(vset[index]))
        elif a * b < 0:
            found.append(float(vset[index] + (vset[index + 1] - vset[index]) * a / (a - b)))
    if sigma[-1] == target:
        found.append(float(vset[-1]))
    return found


def record_sigma(params_path, work):
    binary = compile_model(work, "model_pulse")
    table = {}
    for code in SWEEP_CODES:
        values = []
        for vset in SWEEP_VSET:
            wave = os.path.join(work, "sweep.txt")
            run(["vvp", "-n", binary, f"+osage_params={params_path}", f"+vset={vset}", f"+code={code}",
                 f"+tstop={SWEEP_TSTOP_NS}", f"+wave={wave}"], os.path.join(work, "sweep.log"))
            values.append(pulse_sigma(wave) * 1e9)
        table[code] = values
        say(f"code {code}: sigma {min(values):.2f} to {max(values):.2f} ns over VSET "
            f"{SWEEP_VSET[0]} to {SWEEP_VSET[-1]} V")
    os.remove(os.path.join(work, "sweep.txt"))
    return {
        "vset_v": list(SWEEP_VSET),
        "sigma_ns": {str(code): table[code] for code in SWEEP_CODES},
        "targets": {str(code): {f"{target:g}": crossings(SWEEP_VSET, table[code], target) for target in TARGETS_NS}
                    for code in SWEEP_CODES},
    }


def plot_sigma(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=PICTURE, dpi=DPI)
    axes.axhspan(*SPEC_NS, color="0.9", label="4 to 12 ns")
    for code in SWEEP_CODES:
        axes.plot(result["vset_v"], result["sigma_ns"][str(code)], marker="o", markersize=3, label=f"code {code}")
    axes.set_xlabel("VSET (V)")
    axes.set_ylabel("sigma (ns)")
    axes.set_title("Pulse width against VSET, model at " + result["source"]["corner"])
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---- BPSK train spectrum

def read_train(wave, pulse_list, pulses):
    """(time in s, output) and the pulses' (trigger time in s, polarity +-1)."""
    data = np.loadtxt(wave, ndmin=2)
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise WaveformError(f"train record {wave} is garbled")
    listed = np.loadtxt(pulse_list, ndmin=2)
    if listed.shape != (pulses, 3) or np.any(listed[:, 0] != np.arange(pulses)):
        raise WaveformError(f"pulse list {pulse_list} does not hold {pulses} numbered pulses")
    if not np.all(np.isin(listed[:, 2], (0, 1))):
        raise WaveformError(f"pulse list {pulse_list} holds a polarity other than 0 or 1")
    return data[:, 0] * 1e-9, data[:, 1], listed[:, 1] * 1e-9, 2.0 * listed[:, 2] - 1.0


def train_figures(time, out, triggers, signs):
    step = uniform(time, out)
    # cut starts as offsets from the record's first sample
    starts = triggers - TRAIN_LEAD - time[0]
    rows = cuts(out, step, starts, TRAIN_SPACING)
    line = carrier_line(rows, step, CARRIER)
    same = carrier_line(rows * signs[:, None], step, CARRIER)
    imbalance = float(np.mean(signs))
    expected = imbalance**2 * same.power / line.total

    frequency, density = psd(rows.ravel(), step)
    low, high = occupied_bandwidth(frequency, density)

    pulse = (rows * signs[:, None]).mean(axis=0)
    offsets = np.arange(pulse.size) * step
    fit = fit_gaussian(offsets, envelope(pulse, step))
    figures = {
        "pol_high": int(np.count_nonzero(signs > 0)),
        "sigma_ns": fit.sigma * 1e9,
        "obw_mhz": (high - low) * 1e-6,
        "obw_low_mhz": low * 1e-6,
        "obw_high_mhz": high * 1e-6,
        "line_db": line.suppression_db,
        "imbalance_db": 10.0 * np.log10(max(expected, 1e-300)),
        "power_uv2": line.total * 1e12,
    }
    band = (frequency >= PLOT_BAND[0]) & (frequency <= PLOT_BAND[1])
    return figures, frequency[band], density[band]


def record_train(params_path, work):
    binary = compile_model(work, "model_train")
    settings, spectra = [], {}
    for name, vset, code, _ in SETTINGS:
        wave = os.path.join(work, f"train_{name}.txt")
        pulse_list = os.path.join(work, f"train_{name}.pulses")
        say(f"Icarus: {TRAIN_PULSES} pulses at the {name} setting (VSET {vset} V, code {code})")
        started = monotonic()
        run(["vvp", "-n", binary, f"+osage_params={params_path}", f"+vset={vset}", f"+code={code}",
             f"+pulses={TRAIN_PULSES}", f"+seed={TRAIN_SEED}", f"+wave={wave}", f"+list={pulse_list}"],
            os.path.join(work, f"train_{name}.log"))
        figures, frequency, density = train_figures(*read_train(wave, pulse_list, TRAIN_PULSES))
        os.remove(wave)
        say(f"{name}: OBW {figures['obw_mhz']:.1f} MHz, carrier line {figures['line_db']:.1f} dB "
            f"({monotonic() - started:.0f} s)")
        settings.append({"name": name, "vset_v": vset, "code": code, **figures})
        spectra[name] = (frequency, density)
    return {"pulses": TRAIN_PULSES, "seed": TRAIN_SEED, "spacing_ns": TRAIN_SPACING * 1e9,
            "settings": settings}, spectra


def plot_train(result, spectra, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=PICTURE, dpi=DPI)
    for setting in result["settings"]:
        frequency, density = spectra[setting["name"]]
        axes.plot(frequency * 1e-9, 10 * np.log10(np.maximum(density, 1e-30)), linewidth=0.8,
                  label=f"sigma {setting['name'][:-2]} ns (VSET {setting['vset_v']:.3f} V, code {setting['code']})")
    axes.set_xlim(PLOT_BAND[0] * 1e-9, PLOT_BAND[1] * 1e-9)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], axes.get_ylim()[1] - 90))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("PSD (dB re 1 V$^2$/Hz)")
    axes.set_title(f"Random BPSK train, {result['pulses']} pulses at {result['spacing_ns']:.0f} ns, "
                   f"model at {result['source']['corner']}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---- output noise at the pulse peak

def noise_corner(log):
    with open(log) as handle:
        match = re.search(r"run at (\S+), ([0-9.]+) v, (-?[0-9.]+) c", handle.read(), re.IGNORECASE)
    if not match:
        raise RecordError(f"{log} does not name its corner")
    return {"corner": match.group(1), "vdd_v": float(match.group(2)), "temp_c": float(match.group(3))}


def record_noise(run_dir, model_dir):
    log = os.path.join(run_dir, "run.log")
    figures = read_figures(log, NOISE_FIGURES)
    vset = dict((name, vset) for name, vset, _, _ in SETTINGS)[NOISE_SETTING]
    if abs(figures["vset_v"] - vset) > 1e-3:
        raise RecordError(f"the noise deck ran at VSET {figures['vset_v']:.4f} V, not the {NOISE_SETTING} "
                          f"setting's {vset} V")
    if figures["steered_tailen_v"] < 0.9 * noise_corner(log)["vdd_v"]:
        raise RecordError("the carrier tails were off in the noise run")
    peak = read_figures(os.path.join(model_dir, "command.log"), (f"peak_path_mv_{NOISE_SETTING}",))
    peak_mv = peak[f"peak_path_mv_{NOISE_SETTING}"]

    cases = {}
    for case in ("steered", "balanced"):
        frequency, density = read_spectrum(os.path.join(run_dir, f"noise_{case}.txt"))
        rms = band_rms(frequency, density, NOISE_BAND)
        cases[case] = {
            "density_nv": density_at(frequency, density, CARRIER) * 1e9,
            "rms_uv": rms * 1e6,
            "snr_db": 20 * np.log10(peak_mv * 1e-3 / rms),
            "lo_gate_mv": figures[f"{case}_lo_gate_mv"],
            "quad_ua": (figures[f"{case}_quad_a1_ua"], figures[f"{case}_quad_a2_ua"]),
        }
    frequency, density = read_spectrum(os.path.join(run_dir, "noise_mixer_in.txt"))
    rms = band_rms(frequency, density, MIXER_BAND)
    signal = figures["steered_mixer_in_mv"]
    mixer = {
        "density_nv_10mhz": density_at(frequency, density, 10e6) * 1e9,
        "rms_uv": rms * 1e6,
        "signal_mv": signal,
        "snr_db": 20 * np.log10(abs(signal) * 1e-3 / rms),
    }
    combined = -10 * np.log10(10 ** (-cases["steered"]["snr_db"] / 10) + 10 ** (-mixer["snr_db"] / 10))
    return {
        "run": os.path.relpath(run_dir, ROOT),
        "combined_snr_db": combined,
        **noise_corner(log),
        "operating_point": operating_point(log),
        "vset_v": vset,
        "setting": NOISE_SETTING,
        "core_peak_mv": figures["steered_core_peak_mv"],
        "peak_mv": peak_mv,
        "cases": cases,
        "mixer": mixer,
    }


# ---- the document

def load(work, name):
    path = os.path.join(work, f"{name}.json")
    if not os.path.exists(path):
        raise RecordError(f"{path} is missing: run `make records-{name}` or `make records`")
    with open(path) as handle:
        return json.load(handle)


def save(work, name, result):
    with open(os.path.join(work, f"{name}.json"), "w") as handle:
        json.dump(result, handle, indent=1)


def span(values):
    return ", ".join(f"{value:.3f}" for value in values) if values else "outside"


def write_doc(work, path, picture_dir):
    sigma, train, noise = load(work, "sigma"), load(work, "train"), load(work, "noise")
    origin = sigma["source"]
    if train["source"] != origin or noise["source"] != origin:
        raise RecordError("the records come from different parameter files: rerun `make records`")
    pictures = os.path.relpath(picture_dir, os.path.dirname(os.path.abspath(path)))
    codes = [str(code) for code in SWEEP_CODES]
    lines = []
    add = lines.append

    add(f"<!-- Written by `make records` (meas/records.py) from {origin['params']} (sha256 {origin['params_sha256']}, "
        f"corner {origin['corner']}) and {noise['run']} (corner {noise['corner']}). Do not edit. -->")
    add("# Records from the model and the schematic")
    add("")
    add(f"These records come from one run of the model bench at {origin['corner']}. Its block runs wrote the "
        f"real-number model's parameter file ({origin['params']}), which the two model records read in Icarus. "
        f"The noise record is a small-signal analysis of the schematic at {noise['corner']}. "
        "In that run the model's sigma differed from the transistor path's by "
        + ", ".join(f"{origin['sigma_err_pct'][name]:+.2f}" for name, *_ in SETTINGS[:-1])
        + f" and {origin['sigma_err_pct'][SETTINGS[-1][0]]:+.2f} % at the "
        + ", ".join(name[:-2] for name, *_ in SETTINGS[:-1]) + f" and {SETTINGS[-1][0][:-2]} ns "
        "settings, so read the VSET values below as the model's. Run `make records` to write this page again.")
    add("")

    add("## Width against VSET")
    add("")
    add(f"Source: model, corner {origin['corner']}. The one-pulse testbench (benches/model_pulse.sv) is run at "
        f"every range code and at VSET from {SWEEP_VSET[0]:.2f} to {SWEEP_VSET[-1]:.2f} V in steps of 10 mV. "
        "sigma is fitted to the output's envelope over +-3 sigma, as the sign-off benches measure it.")
    add("")
    add(f"![sigma against VSET]({pictures}/records_sigma.png)")
    add("")
    add("VSET for each width, interpolated between sweep points, where the code reaches it:")
    add("")
    add("| Code | sigma span (ns) | VSET for 4 ns (V) | VSET for 8 ns (V) | VSET for 12 ns (V) |")
    add("|---|---|---|---|---|")
    for code in codes:
        values = sigma["sigma_ns"][code]
        targets = sigma["targets"][code]
        add(f"| {code} | {values[0]:.2f} to {values[-1]:.2f} | " +
            " | ".join(span(targets[f"{target:g}"]) for target in TARGETS_NS) + " |")
    add("")
    add("sigma at each sweep point (ns):")
    add("")
    add("| VSET (V) | " + " | ".join(f"code {code}" for code in codes) + " |")
    add("|---|" + "---|" * len(codes))
    for index, vset in enumerate(sigma["vset_v"]):
        add(f"| {vset:.2f} | " + " | ".join(f"{sigma['sigma_ns'][code][index]:.2f}" for code in codes) + " |")
    add("")

    add("## Spectrum of a random BPSK train")
    add("")
    add(f"Source: model, corner {origin['corner']}. benches/model_train.sv fires {train['pulses']} pulses "
        f"{train['spacing_ns']:.0f} ns apart, with POL drawn for each pulse from a fixed seed ({train['seed']}), "
        "EN high and HOLDQ low throughout, and the strobe timing of the one-pulse testbench. The output is "
        "written every 50 ps. The spacing is exactly 183 LO periods, so every pulse starts at the same LO phase.")
    add("")
    add(f"![spectra of the three settings]({pictures}/records_train.png)")
    add("")
    add("| Setting | VSET (V) | Code | POL high | sigma (ns) | 99 % OBW (MHz) | OBW edges (MHz) "
        "| Carrier line (dB) | Line from POL imbalance (dB) |")
    add("|---|---|---|---|---|---|---|---|---|")
    for setting in train["settings"]:
        add(f"| {setting['name'][:-2]} ns | {setting['vset_v']:.3f} | {setting['code']} | "
            f"{setting['pol_high']} of {train['pulses']} | {setting['sigma_ns']:.2f} | {setting['obw_mhz']:.1f} | "
            f"{setting['obw_low_mhz']:.1f} to {setting['obw_high_mhz']:.1f} | {setting['line_db']:.1f} | "
            f"{setting['imbalance_db']:.1f} |")
    add("")
    add("The power spectral density is a Welch estimate over the whole train (Hann segments of 16384 points, "
        "0.82 us, at half overlap). The occupied bandwidth is the band that holds 99 % of the power, with 0.5 % "
        "left out on each side. For the carrier line, the record is cut into one 200 ns piece per pulse, "
        f"starting {TRAIN_LEAD * 1e9:.0f} ns before its trigger. The mean of the pieces is the train's coherent part. The carrier "
        "line is that part's 915 MHz component, in power, against the whole train's power. "
        "The last column is the line that the unequal count of the two polarities alone would leave, "
        "(mean POL as +-1)^2 times the line of a train of one polarity. sigma is fitted to the envelope of the "
        "mean pulse with its polarity removed.")
    add("")
    if all(abs(setting["line_db"] - setting["imbalance_db"]) < 0.5 for setting in train["settings"]):
        add("Note that the measured line equals the imbalance's line at every setting. The model has no carrier "
            "term that does not follow POL at this corner (its leak parameters are "
            f"{origin['leak_v']:.2g} and {origin['leak_pol_v']:.2g} V), so the line here is set by the "
            "sequence alone, and a balanced sequence would remove it. The transistors' own carrier leak with "
            "mismatch is not in this record.")
        add("")

    add("## Output noise at the pulse peak")
    add("")
    op = ("The DC operating point solved directly (gmin stepping), so optran's transient fallback "
          "(doc/failures.md, op_fallback) did not run.") if noise["operating_point"] == "dc" else (
          "The DC operating point did not solve; it was taken from optran's 20 us transient from zero, as "
          "every configuration does (doc/failures.md, op_fallback).")
    add(f"Source: schematic, corner {noise['corner']} ({noise['vdd_v']:g} V, {noise['temp_c']:g} C), "
        f"ngspice .noise in benches/noise_peak.sp, run through records/records.toml. This is an estimate. "
        f"The deck holds the macro at the peak of a pulse at the {noise['setting'][:-2]} ns setting "
        f"(VSET {noise['vset_v']:.3f} V). Every block of the analog macro is live except trigen, whose ramp "
        "output VTRI is replaced by a source that follows VAPEX. At the apex the core's output has no slope "
        "against VTRI, so the ramp's own noise would not reach the output. RAMP and EN are driven high and "
        f"HOLDQ low. The core stands {noise['core_peak_mv']:.1f} mV from its reference. {op}")
    add("")
    add("The LO is frozen at two phases by DC currents into the quad's gate bias resistors, with the LO port's "
        "50 ohm sources left in place.")
    add("")
    add("| LO phase | Quad gate difference (mV) | QA1 and QA2 (uA) | Density at 915 MHz (nV/rtHz) "
        "| RMS, 0.5 to 1.4 GHz (uV) | Peak / RMS (dB) |")
    add("|---|---|---|---|---|---|")
    names = {"steered": "positive peak, quad steered", "balanced": "zero crossing, quad balanced"}
    for case, name in names.items():
        figures = noise["cases"][case]
        add(f"| {name} | {round(figures['lo_gate_mv'], 1) + 0.0:.1f} | {figures['quad_ua'][0]:.1f} and {figures['quad_ua'][1]:.1f} "
            f"| {figures['density_nv']:.2f} | {figures['rms_uv']:.0f} | {figures['snr_db']:.1f} |")
    add("")
    mixer = noise["mixer"]
    add(f"The peak is the output envelope's peak at this setting in the model bench's transistor path, "
        f"{noise['peak_mv']:.1f} mV (schematic with the extracted core, same run as the parameter file). "
        "Peak / RMS is 20 log10 of the peak amplitude over the RMS noise in the band.")
    add("")
    add("With the LO frozen, the analysis is time-invariant, so it leaves out the noise that the switching quad "
        "moves from baseband onto the carrier. That part is estimated at the mixer's input (YP against YN) at "
        "the steered point, where the signal is the DC level of the pulse peak:")
    add("")
    add("| Node | Signal at peak (mV) | Density at 10 MHz (nV/rtHz) | RMS, 1 to 450 MHz (uV) | Signal / RMS (dB) |")
    add("|---|---|---|---|---|")
    add(f"| mixer input | {mixer['signal_mv']:.1f} | {mixer['density_nv_10mhz']:.1f} | {mixer['rms_uv']:.0f} | "
        f"{mixer['snr_db']:.1f} |")
    add("")
    add("The quad moves 1 to 450 MHz of baseband onto 0.5 to 1.4 GHz with the signal's own gain, so you should "
        "expect the output's ratio in that band near the mixer input's rather than near the frozen-LO figures. "
        f"Added in power to the steered figure, the two give {noise['combined_snr_db']:.1f} dB. "
        "Noise below 1 MHz is left out, as it is slow against a pulse.")
    add("")

    with open(path, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    say(f"wrote {path}")


# ---- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.records")
    parser.add_argument("record", choices=("sigma", "train", "noise", "doc"))
    parser.add_argument("--model-run", required=True, help="the model bench's run folder at one corner")
    parser.add_argument("--noise-run", help="the noise_peak run folder")
    parser.add_argument("--work", default="build/records")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)

    params_path = os.path.join(args.model_run, "model.params")
    started = monotonic()
    try:
        os.makedirs(args.work, exist_ok=True)
        origin = source(params_path)
        params, _ = read_params(params_path)
        origin["leak_v"], origin["leak_pol_v"] = params["leak_v"], params["leak_pol_v"]
        errors = read_figures(os.path.join(args.model_run, "command.log"),
                              tuple(f"sigma_err_pct_{name}" for name, *_ in SETTINGS))
        origin["sigma_err_pct"] = {name: errors[f"sigma_err_pct_{name}"] for name, *_ in SETTINGS}
        if args.record == "sigma":
            result = record_sigma(params_path, args.work)
            result["source"] = origin
            plot_sigma(result, os.path.join(args.doc, "records_sigma.png"))
            save(args.work, "sigma", result)
        elif args.record == "train":
            result, spectra = record_train(params_path, args.work)
            result["source"] = origin
            plot_train(result, spectra, os.path.join(args.doc, "records_train.png"))
            save(args.work, "train", result)
        elif args.record == "noise":
            if not args.noise_run:
                raise RecordError("--noise-run is needed for the noise record")
            result = record_noise(args.noise_run, args.model_run)
            result["source"] = origin
            for case, figures in result["cases"].items():
                say(f"noise, LO {case}: {figures['density_nv']:.2f} nV/rtHz at 915 MHz, "
                    f"{figures['rms_uv']:.0f} uV over 0.5 to 1.4 GHz, peak/rms {figures['snr_db']:.1f} dB")
            save(args.work, "noise", result)
        else:
            write_doc(args.work, os.path.join(args.doc, "records.md"), args.doc)
    except FAILURES as error:
        say(str(error))
        return 1
    say(f"{args.record} took {monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
