"""Model bench: the real-number model against the transistors"""
import os
import sys

import numpy as np
from scipy.signal import lfilter

from .envelope import MeasureError, envelope, fit_gaussian
from .feedthrough import LO_HZ, split_terms, tone_phasor
from .ramp import ramp_lines
from .spice import BenchError, context_from_environment, run
from .spice import spice as bench_spice
from .wave import WaveformError, read_wrdata, resample

# sqrt(2 ln 90): the replica triode drops Ut ln 90
LAW_ROOT = 3.0
LAW_POINTS = ("lo", "mid", "hi")
STATES = (0, 1, 2)
LAW_ROUNDS = 8

# name, VSET, code, record length
SETTINGS = (
    ("4ns", 0.356, 0, 110e-9),
    ("8ns", 0.370, 2, 140e-9),
    ("12ns", 0.406, 3, 175e-9),
)

# TRIG's rising edge at half swing in the path run (the model's bench raises it at 35.3 ns)
PATH_TRIG = 35.35e-9

RAMP_VSET = 0.37
RAMP_SPACING = 110e-9
RAMP_FIRST = 35.3e-9
RAMP_CODES = (0, 1, 2, 3)

# the edges' fit may put their meeting point this far below a sharp top
TOP_SLACK = 0.5e-3

# carrier run timing (benches/model/carrier.inc)
LEAK_POL1 = (30e-9, 46e-9)
LEAK_POL0 = (52e-9, 71e-9)
GAIN_SPAN = (82e-9, 178e-9)
PLATEAU = (181e-9, 189.5e-9)
STEP_DOWN = 190.05e-9
RAMP_FALL_AFTER = 212e-9
GAIN_FIT = (0.05, 1.2)
POLE_SPAN = (240e-9, 300e-9)

# core run: the mid law case, rest held for 5 ns before the triangle
CORE_VSET = 0.36
CORE_LEAD = 5e-9

# a narrowing within this share of sigma counts as no pole
POLE_FLOOR = 0.01
POLE_ROUNDS = 24

LAW_COLUMNS = [f"g_{point}{state}" for point in LAW_POINTS for state in STATES] + [
    "vset_lo", "vset_mid", "vset_hi", "vapex_lo", "vapex_mid", "vapex_hi",
    "vrest_lo", "vrest_mid", "vrest_hi", "isegl", "isegh", "vgref",
]
RAMP_COLUMNS = ["vtri", "trig", "done", "ramp", "vapex", "vrest"]
CARRIER_COLUMNS = ["out", "lo", "g", "ramp", "tailen", "pol"]
CORE_COLUMNS = ["g", "xsw"]
PATH_COLUMNS = ["out", "core", "vtri"]


# ---- the core's law

def fit_law(x, g):
    """Gaussian in ramp volts: g = g0 exp(-x^2 / 2 sv^2) fitted over x < 3 sv.

    ln g is fitted against x^2 with weights g^2, so the flanks count as they
    do in the envelope. Returns (sv, g0) with g0 the value at the apex.
    """
    x, g = np.asarray(x, float), np.asarray(g, float)
    if x.size < 16 or np.any(np.diff(x) <= 0) or x[0] != 0.0:
        raise MeasureError("the law sweep must start at the apex and rise")
    peak = g[0]
    if not peak > 0:
        raise MeasureError("the core gives no Gaussian at the apex")
    floor = 1e-6 * peak
    clipped = np.maximum(g, floor)
    level = np.log(clipped / peak)
    sv = None
    guess = x[np.argmax(g < peak * np.exp(-0.5))] if np.any(g < peak * np.exp(-0.5)) else 0.0
    if guess <= 0:
        raise MeasureError("the law sweep does not reach one sigma")
    sv = guess
    for _ in range(LAW_ROUNDS):
        inside = x <= 3 * sv
        if np.count_nonzero(inside) < 8:
            raise MeasureError("too few law points within 3 sigma")
        weight = clipped[inside] ** 2
        design = np.vstack([np.ones(np.count_nonzero(inside)), x[inside] ** 2]).T
        coefficients = np.linalg.lstsq(design * weight[:, None] ** 0.5, level[inside] * weight ** 0.5,
                                       rcond=None)[0]
        if coefficients[1] >= 0:
            raise MeasureError("the law fit has no curvature")
        sv = float(np.sqrt(-0.5 / coefficients[1]))
    if 3 * sv > x[-1]:
        raise MeasureError("the law sweep is shorter than 3 sigma")
    return sv, float(peak)


def law_parameters(x, waves):
    """Law ratio, core peak and rest level of each case, the ramp's geometry
    and the finger thresholds, all from the first point of the sweep."""
    params = {}
    vset = [waves[f"vset_{point}"][0] for point in LAW_POINTS]
    vapex = [waves[f"vapex_{point}"][0] for point in LAW_POINTS]
    vrest = [waves[f"vrest_{point}"][0] for point in LAW_POINTS]
    for index, point in enumerate(LAW_POINTS):
        params[f"law_vset{index}"] = vset[index]
        rest_x = vapex[index] - vrest[index]
        for state in STATES:
            g = waves[f"g_{point}{state}"]
            sv, peak = fit_law(x, g)
            rest = float(np.interp(rest_x, x, g)) / peak
            params[f"law_ratio_st{state}_{index}"] = LAW_ROOT * sv / vset[index]
            params[f"core_peak_v_st{state}_{index}"] = peak
            params[f"core_rest_st{state}_{index}"] = rest
    if not vset[0] < vset[1] < vset[2]:
        raise MeasureError("the law's VSET points are not in order")
    params["vapex_v"] = float(np.mean(vapex))
    # VREST = VAPEX - kappa VSET, least squares through the three points
    spans = np.array(vapex) - np.array(vrest)
    params["kappa"] = float(np.dot(spans, vset) / np.dot(vset, vset))
    params["seg_low_v"] = waves["isegl"][0]
    params["seg_high_v"] = waves["isegh"][0]
    return params, waves["vgref"][0]


# ---- the triangle

def crossing(time, values, level, after, rising):
    """First time after `after` at which values cross level in the given direction."""
    above = values >= level
    index = np.nonzero((time[1:] > after) & (above[1:] != above[:-1]) & (above[1:] == rising))[0]
    if index.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")
    i = index[0]
    t0, t1, v0, v1 = time[i], time[i + 1], values[i], values[i + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def ramp_parameters(time, waves, vdd):
    """Slopes per code (V/ns), trigger and DONE delays (ns) and the apex's
    overshoot (V), from four ramps at codes 0 to 3."""
    params = {}
    trig_delays, done_delays, overshoots, turns = [], [], [], []
    for index, code in enumerate(RAMP_CODES):
        start = RAMP_FIRST + index * RAMP_SPACING
        end = start + RAMP_SPACING
        (up, up_at), (down, down_at) = ramp_lines(time, waves["vtri"], start, end)
        meet = (down_at - up_at) / (up - down)
        peak = up * meet + up_at
        rest = float(np.mean(waves["vrest"][(time >= start - 5e-9) & (time < start)]))
        apex = float(np.mean(waves["vapex"][(time >= start) & (time < end)]))
        top = float(np.max(waves["vtri"][(time >= start) & (time < end)]))
        trig = crossing(time, waves["trig"], vdd / 2, start, True)
        ramp_start = (rest - up_at) / up
        ramp_end = (rest - down_at) / down
        done = crossing(time, waves["done"], vdd / 2, ramp_end - 5e-9, True)
        # DONE may rise a little before the down line's extrapolation reaches rest
        if not (trig < ramp_start < ramp_end and done < end):
            raise MeasureError(f"ramp {index} is out of order against TRIG and DONE")
        params[f"slope_up_code{code}"] = up * 1e-9
        params[f"slope_down_code{code}"] = -down * 1e-9
        trig_delays.append(ramp_start - trig)
        done_delays.append(done - ramp_end)
        if not start < meet < end or top > peak + TOP_SLACK:
            raise MeasureError(f"ramp {index}: its top is above the meeting point of its edges")
        overshoots.append(peak - apex)
        # a linear current reversal over T falls short of the lines' meeting point by T u d / 2 (u + d)
        turns.append(2 * max(peak - top, 0.0) * (up - down) / (up * -down))
    params["trig_delay_ns"] = 1e9 * float(np.mean(trig_delays))
    params["done_delay_ns"] = 1e9 * float(np.mean(done_delays))
    params["apex_v"] = float(np.mean(overshoots))
    params["apex_turn_ns"] = 1e9 * float(np.mean(turns))
    return params


# ---- poles

def one_pole(time, values, tau):
    if tau <= 0:
        return values
    weight = (time[1] - time[0]) / tau
    return lfilter([weight], [1, weight - 1], values, zi=[values[0] * (1 - weight)])[0]


def widening(time, drive, wide):
    """Time constant of the one pole that takes the Gaussian fit of drive to
    sigma wide, found by bisection as the model filters."""
    narrow = fit_gaussian(time, drive).sigma
    if not narrow > 0 or not wide > 0:
        raise MeasureError("a sigma for the pole is not positive")
    if wide < narrow * (1 - POLE_FLOOR):
        raise MeasureError(f"the response ({wide:.4g} s) is narrower than its drive ({narrow:.4g} s)")
    if wide <= narrow:
        return 0.0
    low, high = 0.0, wide
    if fit_gaussian(time, one_pole(time, drive, high)).sigma < wide:
        raise MeasureError("no pole up to sigma itself widens the drive enough")
    for _ in range(POLE_ROUNDS):
        middle = (low + high) / 2
        if fit_gaussian(time, one_pole(time, drive, middle)).sigma < wide:
            low = middle
        else:
            high = middle
    return float((low + high) / 2)


def pole_gain(time, drive, tau, peak):
    """Gain that brings the drive, through the pole, to the response's fitted peak."""
    filtered = fit_gaussian(time, one_pole(time, drive, tau)).peak
    if not filtered > 0 or not peak > 0:
        raise MeasureError("a peak for the pole's gain is not positive")
    return float(peak / filtered)


def core_pole(time, waves, law_x, law_g):
    """The core's pole and gain: its response to a sharp triangle against its
    DC law traced along the same triangle, widened by that pole."""
    g = waves["g"] - float(np.mean(waves["g"][time < CORE_LEAD]))
    static = np.interp(waves["xsw"], law_x, law_g)
    static = static - float(np.mean(static[time < CORE_LEAD]))
    fit = fit_gaussian(time, g)
    tau = widening(time, static, fit.sigma)
    return tau, pole_gain(time, static, tau, fit.peak)


# ---- the carrier path

def carrier_parameters(time, waves, core_peak, vdd):
    """Gain a1 g + a3 g^3 from g to the output's carrier amplitude, the
    carrier's lag behind the LO, the leak's two terms, the chain's envelope
    delay and the tails' hold past RAMP."""
    params = {}
    env = envelope(waves["out"], time[1] - time[0])
    g = waves["g"]

    leak1 = tone_phasor(time, waves["out"], *LEAK_POL1)
    leak0 = tone_phasor(time, waves["out"], *LEAK_POL0)
    ahead, after = split_terms(leak0, leak1)
    params["leak_v"] = after
    params["leak_pol_v"] = ahead

    carrier = tone_phasor(time, waves["out"], *PLATEAU) - leak1
    lo = tone_phasor(time, waves["lo"], *PLATEAU)
    if abs(carrier) <= 10 * abs(leak1) or abs(lo) == 0:
        raise MeasureError("no carrier on the plateau")
    params["carrier_lag_rad"] = float(np.angle(lo / carrier))

    level = float(np.mean(env[(time >= PLATEAU[0]) & (time <= PLATEAU[1])]))
    half = crossing(time, env, level / 2, STEP_DOWN - 1e-9, False) - STEP_DOWN

    # the leak (POL 1) is taken out of the output for the pole, as it would lift the envelope's foot
    leak = np.real(leak1 * np.exp(2j * np.pi * LO_HZ * time))
    pulse = envelope(waves["out"] - leak, time[1] - time[0])
    span = (time >= POLE_SPAN[0]) & (time <= POLE_SPAN[1])

    # a slow ramp lags by the pure delay and tau, a step at half level by the
    # pure delay and tau ln 2: fit the gain on the drive moved by the first, twice
    tau = 0.0
    for _ in range(2):
        moved = np.interp(time - (half + tau * (1 - np.log(2))), time, waves["g"])
        inside = (time >= GAIN_SPAN[0]) & (time <= GAIN_SPAN[1])
        inside &= (moved >= GAIN_FIT[0] * core_peak) & (moved <= GAIN_FIT[1] * core_peak)
        if np.count_nonzero(inside) < 100:
            raise MeasureError("the gain ramp does not cover the core's peak")
        design = np.vstack([moved[inside], moved[inside] ** 3]).T
        (a1, a3), *_ = np.linalg.lstsq(design, env[inside], rcond=None)
        if not a1 > 0:
            raise MeasureError("the carrier path shows no gain")
        drive = a1 * moved[span] + a3 * moved[span] ** 3
        fit = fit_gaussian(time[span], pulse[span])
        tau = widening(time[span], drive, fit.sigma)
    params["gain_a1"] = float(a1)
    params["gain_a3"] = float(a3)
    params["chain_tau_ns"] = 1e9 * tau
    params["chain_gain"] = pole_gain(time[span], drive, tau, fit.peak)
    params["chain_delay_ns"] = 1e9 * max(half - tau * np.log(2), 0.0)

    ramp_fall = crossing(time, waves["ramp"], vdd / 2, RAMP_FALL_AFTER, False)
    high = float(np.max(waves["tailen"][time < ramp_fall]))
    params["tail_hold_ns"] = 1e9 * (crossing(time, waves["tailen"], high / 2, ramp_fall, False) - ramp_fall)
    return params


# ---- parameter file

def write_params(path, params, corner):
    with open(path, "w") as handle:
        handle.write(f"# osage-pulse model parameters, written by meas.model from the block runs at {corner}\n")
        for name in sorted(params):
            value = params[name]
            if not np.isfinite(value):
                raise MeasureError(f"parameter {name} is not finite")
            handle.write(f"{name} = {value:.9g}\n")


# ---- comparison

def sigma_errors(model, path):
    """Percent difference of the model's sigma from the transistors' at each
    setting, and the largest in magnitude."""
    if set(model) != set(path) or not model:
        raise MeasureError("the model and the path were not run at the same settings")
    errors = {}
    for name in model:
        if not path[name] > 0 or not model[name] > 0:
            raise MeasureError(f"sigma at {name} is not positive")
        errors[name] = 100.0 * (model[name] / path[name] - 1.0)
    worst = max(abs(value) for value in errors.values())
    return errors, worst


def pulse_fit(time, out):
    env = envelope(out, time[1] - time[0])
    return fit_gaussian(time, env)


# ---- running the simulators

def spice(name, body, params, context):
    """One ngspice run of a deck body under this corner's header and netlist."""
    bench_spice("model", name, body, params, context)


def load(path, names, uniform=True):
    time, waves = read_wrdata(path, names)
    if not uniform:
        return time, waves
    grid = None
    out = {}
    for name in names:
        grid, out[name] = resample(time, waves[name])
    return grid, out


def main():
    try:
        context = context_from_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: environment incomplete: {error}", file=sys.stderr)
        return 2
    work = context["dir"]
    try:
        # block runs
        spice("law", "benches/model/law.inc", {}, context)
        x, law = load(os.path.join(work, "law.txt"), LAW_COLUMNS, uniform=False)
        params, vgref = law_parameters(x, law)

        spice("ramp", "benches/model/ramp.inc", {"vset": RAMP_VSET}, context)
        time, waves = load(os.path.join(work, "ramp.txt"), RAMP_COLUMNS)
        params.update(ramp_parameters(time, waves, vdd))

        state = int(CORE_VSET > params["seg_low_v"]) + int(CORE_VSET > params["seg_high_v"])
        slope = params["slope_up_code0"] * 1e9
        spice("coretran", "benches/model/coretran.inc",
              {"xr": params["kappa"] * CORE_VSET, "slope": slope, "sl": int(state > 0), "sh": int(state > 1)},
              context)
        time, waves = load(os.path.join(work, "coretran.txt"), CORE_COLUMNS)
        tau, gain = core_pole(time, waves, x, law[f"g_mid{state}"])
        params["core_tau_ns"], params["core_gain"] = 1e9 * tau, gain

        core_peak = params["core_peak_v_st1_1"]
        spice("carrier", "benches/model/carrier.inc", {"vgref": vgref, "gmax": 1.5 * core_peak}, context)
        time, waves = load(os.path.join(work, "carrier.txt"), CARRIER_COLUMNS)
        params.update(carrier_parameters(time, waves, core_peak, vdd))

        params_path = os.path.join(work, "model.params")
        write_params(params_path, params, corner)

        # the model in Icarus
        binary = os.path.join(work, "model.vvp")
        run(["iverilog", "-g2012", "-o", binary, os.path.join(context["root"], "model", "osage_pulse.sv"),
             os.path.join(context["root"], "benches", "model_pulse.sv")],
            os.path.join(work, "iverilog.log"), work)

        model_sigma, path_sigma, lines = {}, {}, []
        for name, vset, code, tstop in SETTINGS:
            wave = os.path.join(work, f"model_{name}.txt")
            print(f"model: Icarus at the {name} setting", file=sys.stderr, flush=True)
            text = run(["vvp", "-n", binary, f"+osage_params={params_path}", f"+vset={vset}", f"+code={code}",
                        f"+tstop={tstop * 1e9:.3f}", f"+wave={wave}"],
                       os.path.join(work, f"model_{name}.log"), work)
            if "FATAL" in text or "ERROR" in text:
                raise BenchError(f"the model stopped at the {name} setting (model_{name}.log)")
            data = np.loadtxt(wave, ndmin=2)
            if data.shape[0] < 1000 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
                raise WaveformError(f"model record {wave} is short or garbled")
            grid, out = resample(data[:, 0], data[:, 1])
            fit = pulse_fit(grid, out)
            model_sigma[name] = fit.sigma
            lines.append(f"sigma_model_ns_{name} = {fit.sigma * 1e9:.5g}")
            lines.append(f"peak_model_mv_{name} = {fit.peak * 1e3:.5g}")
            lines.append(f"trig_to_peak_model_ns_{name} = {(fit.center - PATH_TRIG) * 1e9:.4g}")

            # the transistor path
            spice(f"path_{name}", "benches/model/path.inc",
                  {"vset": vset, "r1": code >> 1, "r0": code & 1, "tstop": tstop}, context)
            os.replace(os.path.join(work, "path.txt"), os.path.join(work, f"path_{name}.txt"))
            time, waves = load(os.path.join(work, f"path_{name}.txt"), PATH_COLUMNS)
            fit = pulse_fit(time, waves["out"])
            path_sigma[name] = fit.sigma
            lines.append(f"sigma_path_ns_{name} = {fit.sigma * 1e9:.5g}")
            lines.append(f"peak_path_mv_{name} = {fit.peak * 1e3:.5g}")
            lines.append(f"trig_to_peak_path_ns_{name} = {(fit.center - PATH_TRIG) * 1e9:.4g}")

        errors, worst = sigma_errors(model_sigma, path_sigma)
    except (BenchError, MeasureError, WaveformError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name in sorted(params):
        print(f"param_{name} = {params[name]:.6g}")
    for line in lines:
        print(line)
    for name, value in errors.items():
        print(f"sigma_err_pct_{name} = {value:.4g}")
    print(f"sigma_err_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
