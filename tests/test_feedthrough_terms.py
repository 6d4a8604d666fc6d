"""Feedthrough phasor and its split at the POL swap"""
import numpy as np
import pytest

from meas.envelope import MeasureError
from meas.feedthrough import split_terms, tone_phasor
from meas.wave import STEP

LO = 915e6


def tone(time, amplitude, phase):
    return amplitude * np.cos(2 * np.pi * LO * time + phase)


def test_phasor_known_answer():
    time = np.arange(0, 100e-9, STEP)
    values = tone(time, 0.004, 0.7) + 0.3
    phasor = tone_phasor(time, values, 10e-9, 90e-9)
    assert abs(phasor) == pytest.approx(0.004, rel=0.01)
    assert np.angle(phasor) == pytest.approx(0.7, abs=0.02)


def test_phasor_keeps_phase_across_windows():
    # one tone measured in two windows must give the same phasor
    time = np.arange(0, 200e-9, STEP)
    values = tone(time, 0.002, -1.1)
    first = tone_phasor(time, values, 10e-9, 60e-9)
    second = tone_phasor(time, values, 113e-9, 190e-9)
    assert abs(first - second) < 0.02 * 0.002


def test_split_known_answer():
    # 3 mV after the swap, 1 mV ahead of it, in quadrature
    ahead, after = split_terms(0.003 - 0.001j, 0.003 + 0.001j)
    assert ahead == pytest.approx(0.001)
    assert after == pytest.approx(0.003)


@pytest.mark.parametrize("first, second", [(0.004, -0.001), (-0.001, 0.004)])
def test_split_unequal_both_orders(first, second):
    # 4 and -1 mV: a term of 2.5 mV that flips with POL, 1.5 mV that does not
    ahead, after = split_terms(first, second)
    assert ahead == pytest.approx(0.0025)
    assert after == pytest.approx(0.0015)


def test_split_through_phasors():
    time = np.arange(0, 200e-9, STEP)
    ahead, after = 0.002, 0.0005
    values = np.where(time < 100e-9, tone(time, after, 0.4) - tone(time, ahead, 1.3),
                      tone(time, after, 0.4) + tone(time, ahead, 1.3))
    leak0 = tone_phasor(time, values, 10e-9, 95e-9)
    leak1 = tone_phasor(time, values, 105e-9, 195e-9)
    got_ahead, got_after = split_terms(leak0, leak1)
    assert got_ahead == pytest.approx(ahead, rel=0.02)
    assert got_after == pytest.approx(after, rel=0.05)


def test_garbled_input_fails():
    time = np.arange(0, 100e-9, STEP)
    values = tone(time, 0.004, 0.0)
    values[500] = np.nan
    with pytest.raises(MeasureError):
        tone_phasor(time, values, 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        tone_phasor(time, values, 10e-9, 12e-9)
    with pytest.raises(MeasureError):
        split_terms(complex(np.nan, 0), 0.001)
