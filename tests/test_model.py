"""The real-number model in Icarus: its parameter reader and its width law.

Runs model/osage_pulse.sv under benches/model_pulse.sv with the design-value
parameter file in tests/cases (not a run's figures).
"""
import os
import shutil
import subprocess

import numpy as np
import pytest

from meas import model
from meas.envelope import envelope, fit_gaussian
from meas.wave import resample

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
PARAMS = os.path.join(HERE, "cases", "model_design.params")


def read_params(path=PARAMS):
    values = {}
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, value = line.split("=")
                values[name.strip()] = float(value)
    return values


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    out = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), os.path.join(ROOT, "model", "osage_pulse.sv"),
                    os.path.join(ROOT, "benches", "model_pulse.sv")], check=True)
    return out


def simulate(binary, work, params, vset, code, tstop_ns):
    wave = work / "wave.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+osage_params={params}", f"+vset={vset}",
                             f"+code={code}", f"+tstop={tstop_ns}", f"+wave={wave}"],
                            capture_output=True, text=True, timeout=300)
    return result, wave


def sigma_of(wave):
    data = np.loadtxt(wave, ndmin=2)
    grid, out = resample(data[:, 0], data[:, 1])
    return fit_gaussian(grid, envelope(out, grid[1] - grid[0])).sigma


@pytest.mark.parametrize("code,vset", [(0, 0.36), (3, 0.36), (2, 0.29)])
def test_width_follows_the_law(binary, tmp_path, code, vset):
    """sigma = r VSET / 3 / slope (ratio 1 in the design file)."""
    params = read_params()
    expected = vset / 3 / (params[f"slope_up_code{code}"] * 1e9)
    result, wave = simulate(binary, tmp_path, PARAMS, vset, code, 40 + 12 * expected * 1e9)
    assert result.returncode == 0, result.stdout + result.stderr
    assert sigma_of(wave) == pytest.approx(expected, rel=0.02)


def edited(tmp_path, change):
    lines = open(PARAMS).read().splitlines()
    path = tmp_path / "edited.params"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


CASES = {
    "trailing text": lambda lines: [l.replace("kappa = 1.15", "kappa = 1.15.82") for l in lines],
    "missing": lambda lines: [l for l in lines if not l.startswith("gain_a1")],
    "twice": lambda lines: lines + ["kappa = 1.15"],
    "unknown": lambda lines: lines + ["kapa = 1.15"],
    "short line": lambda lines: lines + ["k"],
    "no number": lambda lines: [l.replace("kappa = 1.15", "kappa = x") for l in lines],
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_reader_refuses(binary, tmp_path, case):
    result, _ = simulate(binary, tmp_path, edited(tmp_path, CASES[case]), 0.36, 0, 60)
    assert "FATAL" in result.stdout + result.stderr, case


def test_reader_refuses_a_missing_file(binary, tmp_path):
    result, _ = simulate(binary, tmp_path, tmp_path / "none.params", 0.36, 0, 60)
    assert "FATAL" in result.stdout + result.stderr


def with_values(tmp_path, **values):
    lines = []
    for line in open(PARAMS).read().splitlines():
        name = line.split("=")[0].strip()
        lines.append(f"{name} = {values[name]}" if name in values else line)
    path = tmp_path / "changed.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_poles_widen_as_the_bench_measures(binary, tmp_path):
    """A core pole and a chain pole widen the pulse as one_pole does to the law's Gaussian."""
    params = read_params()
    vset, code = 0.36, 0
    law = vset / 3 / (params[f"slope_up_code{code}"] * 1e9)
    time = np.arange(0, 60e-9, 10e-12)
    ideal = np.exp(-0.5 * ((time - 30e-9) / law) ** 2)
    expected = fit_gaussian(time, model.one_pole(time, model.one_pole(time, ideal, 1.0e-9), 0.8e-9)).sigma
    changed = with_values(tmp_path, core_tau_ns=1.0, chain_tau_ns=0.8)
    result, wave = simulate(binary, tmp_path, changed, vset, code, 40 + 12 * law * 1e9)
    assert result.returncode == 0, result.stdout + result.stderr
    assert expected > 1.05 * law
    assert sigma_of(wave) == pytest.approx(expected, rel=0.01)


def test_apex_turn_rounds_the_top(binary, tmp_path):
    """A linear current reversal over T stops T u d / 2 (u + d) short of the lines' meeting point."""
    params = read_params()
    turn = 2.0
    changed = with_values(tmp_path, apex_turn_ns=turn)
    result, wave = simulate(binary, tmp_path, changed, 0.36, 0, 80)
    assert result.returncode == 0, result.stdout + result.stderr
    up, down = params["slope_up_code0"], params["slope_down_code0"]
    expected = params["vapex_v"] + params["apex_v"] - turn * up * down / (2 * (up + down))
    top = np.loadtxt(wave, ndmin=2)[:, 3].max()
    assert top == pytest.approx(expected, abs=0.5e-3)
    assert params["vapex_v"] + params["apex_v"] - top > 0.015
