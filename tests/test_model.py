import math

import numpy as np
import pytest

import modelruns
from model import BlockRunError, DriverModel, load
from model.classab import push_pull

AMPLITUDE = 0.5
F0 = 10e3


def db(x):
    return 20 * np.log10(np.abs(x))


def test_loop_gain_of_40_db_lowers_a_harmonic_by_40_db():
    model = DriverModel(modelruns.runs(gain=lambda f: np.full(f.shape, 100.0 + 0j)))
    source, sink = model.devices(AMPLITUDE, F0)
    open_loop = push_pull(source, sink, range(1, 11))
    open_loop = open_loop[1:] / open_loop[0] / (1 + model.gm_out * model.load_impedance(np.arange(2, 11) * F0))
    closed = model.crossover(AMPLITUDE, F0)
    # |1 + T| = 101 is 40.09 dB
    assert db(open_loop[1]) - db(closed[1]) == pytest.approx(40.0, abs=0.1)
    assert db(open_loop[3]) - db(closed[3]) == pytest.approx(40.0, abs=0.1)


def test_local_miller_loop_is_part_of_the_return_ratio():
    model = DriverModel(modelruns.runs(gm=5e-3, gain=lambda f: np.full(f.shape, 100.0 + 0j)))
    ratio = model.return_ratio(np.array([1.0]))[0]
    # gm RL = 5 at 1 Hz, so (1 + 5) (1 + 100)
    assert abs(ratio) == pytest.approx(6 * 101, rel=1e-6)
    assert model.gm_out == pytest.approx(5e-3, rel=1e-6)


def test_symmetric_stage_and_flat_loop_give_no_even_harmonics():
    harmonics = DriverModel(modelruns.runs()).harmonics(AMPLITUDE, F0)["total"]
    assert np.abs(harmonics[0::2]).max() < 1e-9
    assert np.abs(harmonics[1]) > 1e-7


def test_tracking_error_over_a_sloping_bandwidth():
    # f_u(v) = G0 (1 + k (v - mid)): h2 of the tracking error is (f0 / G0) (k A / 2) to first order
    g0, slope = 4e6, 0.2
    model = DriverModel(modelruns.runs(gbw=lambda level: g0 * (1 + slope * (level - modelruns.MID))))
    expected = (F0 / g0) * slope * AMPLITUDE / 2
    second = model.harmonics(AMPLITUDE, F0)["input"][0]
    assert db(second) == pytest.approx(db(expected), abs=0.2)
    # a falling slope gives the same size, the opposite phase
    falling = DriverModel(modelruns.runs(gbw=lambda level: g0 * (1 - slope * (level - modelruns.MID))))
    assert falling.harmonics(AMPLITUDE, F0)["input"][0] == pytest.approx(-second, rel=0.05)


def test_offset_against_common_mode_is_traced():
    # a square-law offset a (v - mid)^2 gives h2 = a A^2 / 2 over A
    curvature = 4e-3
    model = DriverModel(modelruns.runs(gbw=lambda level: 1e12, offset=lambda level: curvature * (level - modelruns.MID) ** 2))
    second = model.harmonics(AMPLITUDE, F0)["input"][0]
    assert abs(second) == pytest.approx(curvature * AMPLITUDE / 2, rel=1e-3)


def test_efficiency_of_a_class_b_stage_with_no_core_current():
    model = DriverModel(modelruns.runs(quiescent=1e-9, core=0.0))
    expected = (math.pi / 4) * (2 * 0.7 / modelruns.VDD)
    assert model.efficiency(0.7, 1e3) == pytest.approx(expected, rel=2e-3)


def test_core_current_lowers_efficiency():
    lean = DriverModel(modelruns.runs(core=50e-6)).efficiency(0.7, 1e3)
    heavy = DriverModel(modelruns.runs(core=200e-6)).efficiency(0.7, 1e3)
    assert heavy < lean


def test_offset_gain_error_and_noise():
    model = DriverModel(modelruns.runs(gain=lambda f: np.full(f.shape, 99.0 + 0j), offset=lambda level: 1e-3 + 0 * level))
    assert model.offset_v() == pytest.approx(1e-3)
    assert model.gain_error() == pytest.approx(0.01)
    assert model.noise_density(10e3) == pytest.approx(50e-9)


def test_amplitude_beyond_the_output_run_fails():
    with pytest.raises(ValueError, match="beyond the output stage run"):
        DriverModel(modelruns.runs()).thd_dbc(0.9, F0)


def test_loop_runs_must_reach_past_the_crossover():
    runs = modelruns.runs()
    runs.loops = [loop for loop in runs.loops if loop.level_v <= modelruns.MID]
    with pytest.raises(ValueError, match="on each side"):
        DriverModel(runs)


def test_block_runs_load(tmp_path):
    modelruns.write_folder(tmp_path)
    runs = load(tmp_path, modelruns.VDD, 1e3)
    assert runs.core_idle_a == pytest.approx(110e-6)
    assert runs.offset_v == pytest.approx(np.full_like(runs.offset_v, 1e-3))
    assert len(runs.loops) == 5
    assert DriverModel(runs).gm_out == pytest.approx(5e-3, rel=1e-6)


def test_missing_block_run_fails(tmp_path):
    modelruns.write_folder(tmp_path)
    (tmp_path / "loop" / "loop_ac3.raw").unlink()
    with pytest.raises(BlockRunError, match="loop_ac3.raw: no such file"):
        load(tmp_path, modelruns.VDD, 1e3)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(BlockRunError, match="no such run folder"):
        load(tmp_path / "nothing", modelruns.VDD, 1e3)


def test_truncated_block_run_fails(tmp_path):
    modelruns.write_folder(tmp_path)
    path = tmp_path / "model" / "model_ramp.raw"
    path.write_bytes(path.read_bytes()[: len(path.read_bytes()) // 2])
    with pytest.raises(BlockRunError, match="model_ramp.raw: plot 0: truncated"):
        load(tmp_path, modelruns.VDD, 1e3)


def test_block_run_without_a_vector_fails(tmp_path):
    modelruns.write_folder(tmp_path)
    path = tmp_path / "noise" / "noise.raw"
    path.write_text(path.read_text().replace("inoise_spectrum", "other_spectrum"))
    with pytest.raises(BlockRunError, match="lacks inoise_spectrum"):
        load(tmp_path, modelruns.VDD, 1e3)


def test_output_that_does_not_follow_the_ramp_fails(tmp_path):
    modelruns.write_folder(tmp_path, fault="flat")
    with pytest.raises(BlockRunError, match="load current does not rise"):
        load(tmp_path, modelruns.VDD, 1e3)


def test_block_run_off_its_working_point_fails(tmp_path):
    modelruns.write_folder(tmp_path, fault="offset")
    with pytest.raises(BlockRunError, match="not at the working point"):
        load(tmp_path, modelruns.VDD, 1e3)
