"""The model bench's measurements (meas/model.py) on signals with known answers."""
import numpy as np
import pytest
from scipy.signal import lfilter

from meas import model
from meas.envelope import MeasureError
from meas.wave import STEP

LO = 915e6
VDD = 1.2


# ---- the law fit

def test_law_fit_known_gaussian():
    x = np.linspace(0, 0.3, 301)
    sv, peak = model.fit_law(x, 0.09 * np.exp(-0.5 * (x / 0.05) ** 2))
    assert sv == pytest.approx(0.05, rel=0.005)
    assert peak == pytest.approx(0.09)
    sv_half, _ = model.fit_law(x, 0.09 * np.exp(-0.5 * (x / 0.025) ** 2))
    assert sv_half == pytest.approx(0.025, rel=0.005)


@pytest.mark.parametrize("case", ["offset", "flat", "short", "negative"])
def test_law_fit_refuses_bad_sweeps(case):
    x = np.linspace(0, 0.3, 301)
    g = 0.09 * np.exp(-0.5 * (x / 0.05) ** 2)
    if case == "offset":
        x = x + 0.01
    elif case == "flat":
        g = np.full_like(x, 0.09)
    elif case == "short":
        x = np.linspace(0, 0.1, 301)
        g = 0.09 * np.exp(-0.5 * (x / 0.05) ** 2)
    else:
        g = -g
    with pytest.raises(MeasureError):
        model.fit_law(x, g)


def law_waves(ratios, vset=(0.28, 0.36, 0.44), vapex=0.87, kappa=1.15):
    x = np.linspace(0, 0.6, 601)
    waves = {}
    for index, point in enumerate(model.LAW_POINTS):
        for state in model.STATES:
            sv = ratios[state] * vset[index] / model.LAW_ROOT
            waves[f"g_{point}{state}"] = 0.09 * np.exp(-0.5 * (x / sv) ** 2)
        waves[f"vset_{point}"] = np.full_like(x, vset[index])
        waves[f"vapex_{point}"] = np.full_like(x, vapex)
        waves[f"vrest_{point}"] = np.full_like(x, vapex - kappa * vset[index])
    for name, level in (("isegl", 0.38), ("isegh", 0.43), ("vgref", 0.61)):
        waves[name] = np.full_like(x, level)
    return x, waves


def test_law_parameters_known_ratios():
    x, waves = law_waves((1.1, 1.0, 0.9))
    params, vgref = model.law_parameters(x, waves)
    for index in range(3):
        assert params[f"law_ratio_st0_{index}"] == pytest.approx(1.1, rel=0.005)
        assert params[f"law_ratio_st1_{index}"] == pytest.approx(1.0, rel=0.005)
        assert params[f"law_ratio_st2_{index}"] == pytest.approx(0.9, rel=0.005)
    # rest 1.15 VSET below the apex, 3.45 law sigmas at ratio 1
    assert params["core_rest_st1_1"] == pytest.approx(np.exp(-0.5 * 3.45 ** 2), rel=0.02)
    assert params["kappa"] == pytest.approx(1.15)
    assert params["vapex_v"] == pytest.approx(0.87)
    assert (params["seg_low_v"], params["seg_high_v"], vgref) == (0.38, 0.43, 0.61)


def test_law_parameters_refuse_unordered_vset():
    x, waves = law_waves((1.0, 1.0, 1.0), vset=(0.36, 0.28, 0.44))
    with pytest.raises(MeasureError):
        model.law_parameters(x, waves)


# ---- the triangle

UP = (0.033, 0.0234, 0.0165, 0.0125)  # V/ns, codes 0 to 3
DOWN = tuple(1.1 * value for value in UP)


def ramp_waves(up=UP, down=DOWN, trig_delay=1.0, done_delay=0.5, overshoot=0.01, done=True, turn=0.0):
    time = np.arange(0, model.RAMP_FIRST + 4 * model.RAMP_SPACING, STEP)
    rest, apex = 0.30, 0.87
    vtri = np.full_like(time, rest)
    trig = np.zeros_like(time)
    done_wave = np.zeros_like(time)
    for index in range(4):
        start = model.RAMP_FIRST + index * model.RAMP_SPACING
        t0 = start + 0.2e-9 + trig_delay * 1e-9
        top = apex + overshoot
        t1 = t0 + (top - rest) / (up[index] * 1e9)
        t2 = t1 + (top - rest) / (down[index] * 1e9)
        rising = (time >= t0) & (time < t1)
        falling = (time >= t1) & (time < t2)
        vtri[rising] = rest + up[index] * 1e9 * (time[rising] - t0)
        vtri[falling] = top - down[index] * 1e9 * (time[falling] - t1)
        # linear current reversal over `turn` ns centred on the lines' meeting point
        if turn > 0:
            u, d, span = up[index] * 1e9, down[index] * 1e9, turn * 1e-9
            start_turn = t1 - span / 2
            inside = (time >= start_turn) & (time < start_turn + span)
            tau = time[inside] - start_turn
            vtri[inside] = top - u * span / 2 + u * tau - (u + d) * tau ** 2 / (2 * span)
        trig[(time >= start + 0.2e-9) & (time < start + 10e-9)] = VDD
        if done:
            done_wave[(time >= t2 + done_delay * 1e-9) & (time < start + 105e-9)] = VDD
    return time, {"vtri": vtri, "trig": trig, "done": done_wave, "ramp": np.zeros_like(time),
                  "vapex": np.full_like(time, apex), "vrest": np.full_like(time, rest)}


def test_ramp_parameters_known_triangle():
    time, waves = ramp_waves()
    params = model.ramp_parameters(time, waves, VDD)
    for code in range(4):
        assert params[f"slope_up_code{code}"] == pytest.approx(UP[code], rel=0.002)
        assert params[f"slope_down_code{code}"] == pytest.approx(DOWN[code], rel=0.002)
    assert params["trig_delay_ns"] == pytest.approx(1.0, abs=0.02)
    assert params["done_delay_ns"] == pytest.approx(0.5, abs=0.02)
    assert params["apex_v"] == pytest.approx(0.01, abs=0.001)
    assert params["apex_turn_ns"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("turn", [0.5, 1.0])
def test_ramp_parameters_known_turn(turn):
    time, waves = ramp_waves(turn=turn)
    params = model.ramp_parameters(time, waves, VDD)
    assert params["apex_turn_ns"] == pytest.approx(turn, rel=0.05)
    assert params["apex_v"] == pytest.approx(0.01, abs=0.001)
    assert params["slope_up_code2"] == pytest.approx(UP[2], rel=0.002)


def test_ramp_parameters_tell_up_from_down():
    time, waves = ramp_waves(up=DOWN, down=UP)
    params = model.ramp_parameters(time, waves, VDD)
    assert params["slope_up_code0"] == pytest.approx(DOWN[0], rel=0.002)
    assert params["slope_down_code0"] == pytest.approx(UP[0], rel=0.002)


def test_ramp_parameters_refuse_missing_done():
    time, waves = ramp_waves(done=False)
    with pytest.raises(MeasureError):
        model.ramp_parameters(time, waves, VDD)


# ---- the carrier path

A1, A3, LAG, DELAY, HOLD, PEAK, TAU = 1.73, -7.6, 0.87, 1.0e-9, 3.3e-9, 0.09, 1.2e-9
AHEAD = 2e-3 * np.exp(1.1j)
AFTER = 1e-3 * np.exp(0.3j)


def carrier_waves(lag=LAG, tau=TAU):
    time = np.arange(0, 300e-9, STEP)
    phase = 2 * np.pi * LO * time
    lo = 0.1 * np.cos(phase)

    # the bench's drive: zero through the leak windows, a ramp to 1.5 peaks, a plateau, a
    # step down, then a Gaussian of 4 ns at 270 ns
    g = np.interp(time, [0, 80e-9, 180e-9, model.STEP_DOWN, model.STEP_DOWN + 1e-15, 300e-9],
                  [0, 0, 1.5 * PEAK, 1.5 * PEAK, 0, 0])
    g += PEAK * np.exp(-0.5 * ((time - 270e-9) / 4e-9) ** 2)

    # the chain: static curve, pure delay, one pole on the envelope
    moved = np.interp(time - DELAY, time, g)
    amplitude = A1 * moved + A3 * moved ** 3
    if tau > 0:
        amplitude = lfilter([STEP / tau], [1, STEP / tau - 1], amplitude)
    out = amplitude * np.cos(phase - lag)

    # leak with POL 1, then POL 0; POL 1 again from 80 ns on
    for (start, end), leak in ((model.LEAK_POL1, AFTER + AHEAD), ((model.LEAK_POL1[1], 80e-9), AFTER - AHEAD),
                               ((80e-9, 300e-9), AFTER + AHEAD)):
        inside = (time >= start) & (time < end)
        out[inside] += np.abs(leak) * np.cos(phase[inside] + np.angle(leak))
    ramp = np.where(time < 215e-9, VDD, 0.0)
    tailen = np.where((time < 215e-9 + HOLD) | (time > 232e-9), VDD, 0.0)
    return time, {"out": out, "lo": lo, "g": g, "ramp": ramp, "tailen": tailen, "pol": np.zeros_like(time)}


def test_carrier_parameters_known_path():
    time, waves = carrier_waves()
    params = model.carrier_parameters(time, waves, PEAK, VDD)
    assert params["gain_a1"] == pytest.approx(A1, rel=0.01)
    assert params["gain_a3"] == pytest.approx(A3, rel=0.1)
    assert params["carrier_lag_rad"] == pytest.approx(LAG, abs=0.01)
    assert params["leak_pol_v"] == pytest.approx(2e-3, rel=0.02)
    assert params["leak_v"] == pytest.approx(1e-3, rel=0.04)
    assert params["chain_delay_ns"] == pytest.approx(1.0, abs=0.1)
    assert params["chain_tau_ns"] == pytest.approx(1.2, rel=0.1)
    assert params["tail_hold_ns"] == pytest.approx(3.3, abs=0.02)


def test_carrier_chain_without_pole():
    time, waves = carrier_waves(tau=0.0)
    params = model.carrier_parameters(time, waves, PEAK, VDD)
    assert params["chain_tau_ns"] == pytest.approx(0.0, abs=0.35)
    assert params["chain_delay_ns"] == pytest.approx(1.0, abs=0.1)


def test_carrier_lag_sign():
    time, waves = carrier_waves(lag=-LAG)
    assert model.carrier_parameters(time, waves, PEAK, VDD)["carrier_lag_rad"] == pytest.approx(-LAG, abs=0.01)


def test_carrier_refuses_a_path_without_gain():
    time, waves = carrier_waves()
    waves["out"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        model.carrier_parameters(time, waves, PEAK, VDD)


# ---- comparison and the parameter file

@pytest.mark.parametrize("order", [("4ns", "8ns"), ("8ns", "4ns")])
def test_sigma_errors_worst_in_both_orders(order):
    model_sigma = {"4ns": 4.2e-9, "8ns": 7.6e-9}
    path_sigma = {"4ns": 4.0e-9, "8ns": 8.0e-9}
    errors, worst = model.sigma_errors({k: model_sigma[k] for k in order}, {k: path_sigma[k] for k in order})
    assert errors["4ns"] == pytest.approx(5.0)
    assert errors["8ns"] == pytest.approx(-5.0)
    assert worst == pytest.approx(5.0)
    errors, worst = model.sigma_errors({"4ns": 4.1e-9, "8ns": 7.2e-9}, {"4ns": 4.0e-9, "8ns": 8.0e-9})
    assert worst == pytest.approx(10.0)


@pytest.mark.parametrize("case", ["missing", "zero"])
def test_sigma_errors_refuse(case):
    path_sigma = {"4ns": 4.0e-9, "8ns": 8.0e-9}
    model_sigma = {"4ns": 4.0e-9} if case == "missing" else {"4ns": 0.0, "8ns": 8.0e-9}
    with pytest.raises(MeasureError):
        model.sigma_errors(model_sigma, path_sigma)


def test_write_params_round_trip_and_refuses_nan(tmp_path):
    path = tmp_path / "model.params"
    model.write_params(path, {"kappa": 1.15, "apex_v": 0.012}, "tt")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert lines == ["apex_v = 0.012", "kappa = 1.15"]
    with pytest.raises(MeasureError):
        model.write_params(path, {"kappa": float("nan")}, "tt")


def test_main_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 2
