"""Known answers for the followers' deck of the loops bench (benches/loops/copies.inc): a
stand-in core with two linear loops of known margin (tests/cases/loops_stub.spice) takes the
injection sources of meas/loops.py, and ngspice runs the deck on it."""
import cmath
import math
import os

import pytest

from meas import loops
from meas.spice import BenchError, spice

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

STATES = ("rest", "e105", "e100", "e095", "e090", "tail", "apex")

# the resting macro's levels as the deck takes them
LEVELS = {"vtri": 0.76, "vapex": 1.09, "vgr": 0.81, "vb": 0.41, "vbl": 0.55, "segl": 0.0,
          "segh": 0.0, "xs": 0.517, "xr": 0.302, "ibcore": 10e-6, "vset": 0.28}


def margin(gain, f1, f2):
    """Phase margin of gain / ((1 + s/w1)(1 + s/w2)) in degrees, by bisection on |T| = 1."""
    low, high = 1.0, 1e12
    for _ in range(200):
        f = math.sqrt(low * high)
        if abs(gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))) > 1:
            low = f
        else:
            high = f
    t = gain / ((1 + 1j * low / f1) * (1 + 1j * low / f2))
    return 180 + math.degrees(cmath.phase(t))


def run(tmp_path, signal, reference, shift=0.0):
    """Run the deck on the stand-in: signal and reference are (stage-2 gm, f1, f2)."""
    with open(os.path.join(HERE, "cases", "loops_stub.spice")) as handle:
        stub = handle.read()
    injection = "".join(loops.INJECTION.format(f=f, drain=drain) for f, _, _, drain in loops.FOLLOWERS)
    assert stub.count("* injection\n") == 1
    with open(tmp_path / loops.SPLIT_FILE, "w") as handle:
        handle.write(stub.replace("* injection\n", injection))
    header = tmp_path / "header.spice"
    gs2, fs1, fs2 = signal
    _, fr1, fr2 = reference
    header.write_text(f".param vdd=1.2 shift={shift} gs2={gs2} fs1={fs1} fs2={fs2} fr1={fr1} fr2={fr2}\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* the stand-in core is the split file itself\n")
    context = {"root": ROOT, "dir": str(tmp_path), "header": str(header), "netlist": str(netlist)}
    return loops.figures(spice("test", "copies", loops.COPIES, LEVELS, context))


def test_margins_of_known_loops(tmp_path):
    # Closed, the second stage drives its own 10 kOhm and the drain node's 10 kOhm in
    # parallel: the loop gain is 10 times 5, with the second pole at twice its stage's own.
    print("two-pole loops of 50 in gain, 62.6 and 84.1 degrees in closed form")
    signal = (1e-3, 1e6, 40e6)
    reference = (1e-3, 0.5e6, 100e6)
    want_s = margin(50, 1e6, 80e6)
    want_r = margin(50, 0.5e6, 200e6)
    print(f"closed form: signal {want_s:.3f}, reference {want_r:.3f} degrees")
    assert abs(want_s - want_r) > 10
    values = run(tmp_path, signal, reference)
    for state in STATES:
        assert values[f"core_s_{state}_pm_deg"] == pytest.approx(want_s, abs=0.05)
        assert values[f"core_r_{state}_pm_deg"] == pytest.approx(want_r, abs=0.05)
        assert values[f"core_s_{state}_gain_1k_db"] == pytest.approx(20 * math.log10(50), abs=0.01)
    assert values["worst_pm_deg"] == pytest.approx(min(want_s, want_r), abs=0.1)
    assert abs(values["xs_rest_offset_mv"]) < 1e-6


def test_worst_follows_the_lesser_loop(tmp_path):
    print("the reference loop the lesser one: the worst must follow it")
    values = run(tmp_path, (1e-3, 0.5e6, 100e6), (1e-3, 1e6, 40e6))
    assert values["worst_pm_deg"] == pytest.approx(values["core_r_rest_pm_deg"], abs=1e-6)
    assert values["core_r_rest_pm_deg"] < values["core_s_rest_pm_deg"] - 10


def failure(tmp_path, *args, **kwargs):
    """The log of a run that must fail."""
    with pytest.raises(BenchError):
        run(tmp_path, *args, **kwargs)
    return (tmp_path / "copies.log").read_text()


def test_a_loop_that_does_not_cross_unity_fails(tmp_path):
    print("a signal loop of gain 0.25 must fail the run")
    log = failure(tmp_path, (0.005e-3, 1e6, 40e6), (1e-3, 0.5e6, 100e6))
    assert "core_s_rest: the loop gain does not cross unity" in log
    assert "core_r_rest_pm_deg = " in log


def test_positive_feedback_fails(tmp_path):
    print("a signal loop with its sign swapped must fail the run")
    log = failure(tmp_path, (-1e-3, 1e6, 40e6), (1e-3, 0.5e6, 100e6))
    assert "core_s_rest: margin beyond 180 degrees" in log


def test_a_copy_off_the_macro_fails(tmp_path):
    print("a resting copy 10 mV off the macro's XS must fail the run")
    log = failure(tmp_path, (1e-3, 1e6, 40e6), (1e-3, 0.5e6, 100e6), shift=0.01)
    assert "xs_rest_offset_mv = 10" in log
    assert "the resting signal copy is not where the macro's core rests" in log
