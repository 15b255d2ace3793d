import pytest

from measure import in_lp, iq_window, point_faults, run_in_lp


def test_working_point_passes():
    assert point_faults(0.9002, 0.9, 105e-6, 105e-6, idle=True, lp=False) == []
    assert point_faults(0.3001, 0.3, 660e-6, 60e-6, idle=False, lp=False) == []


def test_output_at_a_rail_is_refused():
    faults = point_faults(1.79, 0.9, 2e-6, 900e-6, idle=True, lp=False)
    assert any("mV" in fault for fault in faults)


@pytest.mark.parametrize("current", [20e-6, 400e-6])
def test_idle_current_outside_window_is_refused(current):
    assert any("outside" in fault for fault in point_faults(0.9, 0.9, current, current, idle=True, lp=False))


@pytest.mark.parametrize("current, lp, passed", [
    (30e-6, True, True), (30e-6, False, False), (100e-6, True, False), (100e-6, False, True),
    (9e-6, True, False), (81e-6, True, False), (10e-6, True, True), (80e-6, True, True),
])
def test_idle_window_follows_the_load_range(current, lp, passed):
    # 40..250 uA outside LP, 10..80 uA in LP
    assert (point_faults(0.9, 0.9, current, current, idle=True, lp=lp) == []) == passed


def test_the_load_range_must_be_given():
    with pytest.raises(TypeError):
        point_faults(0.9, 0.9, 1e-4, 1e-4, idle=True)
    with pytest.raises(ValueError):
        point_faults(0.9, 0.9, 1e-4, 1e-4, idle=True, lp=None)


def test_load_current_away_from_mid_supply_is_allowed_but_cut_off_is_not():
    assert point_faults(0.3, 0.3, 660e-6, 60e-6, idle=False, lp=False) == []
    assert any("cut off" in fault for fault in point_faults(0.3, 0.3, 660e-6, 0.0, idle=False, lp=True))


def test_missing_value_is_refused():
    assert point_faults(float("nan"), 0.9, 1e-4, 1e-4, idle=True, lp=False) == ["v(out) is missing"]
    assert point_faults(0.9, 0.9, None, 1e-4, idle=True, lp=False) == ["i(vsso) is missing"]


def test_windows():
    assert iq_window(False) == (40e-6, 250e-6)
    assert iq_window(True) == (10e-6, 80e-6)


@pytest.mark.parametrize("v_lp, v_dd, lp", [
    (0.0, 1.8, False), (0.35, 1.8, False), (1.45, 1.8, True), (1.8, 1.8, True), (1.6, 1.6, True), (0.01, 1.6, False),
])
def test_lp_is_read_from_the_pin_against_the_supply(v_lp, v_dd, lp):
    assert in_lp(v_lp, v_dd) is lp


@pytest.mark.parametrize("v_lp, v_dd", [
    (0.9, 1.8), (0.37, 1.8), (1.43, 1.8), (1.0, 1.6),
    (float("nan"), 1.8), (None, 1.8), ("high", 1.8), (1.8, 0.0), (1.8, float("inf")),
])
def test_a_pin_neither_low_nor_high_or_unreadable_is_refused(v_lp, v_dd):
    with pytest.raises(ValueError):
        in_lp(v_lp, v_dd)


def test_run_in_lp_reads_the_vectors():
    assert run_in_lp({"v(lp)": [1.79], "v(vdd)": [1.8]}) is True
    assert run_in_lp({"v(lp)": [0.0], "v(vdd)": [1.8]}) is False
    for vectors in ({"v(vdd)": [1.8]}, {"v(lp)": [1.8]}, {"v(lp)": [], "v(vdd)": [1.8]}, {"v(lp)": [0.9], "v(vdd)": [1.8]}):
        with pytest.raises(ValueError):
            run_in_lp(vectors, "case.raw")
