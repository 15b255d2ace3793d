import math

import numpy as np
import pytest

from measure import harmonics, thd_dbc

F0 = 10e3
PERIOD = 1 / F0
AMPLITUDE = 0.5


def jittered_time(start, stop, step=50e-9, seed=1):
    # spice-like steps: uneven, never above the nominal step
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.0, int(2.2 * (stop - start) / step))
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def signal(t, planted=(), phase=0.4):
    v = 0.9 + AMPLITUDE * np.sin(2 * math.pi * F0 * t)
    for order, ratio in planted:
        v += ratio * AMPLITUDE * np.sin(2 * math.pi * order * F0 * t + order * phase)
    return v


def test_planted_third_harmonic():
    t = jittered_time(0, 4 * PERIOD)
    v = signal(t, [(3, 1e-3)])
    assert thd_dbc(t, v, F0, 4) == pytest.approx(-60.0, abs=0.1)


def test_planted_second_and_fifth():
    t = jittered_time(0, 5 * PERIOD)
    v = signal(t, [(2, 1e-3), (5, 0.5e-3)])
    expected = 20 * math.log10(math.hypot(1e-3, 0.5e-3))
    assert thd_dbc(t, v, F0, 4) == pytest.approx(expected, abs=0.1)
    assert thd_dbc(t, v, F0, 4, harmonics=[2]) == pytest.approx(-60.0, abs=0.1)
    assert thd_dbc(t, v, F0, 4, harmonics=[5]) == pytest.approx(20 * math.log10(0.5e-3), abs=0.1)
    assert thd_dbc(t, v, F0, 4, harmonics=[3, 4]) < -100


def test_harmonic_amplitudes_are_peak():
    t = jittered_time(0, 4 * PERIOD)
    v = signal(t, [(2, 1e-3), (5, 0.5e-3)])
    amplitudes = harmonics(t, v, F0, 4)
    assert len(amplitudes) == 10
    assert amplitudes[0] == pytest.approx(AMPLITUDE, rel=1e-4)
    assert amplitudes[1] == pytest.approx(1e-3 * AMPLITUDE, rel=1e-3)
    assert amplitudes[4] == pytest.approx(0.5e-3 * AMPLITUDE, rel=1e-3)
    assert max(amplitudes[2], amplitudes[3], *amplitudes[5:]) < 1e-6 * AMPLITUDE
    assert harmonics(t, v, F0, 4, first_harmonic=2, last=5) == pytest.approx(amplitudes[1:5], abs=1e-12)


def test_pure_sine_is_clean():
    t = jittered_time(0, 4 * PERIOD)
    assert thd_dbc(t, signal(t), F0, 4) < -100


def test_non_coherent_start_uses_last_whole_periods():
    t = jittered_time(0.37 * PERIOD, 5 * PERIOD)
    v = signal(t, [(3, 1e-3)])
    assert thd_dbc(t, v, F0, 4) == pytest.approx(-60.0, abs=0.1)


def test_only_the_last_periods_count():
    t = jittered_time(0, 6 * PERIOD)
    v = signal(t, [(3, 1e-3)])
    early = t < 2 * PERIOD
    v[early] = 0.9 + 0.2 * np.sin(2 * math.pi * F0 * t[early]) ** 3
    assert thd_dbc(t, v, F0, 4) == pytest.approx(-60.0, abs=0.1)
    assert harmonics(t, v, F0, 4, last=1)[0] == pytest.approx(AMPLITUDE, rel=1e-4)


def test_record_too_short_fails():
    t = jittered_time(0, 3.5 * PERIOD)
    with pytest.raises(ValueError, match="shorter"):
        thd_dbc(t, signal(t), F0, 4)


def test_nan_fails():
    t = jittered_time(0, 4 * PERIOD)
    v = signal(t)
    v[1000] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        thd_dbc(t, v, F0, 4)
    with pytest.raises(ValueError, match="NaN"):
        harmonics(t, v, F0, 4)


def test_time_not_increasing_fails():
    t = jittered_time(0, 4 * PERIOD)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(ValueError, match="increasing"):
        thd_dbc(t, signal(t), F0, 4)


def test_lengths_differ_fails():
    t = jittered_time(0, 4 * PERIOD)
    with pytest.raises(ValueError, match="length"):
        thd_dbc(t, signal(t)[:-1], F0, 4)


@pytest.mark.parametrize("f0", [0.0, -F0, math.nan])
def test_bad_frequency_fails(f0):
    t = jittered_time(0, 4 * PERIOD)
    with pytest.raises(ValueError, match="f0"):
        thd_dbc(t, signal(t), f0, 4)


def test_zero_fundamental_fails():
    t = jittered_time(0, 4 * PERIOD)
    with pytest.raises(ValueError, match="fundamental"):
        thd_dbc(t, np.full_like(t, 0.9), F0, 4)
    with pytest.raises(ValueError, match="fundamental"):
        thd_dbc(t, np.zeros_like(t), F0, 4)


@pytest.mark.parametrize("periods", [0, 2.5, -1, None])
def test_bad_period_count_fails(periods):
    t = jittered_time(0, 4 * PERIOD)
    with pytest.raises(ValueError, match="periods"):
        thd_dbc(t, signal(t), F0, periods)


@pytest.mark.parametrize("orders", [[], [1, 3], [0]])
def test_bad_harmonic_list_fails(orders):
    t = jittered_time(0, 4 * PERIOD)
    with pytest.raises(ValueError, match="harmonic"):
        thd_dbc(t, signal(t), F0, 4, harmonics=orders)
