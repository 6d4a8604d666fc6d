"""Datasheet plots: runs found, figures read and picked"""
import os
import re

import numpy as np
import pytest

from meas import plots
from meas.plots import PlotError
from meas.wave import STEP

LO = 915e6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def cells_text(extracted=("gcore",)):
    parts = ["* The cells of bench x"]
    parts += [f"* {name}, extracted by Magic\n.subckt {name} A B\n.ends {name}" for name in extracted]
    parts += ["* bias\n.subckt bias A B\n.ends bias"]
    return "\n".join(parts) + "\n"


def deck_text(corner="tt", seed=None):
    suffix = "_mismatch" if seed else ""
    return (f"* run at {corner}, 1.2 V, 27 C\n.lib /kit/cornerMOSlv.lib mos_tt{suffix}\n"
            f".lib /kit/cornerDIO.lib dio_tt\n.option seed={seed or 1} method=gear\n.end\n")


def make_run(folder, corner="tt", post="ft_db = 30\n", extracted=("gcore",), seed=None):
    match = re.search(r"_sample_(\d+)$", folder)
    seed = int(match[1]) if seed is None and match else seed
    write(os.path.join(folder, "run.sp"), deck_text(corner, seed))
    write(os.path.join(folder, "cells.spice"), cells_text(extracted))
    if post is not None:
        write(os.path.join(folder, "post.log"), post)


def pulse_pair(first_sign, first_sigma, second_sigma, length=300e-9):
    """wave.txt of a pulse bench: two Morlet pulses at 100 and 220 ns, the first of first_sign."""
    time = np.arange(0, length, STEP)
    carrier = np.cos(2 * np.pi * LO * time)
    out = np.zeros_like(time)
    for center, sign, sigma in ((100e-9, first_sign, first_sigma), (220e-9, -first_sign, second_sigma)):
        out += sign * 0.15 * np.exp(-0.5 * ((time - center) / sigma) ** 2) * carrier
    columns = [out, 0.1 * carrier] + [np.zeros_like(time)] * 5
    data = np.column_stack([part for values in columns for part in (time, values)])
    return data


def write_pulse_run(folder, first_sign=1, sigmas=(5e-9, 9e-9), post_sigma=None):
    make_run(folder, post=None)
    data = pulse_pair(first_sign, *sigmas)
    os.makedirs(folder, exist_ok=True)
    np.savetxt(os.path.join(folder, "wave.txt"), data, fmt="%.6e")
    positive = sigmas[0] if first_sign > 0 else sigmas[1]
    sigma = positive * 1e9 if post_sigma is None else post_sigma
    write(os.path.join(folder, "post.log"), f"pulse_errors = 0\nsigma_p_ns = {sigma:.6g}\n")


# ---- post logs

def test_read_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("ft_db = 31.25\nleak_pol0_mv = 4.1e-01\n\n")
    assert plots.read_figures(str(path)) == {"ft_db": 31.25, "leak_pol0_mv": 0.41}


@pytest.mark.parametrize("text", [
    "ft_db = 31.2\nmeas.post: the +-3 sigma window runs off the record\n",
    "ft_db = thirty\n",
    "ft_db = nan\n",
    "ft_db = 31\nft_db = 32\n",
    "ft_db 31\n",
    "",
])
def test_garbled_post_log_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(PlotError):
        plots.read_figures(str(path))


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_figures(str(tmp_path / "post.log"))


def test_seed_figures_need_the_figure(tmp_path):
    make_run(str(tmp_path / "tt_sample_1"), post="ft_db = 30\n")
    make_run(str(tmp_path / "tt_sample_2"), post="leak_pol0_mv = 1\n")
    runs = {1: str(tmp_path / "tt_sample_1"), 2: str(tmp_path / "tt_sample_2")}
    with pytest.raises(PlotError, match="no ft_db"):
        plots.seed_figures(runs)


@pytest.mark.parametrize("values, worst, best", [
    ({1: 29.6, 2: 47.0, 3: 35.2}, 1, 2),
    ({1: 47.0, 2: 29.6, 3: 35.2}, 2, 1),
    ({1: 35.2, 2: 47.0, 3: 29.6}, 3, 2),
])
def test_worst_and_best_any_order(values, worst, best):
    assert plots.worst_and_best(values) == (worst, best)


def test_worst_of_nothing_fails():
    with pytest.raises(PlotError):
        plots.worst_and_best({})


# ---- limits

def test_limits_from_the_project_config(monkeypatch):
    monkeypatch.chdir(ROOT)
    limit, stretch, samples = plots.feedthrough_limits(plots.spec_rows(plots.CONFIG))
    assert limit == ("lo_feedthrough", 25)
    assert stretch == ("lo_feedthrough_stretch", 35)
    assert samples == 20


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_limits_through_include_any_order(tmp_path, monkeypatch, order):
    rows = ['[[spec]]\nname = "loose"\nfigure = "feedthrough.ft_db"\nmin = 20\nsamples = 5\n',
            '[[spec]]\nname = "tight"\nfigure = "feedthrough.ft_db"\nmin = 40\nsamples = 5\nstretch = true\n']
    monkeypatch.chdir(tmp_path)
    write(str(tmp_path / "limits.toml"), rows[order[0]])
    write(str(tmp_path / "top.toml"), 'include = "limits.toml"\n' + rows[order[1]])
    limit, stretch, samples = plots.feedthrough_limits(plots.spec_rows("top.toml"))
    assert limit == ("loose", 20)
    assert stretch == ("tight", 40)
    assert samples == 5


def test_limits_need_both_rows():
    rows = [{"name": "loose", "figure": "feedthrough.ft_db", "min": 20, "samples": 5}]
    with pytest.raises(PlotError, match="stretch"):
        plots.feedthrough_limits(rows)


def test_limits_need_one_sample_count():
    rows = [{"name": "loose", "figure": "feedthrough.ft_db", "min": 20, "samples": 5},
            {"name": "tight", "figure": "feedthrough.ft_db", "min": 40, "samples": 20, "stretch": True}]
    with pytest.raises(PlotError, match="sample count"):
        plots.feedthrough_limits(rows)


# ---- run folders

def test_whole_run_taken_alone(tmp_path):
    make_run(str(tmp_path / "osage_pulse" / "spec" / "pulse_4ns" / "tt"))
    make_run(str(tmp_path / "osage_pulse.sim.pulse_4ns" / "spec" / "pulse_4ns" / "tt"))
    outs = plots.out_folders([str(tmp_path)], "osage_pulse")
    assert outs == [str(tmp_path / "osage_pulse")]
    assert plots.run_kind(outs[0]) == "signoff run"


def test_sim_runs_without_a_whole_run(tmp_path):
    make_run(str(tmp_path / "osage_pulse.sim.pulse_4ns" / "spec" / "pulse_4ns" / "tt"))
    make_run(str(tmp_path / "osage_pulse.sim.feedthrough" / "spec" / "feedthrough" / "tt_sample_1"))
    make_run(str(tmp_path / "gcore" / "spec" / "core" / "tt"))
    outs = plots.out_folders([str(tmp_path)], "osage_pulse")
    assert len(outs) == 2
    assert plots.bench_run(outs, "pulse_4ns").endswith(os.path.join("pulse_4ns", "tt"))
    assert plots.run_kind(outs[0]) == "signoff sim"


def test_missing_bench_fails(tmp_path):
    make_run(str(tmp_path / "osage_pulse" / "spec" / "pulse_4ns" / "tt"))
    outs = plots.out_folders([str(tmp_path)], "osage_pulse")
    with pytest.raises(PlotError, match="pulse_8ns at tt"):
        plots.bench_run(outs, "pulse_8ns")


def test_bench_in_two_sim_folders_fails(tmp_path):
    make_run(str(tmp_path / "osage_pulse.sim.pulse_8ns" / "spec" / "pulse_8ns" / "tt"))
    make_run(str(tmp_path / "osage_pulse.sim.pulse_4ns+pulse_8ns" / "spec" / "pulse_8ns" / "tt"))
    outs = plots.out_folders([str(tmp_path)], "osage_pulse")
    with pytest.raises(PlotError, match="2 folders"):
        plots.bench_run(outs, "pulse_8ns")


def test_no_output_folder_fails(tmp_path):
    with pytest.raises(PlotError, match="no signoff output"):
        plots.out_folders([str(tmp_path)], "osage_pulse")


def test_sample_runs(tmp_path):
    bench = tmp_path / "osage_pulse" / "spec" / "feedthrough"
    for folder in ("tt", "tt_sample_2", "tt_sample_10", "tt_sample_1", "ss_cold_sample_3"):
        make_run(str(bench / folder))
    runs = plots.sample_runs([str(tmp_path / "osage_pulse")], "feedthrough")
    assert sorted(runs) == [1, 2, 10]
    assert runs[10] == str(bench / "tt_sample_10")


def test_samples_in_two_folders_fail(tmp_path):
    for out in ("osage_pulse.sim.feedthrough", "osage_pulse.sim.feedthrough+pulse_4ns"):
        make_run(str(tmp_path / out / "spec" / "feedthrough" / "tt_sample_1"))
    outs = plots.out_folders([str(tmp_path)], "osage_pulse")
    with pytest.raises(PlotError, match="2 folders"):
        plots.sample_runs(outs, "feedthrough")


# ---- netlist and conditions

def test_netlist_view(tmp_path):
    make_run(str(tmp_path / "a"))
    make_run(str(tmp_path / "b"), extracted=())
    make_run(str(tmp_path / "c"), extracted=("gcore", "s2d"))
    assert plots.netlist_view(str(tmp_path / "a")) == "schematics, gcore from its extracted layout"
    assert plots.netlist_view(str(tmp_path / "b")) == "schematics"
    assert plots.netlist_view(str(tmp_path / "c")) == "schematics, gcore, s2d from their extracted layouts"


def test_garbled_cell_netlist_fails(tmp_path):
    make_run(str(tmp_path / "a"))
    write(str(tmp_path / "a" / "cells.spice"), ".subckt gcore A B\n")
    with pytest.raises(PlotError, match="cell netlist"):
        plots.netlist_view(str(tmp_path / "a"))


def test_run_at_another_corner_fails(tmp_path):
    make_run(str(tmp_path / "a"), corner="ss_cold")
    with pytest.raises(PlotError, match="not at tt"):
        plots.run_conditions(str(tmp_path / "a"))
    write(str(tmp_path / "a" / "run.sp"), "osage-pulse pulse pair\n")
    with pytest.raises(PlotError, match="title line"):
        plots.run_conditions(str(tmp_path / "a"))


def test_seeds(tmp_path):
    make_run(str(tmp_path / "tt_sample_3"))
    make_run(str(tmp_path / "tt"))
    assert plots.run_seed(str(tmp_path / "tt_sample_3")) == 3
    assert plots.run_seed(str(tmp_path / "tt")) is None
    plots.check_seeds([(3, str(tmp_path / "tt_sample_3")), (None, str(tmp_path / "tt"))])


@pytest.mark.parametrize("seed, folder", [(4, "tt_sample_3"), (None, "tt_sample_3"), (3, "tt")])
def test_wrong_seed_fails(tmp_path, seed, folder):
    make_run(str(tmp_path / "tt_sample_3"))
    make_run(str(tmp_path / "tt"))
    with pytest.raises(PlotError, match="seed"):
        plots.check_seeds([(seed, str(tmp_path / folder))])


def test_mismatch_without_seed_fails(tmp_path):
    make_run(str(tmp_path / "tt_sample_3"))
    write(str(tmp_path / "tt_sample_3" / "run.sp"), deck_text(seed=3).replace(".option seed=3 ", ".option "))
    with pytest.raises(PlotError, match="one seed"):
        plots.run_seed(str(tmp_path / "tt_sample_3"))


def test_runs_on_two_netlists_fail(tmp_path):
    make_run(str(tmp_path / "a"))
    make_run(str(tmp_path / "b"), extracted=())
    with pytest.raises(PlotError, match="differ"):
        plots.one_view([str(tmp_path / "a"), str(tmp_path / "b")])


# ---- pulses

@pytest.mark.parametrize("first_sign, sigmas, want", [(1, (5e-9, 9e-9), 5e-9), (-1, (5e-9, 9e-9), 9e-9)])
def test_positive_pulse_picked_by_polarity(tmp_path, first_sign, sigmas, want):
    run = str(tmp_path / "run")
    write_pulse_run(run, first_sign, sigmas)
    _, _, _, fit = plots.positive_pulse(run)
    assert fit.sigma == pytest.approx(want, rel=0.01)
    assert fit.peak == pytest.approx(0.15, rel=0.01)
    plots.check_against_post(run, fit)


def test_post_log_of_another_run_fails(tmp_path):
    run = str(tmp_path / "run")
    write_pulse_run(run, post_sigma=10.0)
    _, _, _, fit = plots.positive_pulse(run)
    with pytest.raises(PlotError, match="two runs"):
        plots.check_against_post(run, fit)


def test_missing_wave_fails(tmp_path):
    make_run(str(tmp_path / "run"))
    with pytest.raises(PlotError, match="missing"):
        plots.positive_pulse(str(tmp_path / "run"))


# ---- whole script

def whole_run(tmp_path, samples=20):
    out = tmp_path / "signoff" / "osage_pulse" / "spec"
    for bench, _ in plots.SETTINGS:
        write_pulse_run(str(out / bench / "tt"))
    for seed in range(1, samples + 1):
        make_run(str(out / "feedthrough" / f"tt_sample_{seed}"), post=f"ft_db = {30 + seed % 7 + 0.1 * seed}\n")
    return str(tmp_path / "signoff")


def test_whole_script(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    build = whole_run(tmp_path)
    output = tmp_path / "doc"
    output.mkdir()
    assert plots.main([build, str(output)]) == 0
    for name in (plots.ENVELOPE_PNG, plots.FEEDTHROUGH_PNG):
        assert 0 < os.path.getsize(output / name) < 80_000
    captions = (output / plots.CAPTIONS).read_text()
    assert "signoff run at tt (1.2 V, 27 C), schematics, gcore from its extracted layout" in captions
    assert "worst 30.7 dB (sample 7)" in captions
    assert "best 38.0 dB (sample 20)" in captions
    assert "rows lo_feedthrough (25 dB) and lo_feedthrough_stretch (35 dB)" in captions


def test_missing_bench_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    build = whole_run(tmp_path)
    os.rename(os.path.join(build, "osage_pulse", "spec", "pulse_12ns"), str(tmp_path / "away"))
    output = tmp_path / "doc"
    output.mkdir()
    assert plots.main([build, str(output)]) == 1
    assert "no run folder of pulse_12ns at tt" in capsys.readouterr().err
    assert os.listdir(output) == []


def test_sample_without_mismatch_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    build = whole_run(tmp_path)
    folder = os.path.join(build, "osage_pulse", "spec", "feedthrough", "tt_sample_5")
    write(os.path.join(folder, "run.sp"), deck_text())
    output = tmp_path / "doc"
    output.mkdir()
    assert plots.main([build, str(output)]) == 1
    assert "seed is None, not 5" in capsys.readouterr().err
    assert os.listdir(output) == []


def test_too_few_samples_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    build = whole_run(tmp_path, samples=19)
    output = tmp_path / "doc"
    output.mkdir()
    assert plots.main([build, str(output)]) == 1
    assert "19 samples of feedthrough at tt, the rows ask for 20" in capsys.readouterr().err
    assert os.listdir(output) == []
