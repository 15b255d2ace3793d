import numpy as np
import pytest

from measure import margins, peaking, return_ratio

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


def test_two_pole_gain_margin_is_the_top_frequency_attenuation():
    # the phase never reaches -180 deg: the figure is |T| at the record's top, 1 GHz
    found = margins(F, two_pole())
    assert not found["gm_crossed"]
    assert found["gm_db"] == pytest.approx(-20 * np.log10(abs(two_pole()[-1])), abs=1e-6)
    assert found["gm_db"] > 60


def test_return_ratio_of_a_loaded_break():
    # a controlled source A into Z, loaded at the break by Y: T = A/(1 + ZY), whatever the load
    from breakwrite import injections

    s = 1j * F
    gain = two_pole()
    for loading in (1e-4, 0.3, 5 * s / (s + 1e6)):
        v_out, v_inn, i_probe = injections(gain, loading)
        assert np.allclose(return_ratio(v_out, v_inn, i_probe), gain, rtol=1e-9)
    # the voltage run alone reads A + ZY, 30 % high here: the margin it gives is the wrong one
    v_out, v_inn, _ = injections(gain, 0.3)
    assert abs(-v_out[0] / v_inn[0]) == pytest.approx(1.3 * abs(gain[0]) + 0.3, rel=1e-6)


def test_return_ratio_refuses_a_run_that_did_not_inject():
    gain = two_pole()
    v_out = -gain
    v_inn = np.ones_like(gain)
    with pytest.raises(ValueError, match="voltage injection"):
        return_ratio(v_out, np.zeros_like(gain), np.full_like(gain, 0.5))
    with pytest.raises(ValueError, match="current injection"):
        return_ratio(v_out, v_inn, np.ones_like(gain))
    with pytest.raises(ValueError, match="differ in length"):
        return_ratio(v_out[:-1], v_inn, np.full_like(gain, 0.5))


@pytest.mark.parametrize("damping", [0.2, 0.35, 0.5])
def test_peaking_of_a_second_order_response(damping):
    f = np.logspace(0, 9, 9001)
    natural = 10e6
    s = 1j * f / natural
    response = 1 / (1 + 2 * damping * s + s**2)
    found = peaking(f, response)
    assert found["peak_db"] == pytest.approx(-20 * np.log10(2 * damping * np.sqrt(1 - damping**2)), abs=0.01)
    assert found["peak_hz"] == pytest.approx(natural * np.sqrt(1 - 2 * damping**2), rel=0.01)


def test_peaking_of_a_flat_response_is_zero_and_a_dead_input_fails():
    f = np.logspace(0, 9, 361)
    assert peaking(f, 1 / (1 + 1j * f / 1e6))["peak_db"] == pytest.approx(0, abs=1e-9)
    with pytest.raises(ValueError, match="zero"):
        peaking(f, np.zeros_like(f) + 0j)
    with pytest.raises(ValueError):
        peaking(f[::-1], 1 / (1 + 1j * f / 1e6))
