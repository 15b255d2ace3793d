import numpy as np
import pytest

from measure import margins

F = np.logspace(0, 9, 721)


def two_pole(a0=1e4, p1=400.0, p2=20e6):
    s = 1j * F
    return a0 / ((1 + s / p1) * (1 + s / p2))


def exact(a0=1e4, p1=400.0, p2=20e6):
    from scipy.optimize import brentq

    magnitude = lambda f: abs(a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))) - 1
    ugf = brentq(magnitude, p1, 1e9)
    pm = 180 - np.degrees(np.arctan(ugf / p1) + np.arctan(ugf / p2))
    return ugf, pm


def test_two_pole_margin():
    ugf, pm = exact()
    found = margins(F, two_pole())
    assert found["ugf_hz"] == pytest.approx(ugf, rel=5e-3)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert found["a0_db"] == pytest.approx(80, abs=0.01)


def test_closer_second_pole_costs_margin():
    near, far = margins(F, two_pole(p2=4e6)), margins(F, two_pole(p2=40e6))
    assert near["pm_deg"] == pytest.approx(exact(p2=4e6)[1], abs=0.3)
    assert far["pm_deg"] == pytest.approx(exact(p2=40e6)[1], abs=0.3)
    assert near["pm_deg"] < far["pm_deg"] - 20


def test_third_pole_gives_gain_margin():
    s = 1j * F
    gain = 1e4 / ((1 + s / 400) * (1 + s / 20e6) * (1 + s / 30e6))
    found = margins(F, gain)
    turn = np.sqrt(20e6 * 30e6 + 400 * (20e6 + 30e6))
    expected = -20 * np.log10(abs(1e4 / ((1 + 1j * turn / 400) * (1 + 1j * turn / 20e6) * (1 + 1j * turn / 30e6))))
    assert found["gm_db"] == pytest.approx(expected, abs=0.2)


def test_swapped_sign_fails():
    with pytest.raises(ValueError, match="sign"):
        margins(F, -two_pole())


def test_no_crossover_fails():
    with pytest.raises(ValueError, match="no crossover"):
        margins(F, two_pole(a0=0.5))
    with pytest.raises(ValueError, match="highest frequency"):
        margins(F[:200], two_pole()[:200])


def test_garbled_input_fails():
    gain = two_pole()
    gain[10] = np.nan
    with pytest.raises(ValueError):
        margins(F, gain)
    with pytest.raises(ValueError):
        margins(F[:-1], two_pole())
