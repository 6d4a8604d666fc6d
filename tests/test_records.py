"""Records: the train spectrum, the noise reader, the width sweep and the train bench"""
import os
import shutil
import subprocess

import numpy as np
import pytest

from meas import records
from meas.noise import NoiseError, band_rms, density_at, operating_point, read_figures, read_spectrum
from meas.spectrum import SpectrumError, carrier_line, cuts, occupied_bandwidth, psd, uniform
from meas.wave import WaveformError

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
PARAMS = os.path.join(HERE, "cases", "model_design.params")

STEP = 50e-12
SPACING = 200e-9
CARRIER = 915e6
FIRST = 35.3e-9
CENTER = 40e-9


def gaussian_obw(sigma):
    """99 % band of a Gaussian pulse's power spectrum, exp(-(2 pi sigma df)^2)."""
    return 2 * 2.5758 / (2 * np.sqrt(2) * np.pi * sigma)


def train(signs, sigma, tone=0.0, amplitude=0.1):
    """Gaussian-windowed carrier pulses on the 200 ns grid, plus a steady tone at the carrier."""
    count = len(signs)
    length = int(round((FIRST + count * SPACING + 50e-9) / STEP))
    time = np.arange(length) * STEP
    out = tone * np.sin(2 * np.pi * CARRIER * time)
    triggers = FIRST + SPACING * np.arange(count)
    for sign, trigger in zip(signs, triggers):
        inside = np.abs(time - trigger - CENTER) < 8 * sigma
        shape = np.exp(-0.5 * ((time[inside] - trigger - CENTER) / sigma) ** 2)
        out[inside] += sign * amplitude * shape * np.sin(2 * np.pi * CARRIER * time[inside])
    return time, out, triggers


def balanced(count, seed=1):
    signs = np.array([1.0, -1.0] * (count // 2))
    np.random.default_rng(seed).shuffle(signs)
    return signs


def rows_of(time, out, triggers):
    return cuts(out, STEP, triggers - 30e-9, SPACING)


# ---- train spectrum

@pytest.mark.parametrize("sigma", [4e-9, 8e-9, 12e-9])
def test_occupied_bandwidth_of_a_gaussian_train(sigma):
    print(f"records: OBW of a sigma {sigma * 1e9:.0f} ns train")
    time, out, triggers = train(balanced(64), sigma)
    frequency, density = psd(rows_of(time, out, triggers).ravel(), STEP)
    low, high = occupied_bandwidth(frequency, density)
    assert high - low == pytest.approx(gaussian_obw(sigma), rel=0.03)
    assert low < CARRIER < high
    assert (low + high) / 2 == pytest.approx(CARRIER, abs=2e6)


def test_occupied_bandwidth_of_a_flat_band():
    frequency = np.linspace(0, 2e9, 2001)
    density = np.where((frequency >= 0.8e9) & (frequency <= 1.0e9), 1.0, 0.0)
    low, high = occupied_bandwidth(frequency, density)
    assert low == pytest.approx(0.8e9 + 0.005 * 0.2e9, abs=2e6)
    assert high == pytest.approx(1.0e9 - 0.005 * 0.2e9, abs=2e6)


def test_line_of_a_steady_tone_in_a_balanced_train():
    print("records: carrier line of a tone under a balanced BPSK train")
    time, out, triggers = train(balanced(64), 8e-9, tone=0.001)
    rows = rows_of(time, out, triggers)
    line = carrier_line(rows, STEP, CARRIER)
    assert line.power == pytest.approx(0.001**2 / 2, rel=1e-3)
    assert line.suppression_db == pytest.approx(10 * np.log10(0.001**2 / 2 / np.mean(rows**2)), abs=0.01)
    assert -40 < line.suppression_db < -20


@pytest.mark.parametrize("sigma", [4e-9, 12e-9])
def test_line_of_a_one_polarity_train(sigma):
    """A train of one polarity keeps 2 sqrt(pi) sigma / spacing of its power in the carrier line."""
    time, out, triggers = train(np.ones(16), sigma)
    line = carrier_line(rows_of(time, out, triggers), STEP, CARRIER)
    assert line.power / line.total == pytest.approx(2 * np.sqrt(np.pi) * sigma / SPACING, rel=0.01)


def test_line_needs_a_whole_harmonic():
    time, out, triggers = train(balanced(8), 8e-9)
    with pytest.raises(SpectrumError):
        carrier_line(rows_of(time, out, triggers), STEP, 916e6)


def test_cuts_refuse_uneven_or_overlong_pulses():
    time, out, triggers = train(balanced(8), 8e-9)
    with pytest.raises(SpectrumError):
        cuts(out, STEP, triggers + np.r_[0, 1e-9, np.zeros(6)], SPACING)
    with pytest.raises(SpectrumError):
        cuts(out[:-2000], STEP, triggers, SPACING)
    with pytest.raises(SpectrumError):
        cuts(out, STEP, triggers + 10e-12, SPACING)


def test_uniform_refuses_bad_records():
    time = np.arange(40000) * STEP
    values = np.zeros_like(time)
    assert uniform(time, values) == pytest.approx(STEP)
    with pytest.raises(SpectrumError):
        uniform(time[:1000], values[:1000])
    bent = time.copy()
    bent[5000:] += 20e-12
    with pytest.raises(SpectrumError):
        uniform(bent, values)
    values[7] = np.nan
    with pytest.raises(SpectrumError):
        uniform(time, values)


def test_train_figures_end_to_end():
    print("records: figures of a synthetic train of 64 pulses")
    signs = np.r_[np.ones(36), -np.ones(28)]
    np.random.default_rng(3).shuffle(signs)
    time, out, triggers = train(signs, 8e-9)
    figures, frequency, density = records.train_figures(time, out, triggers, signs)
    assert figures["pol_high"] == 36
    assert figures["sigma_ns"] == pytest.approx(8.0, rel=0.01)
    assert figures["obw_mhz"] * 1e6 == pytest.approx(gaussian_obw(8e-9), rel=0.03)
    expected = 10 * np.log10((8 / 64) ** 2 * 2 * np.sqrt(np.pi) * 8e-9 / SPACING)
    assert figures["line_db"] == pytest.approx(expected, abs=0.1)
    assert figures["imbalance_db"] == pytest.approx(expected, abs=0.1)
    assert frequency[0] >= 0.6e9 and frequency[-1] <= 1.25e9

    # a steady tone adds to the line but not to the imbalance's share
    time, out, triggers = train(signs, 8e-9, tone=0.01)
    figures, _, _ = records.train_figures(time, out, triggers, signs)
    assert figures["line_db"] > figures["imbalance_db"] + 3


def test_read_train_refuses_bad_pulse_lists(tmp_path):
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.c_[np.arange(100) * 0.05, np.zeros(100)])
    good = tmp_path / "good.pulses"
    np.savetxt(good, np.c_[np.arange(4), 35.3 + 200 * np.arange(4), [0, 1, 1, 0]], fmt="%g")
    time, out, triggers, signs = records.read_train(str(wave), str(good), 4)
    assert list(signs) == [-1, 1, 1, -1]
    assert triggers[1] == pytest.approx(235.3e-9)
    with pytest.raises(WaveformError):
        records.read_train(str(wave), str(good), 5)
    bad = tmp_path / "bad.pulses"
    np.savetxt(bad, np.c_[np.arange(4), 35.3 + 200 * np.arange(4), [0, 2, 1, 0]], fmt="%g")
    with pytest.raises(WaveformError):
        records.read_train(str(wave), str(bad), 4)


# ---- noise reader

def write_spectrum(path, frequency, density):
    np.savetxt(path, np.c_[frequency, density])
    return str(path)


def test_flat_and_falling_noise(tmp_path):
    frequency = np.linspace(0.5e9, 1.4e9, 181)
    f, d = read_spectrum(write_spectrum(tmp_path / "flat.txt", frequency, np.full(181, 5e-9)))
    assert density_at(f, d, 915e6) == pytest.approx(5e-9)
    assert band_rms(f, d, (0.5e9, 1.4e9)) == pytest.approx(5e-9 * np.sqrt(0.9e9), rel=1e-6)
    assert band_rms(f, d, (0.6e9, 0.8e9)) == pytest.approx(5e-9 * np.sqrt(0.2e9), rel=1e-6)

    # density^2 = k / f integrates to k ln(f2 / f1)
    frequency = np.geomspace(1e6, 1e9, 4001)
    f, d = read_spectrum(write_spectrum(tmp_path / "pink.txt", frequency, np.sqrt(1e-9 / frequency)))
    assert band_rms(f, d, (1e6, 1e9)) ** 2 == pytest.approx(1e-9 * np.log(1e3), rel=1e-3)


@pytest.mark.parametrize("text", [
    "",
    "5e8 1e-9\n" * 3,
    "\n".join(f"{5e8 + i * 1e6} 1e-9 2e-9" for i in range(20)),
    "\n".join(f"{5e8 - i * 1e6} 1e-9" for i in range(20)),
    "\n".join(f"{5e8 + i * 1e6} -1e-9" for i in range(20)),
    "\n".join(f"{5e8 + i * 1e6} nan" for i in range(20)),
    "\n".join(f"{5e8 + i * 1e6} x" for i in range(20)),
])
def test_garbled_spectra_fail(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        read_spectrum(str(path))


def test_missing_spectrum_and_band_outside_fail(tmp_path):
    with pytest.raises(NoiseError):
        read_spectrum(str(tmp_path / "none.txt"))
    f = np.linspace(0.5e9, 1.4e9, 19)
    d = np.ones(19)
    with pytest.raises(NoiseError):
        band_rms(f, d, (0.4e9, 1.0e9))
    with pytest.raises(NoiseError):
        density_at(f, d, 2e9)


def test_figures_are_read_once_each(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\na_mv = 1.5\nb_uv = 2E+01\n")
    assert read_figures(str(log), ("a_mv", "b_uv")) == {"a_mv": 1.5, "b_uv": 20.0}
    with pytest.raises(NoiseError):
        read_figures(str(log), ("a_mv", "c_uv"))
    log.write_text("a_mv = 1.5\na_mv = 1.6\n")
    with pytest.raises(NoiseError):
        read_figures(str(log), ("a_mv",))
    log.write_text("a_mv = \n")
    with pytest.raises(NoiseError):
        read_figures(str(log), ("a_mv",))
    with pytest.raises(NoiseError):
        read_figures(str(tmp_path / "none.log"), ("a_mv",))


def test_operating_point_method(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert operating_point(str(log)) == "dc"
    log.write_text("Note: Starting source stepping\nTransient op started\nTransient op finished successfully\n")
    assert operating_point(str(log)) == "transient"


def noise_run(tmp_path, **change):
    run = tmp_path / "noise"
    model = tmp_path / "model"
    run.mkdir(parents=True)
    model.mkdir(parents=True)
    figures = {
        "vset_v": 0.370004, "steered_core_peak_mv": 91.8, "steered_lo_gate_mv": 200.9,
        "steered_quad_a1_ua": 0.3, "steered_quad_a2_ua": 100.2, "steered_tailen_v": 1.2,
        "steered_mixer_in_mv": 120.0, "steered_onoise_total_uv": 150.0, "balanced_lo_gate_mv": 0.0,
        "balanced_quad_a1_ua": 42.1, "balanced_quad_a2_ua": 42.1, "balanced_onoise_total_uv": 300.0,
    }
    figures.update(change)
    lines = ["Circuit: * run at tt, 1.2 v, 27 c"] + [f"{name} = {value}" for name, value in figures.items()]
    (run / "run.log").write_text("\n".join(lines) + "\n")
    frequency = np.linspace(0.5e9, 1.4e9, 181)
    write_spectrum(run / "noise_steered.txt", frequency, np.full(181, 5e-9))
    write_spectrum(run / "noise_balanced.txt", frequency, np.full(181, 10e-9))
    write_spectrum(run / "noise_mixer_in.txt", np.linspace(1e6, 450e6, 450), np.full(450, 20e-9))
    (model / "command.log").write_text("peak_path_mv_8ns = 150\n")
    return str(run), str(model)


def test_noise_record_end_to_end(tmp_path):
    result = records.record_noise(*noise_run(tmp_path))
    steered, balanced = result["cases"]["steered"], result["cases"]["balanced"]
    assert steered["density_nv"] == pytest.approx(5.0)
    assert steered["rms_uv"] == pytest.approx(5e-3 * np.sqrt(0.9e9), rel=1e-6)
    assert steered["snr_db"] == pytest.approx(20 * np.log10(0.15 / (5e-9 * np.sqrt(0.9e9))), abs=0.01)
    assert balanced["snr_db"] == pytest.approx(steered["snr_db"] - 20 * np.log10(2), abs=0.01)
    assert result["mixer"]["snr_db"] == pytest.approx(20 * np.log10(0.12 / (20e-9 * np.sqrt(449e6))), abs=0.01)
    assert result["combined_snr_db"] < min(steered["snr_db"], result["mixer"]["snr_db"])
    assert (result["corner"], result["vdd_v"], result["operating_point"]) == ("tt", 1.2, "dc")


@pytest.mark.parametrize("change", [{"vset_v": 0.356}, {"steered_tailen_v": 0.0}])
def test_noise_record_refuses_a_wrong_run(tmp_path, change):
    with pytest.raises(records.RecordError):
        records.record_noise(*noise_run(tmp_path, **change))


def test_noise_record_needs_every_file(tmp_path):
    run, model = noise_run(tmp_path)
    os.remove(os.path.join(run, "noise_balanced.txt"))
    with pytest.raises(NoiseError):
        records.record_noise(run, model)
    run, model = noise_run(tmp_path / "again")
    os.remove(os.path.join(model, "command.log"))
    with pytest.raises(NoiseError):
        records.record_noise(run, model)


# ---- width sweep

def test_crossings_interpolate_and_skip():
    vset = [0.28, 0.30, 0.32, 0.34]
    assert records.crossings(vset, [3.0, 3.5, 4.5, 5.0], 4.0) == [pytest.approx(0.31)]
    assert records.crossings(vset, [5.0, 6.0, 7.0, 8.0], 4.0) == []
    assert records.crossings(vset, [3.0, 5.0, 3.0, 3.0], 4.0) == [pytest.approx(0.29), pytest.approx(0.31)]
    with pytest.raises(records.RecordError):
        records.crossings([0.30, 0.28, 0.32, 0.34], [3.0, 3.5, 4.5, 5.0], 4.0)


@pytest.mark.parametrize("sigma", [4e-9, 8e-9])
def test_pulse_sigma_of_a_known_gaussian(tmp_path, sigma):
    time = np.arange(0, 200e-9, 10e-12)
    env = 0.15 * np.exp(-0.5 * ((time - 90e-9) / sigma) ** 2)
    out = env * np.sin(2 * np.pi * CARRIER * time)
    path = tmp_path / "pulse.txt"
    np.savetxt(path, np.c_[time, out, env, np.zeros_like(time)], fmt="%.5e %.6e %.6e %.6e")
    assert records.pulse_sigma(str(path)) == pytest.approx(sigma, rel=0.01)


def test_pulse_sigma_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "pulse.txt"
    np.savetxt(path, np.c_[np.arange(2000) * 1e-11, np.zeros(2000), np.zeros(2000)])
    with pytest.raises(WaveformError):
        records.pulse_sigma(str(path))


def test_parameter_file_is_read_strictly(tmp_path):
    # the design-value file names no block run
    with pytest.raises(records.RecordError):
        records.read_params(PARAMS)
    path = tmp_path / "model.params"
    path.write_text("# osage-pulse model parameters, written by meas.model from the block runs at tt\nkappa = 1.15\n")
    assert records.read_params(str(path)) == ({"kappa": 1.15}, "tt")
    path.write_text("# osage-pulse model parameters, written by meas.model from the block runs at tt\nkappa = 1.1.5\n")
    with pytest.raises(records.RecordError):
        records.read_params(str(path))
    path.write_text("# no corner here\nkappa = 1.15\n")
    with pytest.raises(records.RecordError):
        records.read_params(str(path))


# ---- the train bench

@pytest.fixture(scope="module")
def train_binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    out = tmp_path_factory.mktemp("train") / "train.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), os.path.join(ROOT, "model", "osage_pulse.sv"),
                    os.path.join(ROOT, "benches", "model_train.sv")], check=True)
    return out


def run_train(binary, work, seed, pulses=8):
    wave, pulse_list = work / f"wave{seed}.txt", work / f"list{seed}.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+osage_params={PARAMS}", "+vset=0.36", "+code=0",
                             f"+pulses={pulses}", f"+seed={seed}", f"+wave={wave}", f"+list={pulse_list}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout + result.stderr
    return wave, pulse_list


def test_train_bench_fires_each_pulse_with_its_polarity(train_binary, tmp_path):
    print("records: model_train with the design parameters, 8 pulses")
    wave, pulse_list = run_train(train_binary, tmp_path, 915)
    time, out, triggers, signs = records.read_train(str(wave), str(pulse_list), 8)
    assert np.allclose(np.diff(time), 50e-12, rtol=0, atol=1e-13)
    assert np.allclose(triggers, FIRST + SPACING * np.arange(8))
    reference = np.sin(2 * np.pi * CARRIER * time)
    for trigger, sign in zip(triggers, signs):
        inside = (time > trigger) & (time < trigger + SPACING - 30e-9)
        projection = np.dot(out[inside], reference[inside])
        assert np.sign(projection) == sign
        assert abs(projection) > 100 * np.abs(out[(time > trigger - 30e-9) & (time < trigger)]).sum() + 1e-9

    # the seed fixes the sequence
    (tmp_path / "again").mkdir()
    _, again = run_train(train_binary, tmp_path / "again", 915)
    assert open(again).read() == open(pulse_list).read()
    _, other = run_train(train_binary, tmp_path, 916)
    assert open(other).read() != open(pulse_list).read()


def test_train_bench_needs_its_arguments(train_binary, tmp_path):
    result = subprocess.run(["vvp", "-n", str(train_binary), f"+osage_params={PARAMS}", "+vset=0.36", "+code=0",
                             "+pulses=4", f"+wave={tmp_path / 'w.txt'}", f"+list={tmp_path / 'l.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert "FATAL" in result.stdout + result.stderr
