import math

import numpy as np
import pytest

from measure import efficiency

VDD = 1.8
MID = VDD / 2
LOAD = 1e3
F0 = 1e3


def sine_record(amplitude, periods=3, points=30001):
    t = np.linspace(0, periods / F0, points)
    return t, MID + amplitude * np.sin(2 * math.pi * F0 * t)


@pytest.mark.parametrize("amplitude", [0.3, 0.7])
def test_ideal_class_b(amplitude):
    t, v = sine_record(amplitude)
    current = (v - MID) / LOAD
    # the upper device sources the positive half from vdd, the lower one returns the other half to ground
    supply = np.maximum(current, 0)
    expected = (math.pi / 4) * (2 * amplitude / VDD)
    assert efficiency(t, v, supply, VDD, MID, LOAD) == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("amplitude", [0.3, 0.7])
def test_ideal_class_a(amplitude):
    t, v = sine_record(amplitude)
    current = (v - MID) / LOAD
    # push-pull class A idling at half the full-swing peak load current, each device carrying half the load
    idle = VDD / (4 * LOAD)
    supply = idle + current / 2
    assert supply.min() > 0
    expected = 0.5 * (2 * amplitude / VDD) ** 2
    assert efficiency(t, v, supply, VDD, MID, LOAD) == pytest.approx(expected, rel=5e-3)


def test_class_a_full_swing_is_half():
    t, v = sine_record(MID)
    supply = VDD / (4 * LOAD) + (v - MID) / (2 * LOAD)
    assert efficiency(t, v, supply, VDD, MID, LOAD) == pytest.approx(0.5, rel=5e-3)


def test_time_weighting_on_uneven_steps():
    # dense samples in the sourcing half, sparse in the other: an unweighted mean would be far off
    period = 1 / F0
    t = np.concatenate((np.linspace(0, period / 2, 20001), np.linspace(period / 2, period, 201)[1:]))
    v = MID + 0.5 * np.sin(2 * math.pi * F0 * t)
    supply = np.maximum((v - MID) / LOAD, 0)
    expected = (math.pi / 4) * (2 * 0.5 / VDD)
    assert efficiency(t, v, supply, VDD, MID, LOAD) == pytest.approx(expected, rel=5e-3)


def test_supply_current_sign_is_checked():
    t, v = sine_record(0.5)
    supply = np.full_like(t, -1e-3)
    with pytest.raises(ValueError, match="drawn from the supply"):
        efficiency(t, v, supply, VDD, MID, LOAD)


def test_zero_supply_power_fails():
    t, v = sine_record(0.5)
    with pytest.raises(ValueError, match="zero"):
        efficiency(t, v, np.zeros_like(t), VDD, MID, LOAD)


def test_nan_fails():
    t, v = sine_record(0.5)
    v[10] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        efficiency(t, v, np.full_like(t, 1e-3), VDD, MID, LOAD)


def test_mismatched_lengths_fail():
    t, v = sine_record(0.5)
    with pytest.raises(ValueError, match="length"):
        efficiency(t, v[:-1], np.full_like(t, 1e-3), VDD, MID, LOAD)


@pytest.mark.parametrize("vdd, load", [(0, LOAD), (VDD, 0), (VDD, -LOAD), (math.nan, LOAD)])
def test_bad_constants_fail(vdd, load):
    t, v = sine_record(0.5)
    with pytest.raises(ValueError):
        efficiency(t, v, np.full_like(t, 1e-3), vdd, MID, load)
