import pytest

from measure import point_faults


def test_working_point_passes():
    assert point_faults(0.9002, 0.9, 105e-6, 105e-6, idle=True) == []
    assert point_faults(0.3001, 0.3, 660e-6, 60e-6, idle=False) == []


def test_output_at_a_rail_is_refused():
    faults = point_faults(1.79, 0.9, 2e-6, 900e-6, idle=True)
    assert any("mV" in fault for fault in faults)


@pytest.mark.parametrize("current", [20e-6, 400e-6])
def test_idle_current_outside_window_is_refused(current):
    assert any("outside" in fault for fault in point_faults(0.9, 0.9, current, current, idle=True))


def test_load_current_away_from_mid_supply_is_allowed_but_cut_off_is_not():
    assert point_faults(0.3, 0.3, 660e-6, 60e-6, idle=False) == []
    assert any("cut off" in fault for fault in point_faults(0.3, 0.3, 660e-6, 0.0, idle=False))


def test_missing_value_is_refused():
    assert point_faults(float("nan"), 0.9, 1e-4, 1e-4, idle=True) == ["v(out) is missing"]
    assert point_faults(0.9, 0.9, None, 1e-4, idle=True) == ["i(vsso) is missing"]
