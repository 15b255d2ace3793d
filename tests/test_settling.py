import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import settling_time

TAU = 100e-9
STEP = 1.0
BAND = 1e-3


def exponential(t_edge=1e-6, start=0.3, step=STEP, stop=10e-6, dt=1e-9):
    t = np.arange(0, stop + dt / 2, dt)
    rise = np.where(t > t_edge, 1 - np.exp(-(t - t_edge) / TAU), 0.0)
    return t, start + step * rise


def test_first_order_step():
    t, v = exponential()
    expected = TAU * math.log(STEP / BAND)
    assert settling_time(t, v, 1e-6, BAND, final=0.3 + STEP) == pytest.approx(expected, rel=1e-2)


def test_doubled_band_is_tau_ln2_sooner():
    t, v = exponential()
    narrow = settling_time(t, v, 1e-6, BAND, final=0.3 + STEP)
    wide = settling_time(t, v, 1e-6, 2 * BAND, final=0.3 + STEP)
    assert narrow - wide == pytest.approx(TAU * math.log(2), rel=1e-2)


def test_falling_step_matches_rising():
    t, v = exponential(start=1.3, step=-STEP)
    expected = TAU * math.log(STEP / BAND)
    assert settling_time(t, v, 1e-6, BAND, final=0.3) == pytest.approx(expected, rel=1e-2)


def test_edge_time_is_subtracted():
    t_edge = 2.3456e-6
    t, v = exponential(t_edge=t_edge)
    expected = TAU * math.log(STEP / BAND)
    assert settling_time(t, v, t_edge, BAND, final=0.3 + STEP) == pytest.approx(expected, rel=1e-2)


def test_uneven_steps():
    t, v = exponential()
    keep = np.unique(np.concatenate((np.arange(0, len(t), 7), np.arange(0, len(t), 3), [len(t) - 1])))
    expected = TAU * math.log(STEP / BAND)
    assert settling_time(t[keep], v[keep], 1e-6, BAND, final=0.3 + STEP) == pytest.approx(expected, rel=1e-2)


def test_crossing_is_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 0.5, 0.98, 1.0])
    assert settling_time(t, v, 0.5, 0.1, final=1.0) == pytest.approx(2 + 0.4 / 0.48 - 0.5, abs=1e-12)
    assert settling_time(t, 2 - v, 0.5, 0.1, final=1.0) == pytest.approx(2 + 0.4 / 0.48 - 0.5, abs=1e-12)


def test_ringing_counts_the_last_exit():
    t_edge = 1e-6
    decay = 1 / (3 * TAU)
    ring = 2 * math.pi * 10e6

    def deviation(time):
        x = time - t_edge
        return -np.exp(-decay * x) * (np.cos(ring * x) + decay / ring * np.sin(ring * x))

    t = np.arange(0, 10e-6, 2e-9)
    v = 1.0 + np.where(t > t_edge, deviation(t), -1.0)
    fine = np.arange(t_edge, 5e-6, 1e-11)
    outside = np.flatnonzero(np.abs(deviation(fine)) > BAND)[-1]
    exit_time = brentq(lambda x: abs(deviation(x)) - BAND, fine[outside], fine[outside + 1])
    first_entry = fine[np.flatnonzero(np.abs(deviation(fine)) <= BAND)[0]] - t_edge
    measured = settling_time(t, v, t_edge, BAND, final=1.0)
    assert measured == pytest.approx(exit_time - t_edge, rel=1e-2)
    assert measured > 5 * first_entry


def test_final_from_window():
    t, v = exponential(step=STEP + 0.4e-3)
    by_value = settling_time(t, v, 1e-6, BAND, final=0.3 + STEP + 0.4e-3)
    by_window = settling_time(t, v, 1e-6, BAND, final_window=(9e-6, 10e-6))
    assert by_window == pytest.approx(by_value, rel=1e-3)
    assert by_window == pytest.approx(TAU * math.log((STEP + 0.4e-3) / BAND), rel=1e-2)


def test_window_mean_is_time_weighted():
    # a ramp through the final value, densely sampled at its low end
    t, v = exponential(stop=9e-6)
    ramp_t = np.concatenate((np.linspace(9e-6, 9.1e-6, 101)[1:], np.linspace(9.1e-6, 10e-6, 10)[1:]))
    ramp_v = 0.3 + STEP + 0.4e-3 * (2 * (ramp_t - 9e-6) / 1e-6 - 1)
    t, v = np.concatenate((t, ramp_t)), np.concatenate((v, ramp_v))
    expected = TAU * math.log(STEP / BAND)
    assert settling_time(t, v, 1e-6, BAND, final_window=(9e-6, 10e-6)) == pytest.approx(expected, rel=1e-2)


def test_already_settled_gives_zero():
    t = np.linspace(0, 1e-6, 101)
    v = 0.9 + 1e-4 * np.sin(2 * math.pi * 5e6 * t)
    assert settling_time(t, v, 0.2e-6, BAND, final=0.9) == 0.0


def test_never_settled_fails():
    t = np.linspace(0, 2e-6, 2001)
    v = 0.3 + STEP * (1 - np.exp(-t / (1e-6)))
    with pytest.raises(ValueError, match="never settles"):
        settling_time(t, v, 0.0, BAND, final=0.3 + STEP)


def test_nan_fails():
    t, v = exponential()
    v[500] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        settling_time(t, v, 1e-6, BAND, final=1.3)


def test_time_not_increasing_fails():
    t, v = exponential()
    t[200] = t[199]
    with pytest.raises(ValueError, match="increasing"):
        settling_time(t, v, 1e-6, BAND, final=1.3)


@pytest.mark.parametrize("t_edge", [-1e-6, 10.5e-6, 10e-6])
def test_edge_outside_record_fails(t_edge):
    t, v = exponential()
    with pytest.raises(ValueError, match="t_edge"):
        settling_time(t, v, t_edge, BAND, final=1.3)


@pytest.mark.parametrize("window", [(9e-6, 11e-6), (-1e-6, 1e-6), (9e-6, 8e-6), (9e-6,), 9e-6])
def test_bad_window_fails(window):
    t, v = exponential()
    with pytest.raises(ValueError, match="window"):
        settling_time(t, v, 1e-6, BAND, final_window=window)


def test_final_and_window_together_fail():
    t, v = exponential()
    with pytest.raises(ValueError, match="exactly one"):
        settling_time(t, v, 1e-6, BAND, final=1.3, final_window=(9e-6, 10e-6))
    with pytest.raises(ValueError, match="exactly one"):
        settling_time(t, v, 1e-6, BAND)


@pytest.mark.parametrize("band", [0, -1e-3, math.nan])
def test_bad_band_fails(band):
    t, v = exponential()
    with pytest.raises(ValueError, match="band"):
        settling_time(t, v, 1e-6, band, final=1.3)


def test_level_edges_finds_both_senses():
    from measure import level_edges

    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert level_edges(t, v, 0.9) == [(1.5, 1), (3.5, -1)]
    assert level_edges(t, 1.8 - v, 0.9) == [(1.5, -1), (3.5, 1)]
    assert level_edges(t, np.zeros(6), 0.9) == []
    with pytest.raises(ValueError):
        level_edges(t, v[:-1], 0.9)
    with pytest.raises(ValueError):
        level_edges(t, v, "half")


def test_hold_settling_times_each_hold_against_its_own_final():
    from measure import hold_settling

    t = np.arange(0, 20e-6 + 1e-12, 1e-9)
    v = np.full_like(t, 0.5)
    first, second = (t > 5e-6) & (t <= 12e-6), t > 12e-6
    v[first] = 0.52 - 0.02 * np.exp(-(t[first] - 5e-6) / TAU)
    v[second] = 0.5 + 0.01 * np.exp(-(t[second] - 12e-6) / (2 * TAU))
    found = hold_settling(t, v, [5e-6, 12e-6], BAND, 1e-6)
    assert found[0]["final"] == pytest.approx(0.52, abs=1e-6)
    assert found[1]["final"] == pytest.approx(0.5, abs=1e-6)
    assert found[0]["time"] == pytest.approx(TAU * math.log(20), rel=1e-2)
    assert found[1]["time"] == pytest.approx(2 * TAU * math.log(10), rel=1e-2)


@pytest.mark.parametrize("edges", [[], [12e-6, 5e-6], [5e-6, 25e-6], [5e-6, 19.5e-6], ["x"]])
def test_hold_settling_refuses_bad_edges(edges):
    from measure import hold_settling

    t = np.arange(0, 20e-6 + 1e-12, 1e-9)
    with pytest.raises(ValueError):
        hold_settling(t, np.zeros_like(t), edges, BAND, 1e-6)


def test_hold_settling_refuses_a_hold_that_never_settles():
    from measure import hold_settling

    t = np.arange(0, 20e-6 + 1e-12, 1e-9)
    # a ramp of 10 mV a microsecond: the last sample lies 5 mV from the mean of the last microsecond
    v = 1e4 * t
    with pytest.raises(ValueError, match="never settles"):
        hold_settling(t, v, [5e-6], BAND, 1e-6)


def kicked_holds():
    # two holds: at 5 us a kick of -25 mV onto 0.52 V, at 12 us one of +10 mV back onto 0.5 V
    t = np.arange(0, 20e-6 + 1e-12, 1e-9)
    v = np.full_like(t, 0.5)
    first, second = (t > 5e-6) & (t <= 12e-6), t > 12e-6
    v[first] = 0.52 - 0.025 * np.exp(-(t[first] - 5e-6) / TAU)
    v[second] = 0.5 + 0.01 * np.exp(-(t[second] - 12e-6) / TAU)
    return t, v


def test_hold_excursion_reads_each_kick_with_its_sign():
    from measure import hold_excursion

    t, v = kicked_holds()
    found = hold_excursion(t, v, [5e-6, 12e-6], 1e-6, 5e-6)
    assert found[0]["final"] == pytest.approx(0.52, abs=1e-6)
    assert found[0]["excursion"] == pytest.approx(-0.025 * math.exp(-1e-9 / TAU), rel=1e-4)
    assert found[1]["excursion"] == pytest.approx(0.01 * math.exp(-1e-9 / TAU), rel=1e-4)
    assert found[1]["time"] == pytest.approx(1e-9, rel=1e-3)


def test_hold_excursion_looks_only_within_its_window():
    from measure import hold_excursion

    t, v = kicked_holds()
    # a larger kick 3 us after the second edge lies outside a 2 us window and inside a 5 us one
    late = t > 15e-6
    v[late] += 0.03 * np.exp(-(t[late] - 15e-6) / TAU)
    narrow = hold_excursion(t, v, [5e-6, 12e-6], 1e-6, 2e-6)
    wide = hold_excursion(t, v, [5e-6, 12e-6], 1e-6, 5e-6)
    assert narrow[1]["excursion"] == pytest.approx(0.01 * math.exp(-1e-9 / TAU), rel=1e-4)
    assert wide[1]["excursion"] == pytest.approx(0.03 * math.exp(-1e-9 / TAU), rel=1e-3)


@pytest.mark.parametrize("edges, final_s, window_s", [([], 1e-6, 5e-6), ([12e-6, 5e-6], 1e-6, 5e-6),
                                                      ([5e-6, 16e-6], 1e-6, 5e-6), ([5e-6], 0, 5e-6),
                                                      ([5e-6], 1e-6, -1e-6), (["x"], 1e-6, 5e-6)])
def test_hold_excursion_refuses_bad_edges_and_windows(edges, final_s, window_s):
    from measure import hold_excursion

    t, v = kicked_holds()
    with pytest.raises(ValueError):
        hold_excursion(t, v, edges, final_s, window_s)
