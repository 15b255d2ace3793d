import math

import numpy as np
import pytest

from model import Device, conduction_angle, pulse_harmonics, pulse_waveform, push_pull

ORDERS = list(range(0, 9))


def numeric_harmonics(floor, height, alpha, orders, points=1 << 16):
    theta = 2 * math.pi * np.arange(points) / points
    spectrum = np.fft.rfft(pulse_waveform(theta, floor, height, alpha)) / points
    return np.array([spectrum[0].real if n == 0 else 2 * spectrum[n].real for n in orders])


def test_class_b_matches_textbook():
    # half-wave rectified cosine of unit peak: 1/pi, 1/2, 2/(3 pi), 0, -2/(15 pi), 0, 2/(35 pi)
    expected = [1 / math.pi, 0.5, 2 / (3 * math.pi), 0.0, -2 / (15 * math.pi), 0.0, 2 / (35 * math.pi)]
    assert pulse_harmonics(1.0, math.pi, range(7)) == pytest.approx(expected, abs=1e-6)


def test_class_a_matches_textbook():
    expected = [0.5, 0.5] + [0.0] * 7
    assert pulse_harmonics(1.0, 2 * math.pi, ORDERS) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("alpha_deg", [120, 190, 250])
def test_expressions_match_the_spectrum_of_the_pulse(alpha_deg):
    alpha = math.radians(alpha_deg)
    assert pulse_harmonics(2.0, alpha, ORDERS) == pytest.approx(numeric_harmonics(0, 2.0, alpha, ORDERS), abs=1e-6)


def test_symmetric_class_b_pair_has_no_even_harmonics():
    half = Device(quiescent=0.0, minimum=0.0, peak=1e-3)
    assert half.alpha == pytest.approx(math.pi)
    difference = push_pull(half, half, ORDERS)
    assert np.abs(difference[0::2]).max() < 1e-15
    # the two halves rebuild the cosine
    assert difference[1] == pytest.approx(1e-3, rel=1e-12)
    assert np.abs(difference[3::2]).max() < 1e-15


def test_symmetric_class_ab_pair_keeps_odd_harmonics_only():
    half = Device(quiescent=100e-6, minimum=50e-6, peak=550e-6)
    difference = push_pull(half, half, ORDERS)
    assert np.abs(difference[0::2]).max() < 1e-18
    assert abs(difference[3]) > 1e-7


def test_unequal_halves_give_even_harmonics():
    source = Device(100e-6, 50e-6, 570e-6)
    sink = Device(100e-6, 70e-6, 550e-6)
    assert abs(push_pull(source, sink, [2])[0]) > 1e-7


def test_conduction_angle_from_currents():
    # quiescent a fifth of the way from the floor to the peak: cos(alpha/2) = -1/4
    alpha, floor = conduction_angle(quiescent=0.2, minimum=0.0, peak=1.0)
    assert alpha == pytest.approx(2 * math.acos(-0.25), abs=1e-12)
    assert floor == 0.0
    assert pulse_waveform(np.array([math.pi / 2]), floor, 1.0, alpha)[0] == pytest.approx(0.2, abs=1e-12)


def test_device_that_never_reaches_its_floor_is_class_a():
    alpha, floor = conduction_angle(quiescent=0.6, minimum=0.0, peak=1.0)
    assert alpha == pytest.approx(2 * math.pi)
    assert floor == pytest.approx(0.2)


def test_device_waveform_passes_its_three_currents():
    device = Device(quiescent=99e-6, minimum=52e-6, peak=573e-6)
    theta = np.array([0.0, math.pi / 2, math.pi])
    assert device.current(theta) == pytest.approx([573e-6, 99e-6, 52e-6], rel=1e-9)


@pytest.mark.parametrize("currents", [(1e-4, 2e-4, 5e-4), (1e-4, 5e-5, 1e-4), (1e-4, 5e-5, 5e-5)])
def test_currents_out_of_order_fail(currents):
    with pytest.raises(ValueError, match="minimum <= quiescent < peak"):
        conduction_angle(*currents)


@pytest.mark.parametrize("alpha", [0.0, -1.0, 7.0])
def test_conduction_angle_out_of_range_fails(alpha):
    with pytest.raises(ValueError, match="conduction angle"):
        pulse_harmonics(1.0, alpha, [1])


def test_a_floor_a_few_percent_above_idle_is_the_idle_current():
    # ff_cold's output stage run read the sink's floor 2 % above its idle figure: a half-wave pulse on it
    alpha, floor = conduction_angle(101.2e-6, 103.3e-6, 746e-6)
    assert alpha == pytest.approx(math.pi)
    assert floor == pytest.approx(101.2e-6)
    with pytest.raises(ValueError, match="minimum <= quiescent"):
        conduction_angle(101.2e-6, 1.2 * 101.2e-6, 746e-6)
