"""Datasheet plots from the sign-off runs"""
import argparse
import glob
import os
import re
import sys
import tomllib

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .envelope import MeasureError, envelope, gaussian  # noqa: E402
from .post import fits, load  # noqa: E402
from .pulses import find_pulses  # noqa: E402
from .wave import WaveformError  # noqa: E402

CONFIG = "signoff/osage_pulse.toml"
CORNER = "tt"
SETTINGS = (("pulse_4ns", "4 ns setting"), ("pulse_8ns", "8 ns setting"), ("pulse_12ns", "12 ns setting"))
FEEDTHROUGH = "feedthrough"
FEEDTHROUGH_FIGURE = "feedthrough.ft_db"

ENVELOPE_PNG = "pulse_envelopes_tt.png"
FEEDTHROUGH_PNG = "feedthrough_seeds_tt.png"
LAYOUT_PNG = "gcore_layout.png"
CAPTIONS = "plots.txt"

HALF_SPAN = 45e-9
SIZE_IN = (6.4, 4.0)
DPI = 100
SIGMA_AGREEMENT = 1e-4

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
RUN_TITLE = re.compile(r"^\* run at (\w+), (.+)$")
EXTRACTED = re.compile(r"(?m)^\* (\w+), extracted by ")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
MISMATCH_LIB = re.compile(r"(?m)^\.lib \S+ \w+_mismatch\s*$")
SEED_OPTION = re.compile(r"(?m)^\.option .*\bseed=(\d+)\b")


class PlotError(Exception):
    pass


# ---- sign-off runs

def out_folders(folders, name):
    """Output folders of one configuration under the folders given.

    A folder may be one output folder itself (it holds spec/) or a signoff
    build folder. In a build folder the whole run's folder (NAME) is taken
    alone where it exists, else every `signoff sim` folder (NAME.sim.*), so
    that a whole run is never mixed with older runs of single benches.
    """
    found = []
    for folder in folders:
        if not os.path.isdir(folder):
            raise PlotError(f"{folder} is not a folder")
        if os.path.isdir(os.path.join(folder, "spec")):
            found.append(folder)
            continue
        whole = os.path.join(folder, name)
        if os.path.isdir(os.path.join(whole, "spec")):
            found.append(whole)
        else:
            found += sorted(path for path in glob.glob(os.path.join(folder, f"{name}.sim.*"))
                            if os.path.isdir(os.path.join(path, "spec")))
    if not found:
        raise PlotError(f"no signoff output of {name} in {', '.join(folders)}")
    return found


def run_kind(out):
    return "signoff sim" if ".sim." in os.path.basename(os.path.normpath(out)) else "signoff run"


def only_one(hits, what):
    if not hits:
        raise PlotError(f"no run folder of {what}")
    if len(hits) > 1:
        raise PlotError(f"{what} was run in {len(hits)} folders ({', '.join(hits)}); name one of them")
    return hits[0]


def bench_run(outs, bench, corner=CORNER):
    """The one run folder of a bench at a corner, without mismatch."""
    hits = [os.path.join(out, "spec", bench, corner) for out in outs
            if os.path.isdir(os.path.join(out, "spec", bench, corner))]
    return only_one(hits, f"{bench} at {corner} in {', '.join(outs)}")


def sample_runs(outs, bench, corner=CORNER):
    """Run folders of a bench's mismatch samples at a corner, {seed: folder}, from one output folder."""
    holding = []
    for out in outs:
        seeds = {}
        folder = os.path.join(out, "spec", bench)
        for entry in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
            match = SAMPLE_FOLDER.match(entry)
            if match and match[1] == corner:
                seeds[int(match[2])] = os.path.join(folder, entry)
        if seeds:
            holding.append((out, seeds))
    only_one([out for out, _ in holding], f"{bench} samples at {corner} in {', '.join(outs)}")
    return holding[0][1]


def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def read_figures(path):
    """A run's post log: every line is 'name = number', and there is at least one."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise PlotError(f"{path}:{number}: cannot read {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {text!r} is not a number") from None
        if not np.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} is {text}")
        if name in figures:
            raise PlotError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    if not figures:
        raise PlotError(f"{path} holds no figure")
    return figures


def run_conditions(run, corner=CORNER):
    """Corner and conditions from the title of the run's deck, which must be at the corner asked."""
    path = os.path.join(run, "run.sp")
    first = read_text(path).splitlines()[:1]
    match = RUN_TITLE.match(first[0].strip()) if first else None
    if not match:
        raise PlotError(f"{path}: the title line does not name the run's corner")
    if match[1] != corner:
        raise PlotError(f"{path}: run at {match[1]}, not at {corner}")
    return match[2]


def run_seed(run):
    """The mismatch seed of a run, None for a run without mismatch."""
    path = os.path.join(run, "run.sp")
    text = read_text(path)
    if not MISMATCH_LIB.search(text):
        return None
    seeds = SEED_OPTION.findall(text)
    if len(seeds) != 1:
        raise PlotError(f"{path}: mismatch models without one seed option")
    return int(seeds[0])


def check_seeds(runs):
    """Each sample's deck draws the seed its folder is named after; nominal runs draw none.

    runs: (seed or None, run folder) pairs.
    """
    for seed, run in runs:
        if run_seed(run) != seed:
            raise PlotError(f"{run}: the deck's mismatch seed is {run_seed(run)}, not {seed}")


def netlist_view(run):
    """What the run simulated: schematics, and the cells taken from their extracted layouts."""
    path = os.path.join(run, "cells.spice")
    text = read_text(path)
    if not text.startswith("* The cells of bench "):
        raise PlotError(f"{path} is not a bench's cell netlist")
    extracted = EXTRACTED.findall(text)
    if not extracted:
        return "schematics"
    if len(extracted) == 1:
        return f"schematics, {extracted[0]} from its extracted layout"
    return f"schematics, {', '.join(extracted)} from their extracted layouts"


def one_view(runs):
    views = {netlist_view(run) for run in runs}
    conditions = {run_conditions(run) for run in runs}
    if len(views) != 1 or len(conditions) != 1:
        raise PlotError(f"the runs differ in netlist or conditions: {sorted(views | conditions)}")
    return views.pop(), conditions.pop()


# ---- limits

def spec_rows(config):
    """[[spec]] rows of a configuration and of the files it includes, paths from the project root."""
    with open(config, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{config}: {error}") from None
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        if not os.path.isfile(path):
            raise PlotError(f"{config} includes {path}, which is missing")
        rows += spec_rows(path)
    return rows


def feedthrough_limits(rows, figure=FEEDTHROUGH_FIGURE):
    """(row, min) of the binding and the stretch row on the figure, and their sample count."""
    chosen = [row for row in rows if row.get("figure") == figure]
    binding = [row for row in chosen if not row.get("stretch")]
    stretch = [row for row in chosen if row.get("stretch")]
    if len(binding) != 1 or len(stretch) != 1:
        raise PlotError(f"expected one binding and one stretch row on {figure}, found "
                        f"{len(binding)} and {len(stretch)}")
    for row in binding + stretch:
        if "min" not in row or "max" in row:
            raise PlotError(f"row {row.get('name')} does not hold {figure} to a minimum alone")
    samples = {row.get("samples") for row in binding + stretch}
    if len(samples) != 1 or not isinstance(next(iter(samples)), int):
        raise PlotError(f"the rows on {figure} do not share one sample count")
    return (binding[0]["name"], binding[0]["min"]), (stretch[0]["name"], stretch[0]["min"]), samples.pop()


# ---- measurements

def positive_pulse(run):
    """The DATA 1 pulse of a pulse bench: its record around the pulse and its Gaussian fit."""
    try:
        time, waves = load(os.path.join(run, "wave.txt"), "pulses")
        env = envelope(waves["out"], time[1] - time[0])
        pulses = find_pulses(time, waves["out"], waves["lo"], env)
        measured = fits(time, env, pulses)
    except (WaveformError, MeasureError) as error:
        raise PlotError(f"{run}: {error}") from None
    chosen = [fit for pulse, fit in zip(pulses, measured) if pulse.polarity > 0]
    if not chosen:
        raise PlotError(f"{run}: no pulse in phase with the LO")
    return time, waves["out"], env, chosen[0]


def check_against_post(run, fit):
    """The fit must give the sigma that the bench's own post-processing printed."""
    path = os.path.join(run, "post.log")
    figures = read_figures(path)
    if "sigma_p_ns" not in figures:
        raise PlotError(f"{path} has no sigma_p_ns")
    if abs(fit.sigma * 1e9 / figures["sigma_p_ns"] - 1) > SIGMA_AGREEMENT:
        raise PlotError(f"{path}: sigma_p_ns {figures['sigma_p_ns']} against {fit.sigma * 1e9:.6g} "
                        "from wave.txt; the folder holds parts of two runs")


def seed_figures(runs, name="ft_db"):
    """{seed: figure} from the post log of each sample's run."""
    values = {}
    for seed, run in sorted(runs.items()):
        figures = read_figures(os.path.join(run, "post.log"))
        if name not in figures:
            raise PlotError(f"{os.path.join(run, 'post.log')} has no {name}")
        values[seed] = figures[name]
    return values


def worst_and_best(values):
    """Seeds of the least and the greatest figure (feedthrough in dB: least is worst)."""
    if not values:
        raise PlotError("no sample to rank")
    worst = min(sorted(values), key=lambda seed: values[seed])
    best = max(sorted(values), key=lambda seed: values[seed])
    return worst, best


# ---- figures

def plot_envelopes(pulses, title, path):
    figure, axes = plt.subplots(len(pulses), 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    for axis, (label, (time, out, env, fit)) in zip(axes, pulses):
        shift = time - fit.center
        inside = np.abs(shift) <= HALF_SPAN
        axis.plot(shift[inside] * 1e9, out[inside] * 1e3, lw=0.3, color="tab:blue", label="OUTP - OUTN")
        axis.plot(shift[inside] * 1e9, env[inside] * 1e3, lw=1.0, color="tab:orange", label="envelope")
        model = gaussian(time[inside], fit.peak, fit.center, fit.sigma)
        fitted, = axis.plot(shift[inside] * 1e9, model * 1e3, "k--", lw=0.8)
        axis.add_artist(axis.legend([fitted], [f"Gaussian: sigma {fit.sigma * 1e9:.2f} ns, "
                                               f"peak {fit.peak * 1e3:.1f} mV"],
                                    title=label, title_fontsize=7, alignment="left", loc="upper left",
                                    fontsize=7, framealpha=0.9))
        axis.set_xlim(-HALF_SPAN * 1e9, HALF_SPAN * 1e9)
        axis.set_ylim(-250, 250)
        axis.set_ylabel("mV", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time from the envelope's peak (ns)", fontsize=8)

    # the 4 ns pulse leaves the first panel's right half free for the traces' legend
    axes[0].legend(loc="upper right", fontsize=7, framealpha=0.9)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout(h_pad=0.3)
    figure.savefig(path)
    plt.close(figure)


def plot_feedthrough(values, limit, stretch, title, path):
    seeds = sorted(values)
    worst, best = worst_and_best(values)
    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axis.bar([str(seed) for seed in seeds], [values[seed] for seed in seeds], color="tab:blue", width=0.6)
    axis.bar([str(worst)], [values[worst]], color="tab:red", width=0.6,
             label=f"worst, sample {worst}: {values[worst]:.1f} dB")
    axis.axhline(limit[1], color="k", lw=1.0, label=f"{limit[0]}: {limit[1]:g} dB")
    axis.axhline(stretch[1], color="k", lw=1.0, ls="--", label=f"{stretch[0]}: {stretch[1]:g} dB")
    axis.set_ylim(0, max(max(values.values()), stretch[1]) * 1.15)
    axis.set_xlabel("mismatch sample (seed)", fontsize=8)
    axis.set_ylabel("feedthrough below pulse peak (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(loc="upper left", fontsize=7, framealpha=0.9, ncol=3)
    axis.grid(alpha=0.3, axis="y")
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---- main

def out_of(run):
    """The output folder that holds a run folder (OUT/spec/BENCH/POINT)."""
    return os.path.dirname(os.path.dirname(os.path.dirname(run)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the sign-off runs at tt")
    parser.add_argument("folders", nargs="+", metavar="FOLDER",
                        help="signoff build folders (build/signoff) or output folders of single runs")
    parser.add_argument("output", metavar="OUTPUT", help="folder for the plots and plots.txt")
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)
    try:
        captions = make_plots(args.folders, args.output, args.config)
    except PlotError as error:
        sys.stderr.write(f"meas.plots: {error}\n")
        return 1
    path = os.path.join(args.output, CAPTIONS)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(captions) + "\n")
    print(f"meas.plots: wrote {path}")
    return 0


def make_plots(folders, output, config):
    if not os.path.isdir(output):
        raise PlotError(f"{output} is not a folder")
    name = os.path.splitext(os.path.basename(config))[0]
    outs = out_folders(folders, name)
    print(f"meas.plots: output folders {', '.join(outs)}")

    # find every run and read every figure before any plot is written
    pulse_runs = [bench_run(outs, bench) for bench, _ in SETTINGS]
    check_seeds([(None, run) for run in pulse_runs])
    limit, stretch, samples = feedthrough_limits(spec_rows(config))
    seed_runs = sample_runs(outs, FEEDTHROUGH)
    if len(seed_runs) != samples:
        raise PlotError(f"{len(seed_runs)} samples of {FEEDTHROUGH} at {CORNER}, the rows ask for {samples}")
    check_seeds(sorted(seed_runs.items()))
    pulse_view, pulse_conditions = one_view(pulse_runs)
    seed_view, seed_conditions = one_view(list(seed_runs.values()))

    # fit the DATA 1 pulse at each setting
    pulses = []
    for (bench, label), run in zip(SETTINGS, pulse_runs):
        print(f"meas.plots: fitting the DATA 1 pulse of {run}")
        time, out, env, fit = positive_pulse(run)
        check_against_post(run, fit)
        print(f"meas.plots: {bench} sigma {fit.sigma * 1e9:.3f} ns, peak {fit.peak * 1e3:.1f} mV")
        pulses.append((label, (time, out, env, fit)))

    # read the feedthrough of each sample
    print(f"meas.plots: reading {len(seed_runs)} samples of {FEEDTHROUGH}")
    values = seed_figures(seed_runs)
    worst, best = worst_and_best(values)
    print(f"meas.plots: ft_db worst {values[worst]:.2f} dB (sample {worst}), "
          f"best {values[best]:.2f} dB (sample {best})")

    # plot both
    path = os.path.join(output, ENVELOPE_PNG)
    plot_envelopes(pulses, f"DATA 1 pulse at {CORNER}, {pulse_view}", path)
    print(f"meas.plots: wrote {path}")
    path = os.path.join(output, FEEDTHROUGH_PNG)
    plot_feedthrough(values, limit, stretch,
                     f"LO feedthrough, {len(values)} mismatch samples at {CORNER}, {seed_view}", path)
    print(f"meas.plots: wrote {path}")

    # caption each plot with its runs
    kinds = " and ".join(sorted({run_kind(out_of(run)) for run in pulse_runs}))
    sigmas = ", ".join(f"{fit.sigma * 1e9:.2f}" for _, (_, _, _, fit) in pulses)
    peaks = ", ".join(f"{fit.peak * 1e3:.1f}" for _, (_, _, _, fit) in pulses)
    samples_glob = os.path.join(os.path.dirname(seed_runs[worst]), f"{CORNER}_sample_*")
    command = " ".join(["python3 -m meas.plots", *folders, output])
    return [
        f"# Written by `{command}` from the runs named below; do not edit.",
        f"{ENVELOPE_PNG}: output (OUTP - OUTN), its envelope and the fitted Gaussian of the DATA 1 pulse at the "
        f"4, 8 and 12 ns settings (sigma {sigmas} ns, peak {peaks} mV); {kinds} at {CORNER} "
        f"({pulse_conditions}), {pulse_view}; run folders {', '.join(pulse_runs)}",
        f"{FEEDTHROUGH_PNG}: LO feedthrough below the pulse peak (ft_db, the worse POL state) of each of "
        f"{len(values)} mismatch samples, worst {values[worst]:.1f} dB (sample {worst}), best {values[best]:.1f} dB (sample {best}), "
        f"against the rows {limit[0]} ({limit[1]:g} dB) and {stretch[0]} ({stretch[1]:g} dB) of {config}; "
        f"{run_kind(out_of(seed_runs[worst]))} at {CORNER} ({seed_conditions}), {seed_view}; "
        f"run folders {samples_glob}",
        f"{LAYOUT_PNG}: the Gaussian core's layout, drawn by `make layout-png` from build/gds/gcore.gds "
        "(layout/gcore.py); not made by this script",
    ]


if __name__ == "__main__":
    sys.exit(main())
