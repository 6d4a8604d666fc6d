import numpy as np
import pytest

from meas import post, ramp
from meas.envelope import MeasureError, envelope, fit_gaussian
from meas.feedthrough import feedthrough_db, tone_amplitude
from meas.pulses import Pulse, find_pulses, pulse_errors
from meas.wave import STEP, WaveformError, read_wrdata

LO = 915e6


def morlet(time, center, sigma, peak, sign=1, lag_deg=0.0):
    lo = 0.1 * np.cos(2 * np.pi * LO * time)
    carrier = np.cos(2 * np.pi * LO * time - np.radians(lag_deg))
    out = sign * peak * np.exp(-0.5 * ((time - center) / sigma) ** 2) * carrier
    return out, lo


def grid(length=400e-9):
    return np.arange(0, length, STEP)


def test_fit_recovers_sigma_and_peak():
    time = grid()
    out, _ = morlet(time, 150e-9, 8e-9, 0.15)
    fit = fit_gaussian(time, envelope(out, STEP))
    assert fit.sigma == pytest.approx(8e-9, rel=0.01)
    assert fit.peak == pytest.approx(0.15, rel=0.01)
    assert fit.center == pytest.approx(150e-9, abs=0.1e-9)
    assert fit.error_pct < 0.3


def test_fit_tells_4_from_8_ns():
    time = grid()
    out, _ = morlet(time, 150e-9, 4e-9, 0.1)
    assert fit_gaussian(time, envelope(out, STEP)).sigma == pytest.approx(4e-9, rel=0.01)


def test_envelope_error_known_ripple():
    # ripple much faster than sigma leaves the fit alone: RMS residual is
    # eps * sqrt(mean(g^2) / 2) over +-3 sigma, 0.384 * eps
    time = grid()
    sigma, eps = 8e-9, 0.05
    g = np.exp(-0.5 * ((time - 200e-9) / sigma) ** 2)
    env = g * (1 + eps * np.cos(2 * np.pi * (time - 200e-9) / (sigma / 2)))
    fit = fit_gaussian(time, env)
    window = np.abs(time - 200e-9) <= 3 * sigma
    expected = 100 * eps * np.sqrt(np.mean(g[window] ** 2) / 2)
    assert expected == pytest.approx(1.92, rel=0.02)
    assert fit.error_pct == pytest.approx(expected, rel=0.1)


def test_fit_fails_off_record():
    time = grid(100e-9)
    out, _ = morlet(time, 5e-9, 8e-9, 0.1)
    with pytest.raises(MeasureError):
        fit_gaussian(time, envelope(out, STEP))


@pytest.mark.parametrize("lag", [0.0, 40.0, -60.0])
def test_polarity_follows_carrier_sign(lag):
    time = grid()
    first, lo = morlet(time, 100e-9, 4e-9, 0.12, sign=1, lag_deg=lag)
    second, _ = morlet(time, 300e-9, 4e-9, 0.12, sign=-1, lag_deg=lag)
    out = first + second
    pulses = find_pulses(time, out, lo, envelope(out, STEP))
    assert [p.polarity for p in pulses] == [1, -1]
    assert pulses[0].phase_deg == pytest.approx(lag, abs=3)


def make(times_polarities):
    return [Pulse(time=t, peak=0.1, polarity=p, phase_deg=0.0) for t, p in times_polarities]


def test_pulse_errors_counts():
    strobes = [(10e-9, 1), (210e-9, -1)]
    assert pulse_errors(make([(60e-9, 1), (260e-9, -1)]), strobes) == 0
    assert pulse_errors(make([(60e-9, -1), (260e-9, 1)]), strobes) == 2
    assert pulse_errors(make([(60e-9, 1)]), strobes) == 1
    assert pulse_errors(make([(60e-9, 1), (150e-9, 1), (260e-9, -1)]), strobes) == 1
    assert pulse_errors(make([(5e-9, 1), (60e-9, 1), (260e-9, -1)]), strobes) == 1
    assert pulse_errors(make([(60e-9, 1), (700e-9, -1)]), strobes) == 2


def test_pulse_errors_ignore_span():
    strobes = [(10e-9, 1)]
    pulses = make([(60e-9, 1), (400e-9, -1)])
    assert pulse_errors(pulses, strobes, ignore=[(350e-9, 450e-9)]) == 0


def test_tone_amplitude_and_frequency():
    time = grid(200e-9)
    values = 0.004 * np.sin(2 * np.pi * LO * time + 0.3) + 0.2
    assert tone_amplitude(time, values, 20e-9, 180e-9) == pytest.approx(0.004, rel=0.01)
    assert tone_amplitude(time, values, 20e-9, 180e-9, frequency=2 * LO) < 0.0004


@pytest.mark.parametrize("leaks", [[0.002, 0.004], [0.004, 0.002]])
def test_feedthrough_takes_worse_state(leaks):
    assert feedthrough_db(0.1, leaks) == pytest.approx(20 * np.log10(0.1 / 0.004))


def test_feedthrough_rejects_bad_input():
    with pytest.raises(MeasureError):
        feedthrough_db(0.1, [])
    with pytest.raises(MeasureError):
        feedthrough_db(0.0, [0.001])


def write_wave(path, time, columns):
    data = np.column_stack([np.column_stack((time, c)) for c in columns])
    np.savetxt(path, data)


def logic(time, spans, high=1.2):
    return np.where(np.any([(time >= a) & (time < b) for a, b in spans], axis=0), high, 0.0)


def triangle(time, center, rest, swing, up, down):
    """A ramp from rest to rest + swing at slope up, back at slope down, apex at center."""
    rising = rest + swing - up * (center - time)
    falling = rest + swing - down * (time - center)
    return np.maximum(rest, np.where(time < center, rising, falling))


def core_gaussian(time, center, sigma, rest=0.0005, peak=0.1):
    return rest + peak * np.exp(-0.5 * ((time - center) / sigma) ** 2)


def pulse_record(tmp_path, errors_first=True, ratio=1.0, up=20e6, down=20e6):
    time = np.arange(0, 450e-9, 20e-12)
    # the first pulse is clean, the second carries a 5% ripple, or the other way round
    a, lo = morlet(time, 110e-9, 8e-9, 0.14, sign=1)
    b, _ = morlet(time, 310e-9, 8e-9, 0.12, sign=-1)
    ripple = 1 + 0.05 * np.cos(2 * np.pi * time / 4e-9)
    out = a * ripple + b if errors_first else a + b * ripple
    strobe = logic(time, [(20e-9, 30e-9), (220e-9, 230e-9)])
    data = logic(time, [(15e-9, 35e-9)])
    core = core_gaussian(time, 110e-9, 8e-9) + core_gaussian(time, 310e-9, 8e-9)
    slope = (up + down) / 2
    vtri = triangle(time, 110e-9, 0.3, 0.5, up, down) + triangle(time, 310e-9, 0.3, 0.5, up, down) - 0.3
    # VSET that puts the law sigma at 8 ns times ratio
    vset = np.full_like(time, 3.0 * slope * 8e-9 / ratio)
    write_wave(tmp_path / "wave.txt", time, [out, lo, strobe, data, core, vtri, vset])


@pytest.mark.parametrize("errors_first", [True, False])
def test_post_pulses_end_to_end(tmp_path, errors_first, capsys):
    pulse_record(tmp_path, errors_first)
    assert post.main(["pulses", "--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(lines["pulse_errors"]) == 0
    assert float(lines["peak_mv"]) == pytest.approx(120, rel=0.02)
    assert float(lines["sigma_ns"]) == pytest.approx(8, rel=0.02)
    assert 1.0 < float(lines["env_err_pct"]) < 3.0


def test_post_swapped_data_counts_errors(tmp_path, capsys):
    pulse_record(tmp_path)
    data = np.loadtxt(tmp_path / "wave.txt")
    data[:, 7] = np.where(data[:, 7] > 0.6, 0.0, 1.2)
    np.savetxt(tmp_path / "wave.txt", data)
    assert post.main(["pulses", "--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(lines["pulse_errors"]) == 2


def test_missing_empty_and_garbled_files_fail(tmp_path, capsys):
    assert post.main(["pulses", "--dir", str(tmp_path)]) == 1
    (tmp_path / "wave.txt").write_text("")
    assert post.main(["pulses", "--dir", str(tmp_path)]) == 1
    (tmp_path / "wave.txt").write_text("0 1 0 2\n1 x 1 3\n")
    assert post.main(["pulses", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_wrong_column_count_fails(tmp_path):
    time = grid(50e-9)
    write_wave(tmp_path / "wave.txt", time, [time, time])
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "wave.txt", ["out", "lo", "strobe", "data"])


def feedthrough_record(tmp_path, pol_levels=(0.0, 1.2), leaks=(0.003, 0.001)):
    time = np.arange(0, 800e-9, 20e-12)
    lo = 0.1 * np.cos(2 * np.pi * LO * time)
    hold = logic(time, [(20e-9, 180e-9), (220e-9, 380e-9)])
    pol = np.where(time < 200e-9, pol_levels[0], pol_levels[1])
    out = np.zeros_like(time)
    for (a, b), leak in zip([(20e-9, 180e-9), (220e-9, 380e-9)], leaks):
        inside = (time >= a) & (time < b)
        out[inside] = leak * np.cos(2 * np.pi * LO * time[inside] + 1.0)
    p, _ = morlet(time, 500e-9, 4e-9, 0.1, sign=1)
    n, _ = morlet(time, 700e-9, 4e-9, 0.1, sign=-1)
    out = out + p + n
    strobe = logic(time, [(440e-9, 450e-9), (640e-9, 650e-9)])
    data = logic(time, [(435e-9, 455e-9)])
    write_wave(tmp_path / "wave.txt", time, [out, lo, strobe, data, hold, pol])


@pytest.mark.parametrize("leaks", [(0.003, 0.001), (0.001, 0.003)])
def test_post_feedthrough(tmp_path, capsys, leaks):
    feedthrough_record(tmp_path, leaks=leaks)
    assert post.main(["feedthrough", "--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(lines["ft_db"]) == pytest.approx(20 * np.log10(0.1 / 0.003), abs=0.3)


def test_post_feedthrough_checks_pol(tmp_path, capsys):
    feedthrough_record(tmp_path, pol_levels=(0.0, 0.0))
    assert post.main(["feedthrough", "--dir", str(tmp_path)]) == 1
    assert "POL" in capsys.readouterr().err


@pytest.mark.parametrize("spans, want", [
    ({0: (3.0, 4.6), 1: (4.2, 6.5), 2: (6.0, 9.2), 3: (8.4, 13.0)}, 100 * (6.5 - 6.0) / 6.0),
    ({0: (3.0, 4.6), 1: (4.8, 6.5), 2: (6.0, 9.2), 3: (8.4, 13.0)}, 100 * (4.6 - 4.8) / 4.8),
])
def test_overlap_takes_least(spans, want):
    assert post.overlap_pct(spans) == pytest.approx(want)


def test_core_pulse_sigma_and_rest_level():
    time = grid(200e-9)
    core = core_gaussian(time, 90e-9, 6e-9, rest=0.002, peak=0.08)
    fit, rest_pct = ramp.core_pulse(time, core, 40e-9, 150e-9)
    assert fit.sigma == pytest.approx(6e-9, rel=0.005)
    assert rest_pct == pytest.approx(2.5, rel=0.01)


@pytest.mark.parametrize("up, down", [(20e6, 15e6), (15e6, 20e6)])
def test_ramp_slopes_keep_their_edges(up, down):
    time = grid(200e-9)
    vtri = triangle(time, 90e-9, 0.3, 0.5, up, down)
    got_up, got_down = ramp.ramp_slopes(time, vtri, 20e-9, 190e-9)
    assert got_up == pytest.approx(up, rel=0.002)
    assert got_down == pytest.approx(-down, rel=0.002)


def test_ramp_slopes_fail_without_a_ramp():
    time = grid(200e-9)
    with pytest.raises(MeasureError):
        ramp.ramp_slopes(time, np.full_like(time, 0.3), 20e-9, 190e-9)
    with pytest.raises(MeasureError):
        ramp.ramp_slopes(time, time * 1e6, 20e-9, 190e-9)
    with pytest.raises(MeasureError):
        ramp.ramp_slopes(time, triangle(time, 90e-9, 0.3, 0.5, 20e6, 20e6), 20e-9, 20.1e-9)


@pytest.mark.parametrize("ratio", [0.9, 1.2])
def test_post_law_ratio_and_slopes(tmp_path, capsys, ratio):
    pulse_record(tmp_path, ratio=ratio, up=22e6, down=20e6)
    assert post.main(["pulses", "--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(lines["law_ratio"]) == pytest.approx(ratio, rel=0.01)
    assert float(lines["core_sigma_ns"]) == pytest.approx(8, rel=0.01)
    assert float(lines["rest_pct"]) == pytest.approx(1.0, rel=0.05)
    assert float(lines["updown_pct"]) == pytest.approx(10, rel=0.02)
    assert float(lines["slope_up1_mv_ns"]) == pytest.approx(22, rel=0.01)
    assert float(lines["slope_down1_mv_ns"]) == pytest.approx(20, rel=0.01)
    assert float(lines["first_vs_second_pct"]) == pytest.approx(0, abs=0.2)


def test_strobe_after_reset_release_is_judged():
    spans = [(155e-9, 225e-9)]
    strobes = [(20e-9, 1), (180e-9, 1), (270e-9, -1)]
    assert post.judged_strobes(strobes, spans) == [(20e-9, 1), (270e-9, -1)]
    pulses = make([(49e-9, 1), (205e-9, 1), (299e-9, -1)])
    assert pulse_errors(pulses, post.judged_strobes(strobes, spans), ignore=post.ignored_pulses(spans)) == 0
    # an extra pulse after the ignored span, with no strobe of its own, is an error
    late = make([(49e-9, 1), (290e-9, -1), (299e-9, -1)])
    assert pulse_errors(late, post.judged_strobes(strobes, spans), ignore=post.ignored_pulses(spans)) == 1


def core_record(tmp_path, sigma=4e-9, ripple=0.0):
    time = np.arange(0, 120e-9, 20e-12)
    core = core_gaussian(time, 70e-9, sigma, rest=0.0003, peak=0.09)
    core = core + ripple * 0.09 * np.cos(2 * np.pi * time / (sigma / 2))
    vtri = triangle(time, 70e-9, 0.4, 0.4, 30e6, 30e6)
    trig = logic(time, [(35e-9, 45e-9)])
    write_wave(tmp_path / "wave.txt", time, [core, vtri, trig])


@pytest.mark.parametrize("sigma", [4e-9, 8e-9])
def test_post_core_known_gaussian(tmp_path, capsys, sigma):
    core_record(tmp_path, sigma=sigma)
    assert post.main(["core", "--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(lines["sigma_ns"]) == pytest.approx(sigma * 1e9, rel=0.01)
    assert float(lines["peak_mv"]) == pytest.approx(90, rel=0.01)
    assert float(lines["rest_pct"]) == pytest.approx(100 * 0.0003 / 0.09, rel=0.05)
    assert float(lines["env_err_pct"]) < 0.2


def test_post_core_without_trigger_fails(tmp_path, capsys):
    core_record(tmp_path)
    data = np.loadtxt(tmp_path / "wave.txt")
    data[:, 5] = 0.0
    np.savetxt(tmp_path / "wave.txt", data)
    assert post.main(["core", "--dir", str(tmp_path)]) == 1
    assert "trigger" in capsys.readouterr().err
