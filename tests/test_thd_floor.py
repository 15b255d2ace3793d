import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import harmonics, read, thd_dbc

DECK = Path(__file__).resolve().parent.parent / "bench" / "thd_floor.sp"
F0 = 10e3
PERIODS = 2
PLANTED_DBC = 20 * math.log10(0.5e-3 / 0.5)


@pytest.fixture(scope="module")
def run(tmp_path_factory, ngspice):
    folder = tmp_path_factory.mktemp("thd_floor")
    shutil.copy(DECK, folder)
    ngspice(folder / DECK.name)
    return read(folder / "thd_floor.raw"), read(folder / "thd_floor_ac.raw")


def test_deck_uses_the_thd_bench_options():
    text = DECK.read_text().lower()
    assert re.search(r"^\.options\b.*\breltol=1e-5\b", text, re.M)
    tran = re.search(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    assert tran and tran.group(1) == "50n" and tran.group(4) == "50n"
    assert re.search(r"^set num_threads=1$", text, re.M)


def test_record_holds_the_measured_periods(run):
    transient, _ = run
    t = transient["time"]
    assert t[-1] - t[0] >= PERIODS / F0
    assert np.max(np.diff(t)) <= 50e-9 * (1 + 1e-6)


def test_linear_network_floor(run):
    transient, _ = run
    assert thd_dbc(transient["time"], transient["v(out_pure)"], F0, PERIODS) < -100


def test_planted_third_at_the_source(run):
    transient, _ = run
    measured = thd_dbc(transient["time"], transient["v(in_third)"], F0, PERIODS)
    assert measured == pytest.approx(PLANTED_DBC, abs=0.1)


def test_planted_third_through_the_network(run):
    transient, small_signal = run
    frequency, gain = small_signal["frequency"], np.abs(small_signal["v(out_gain)"])
    assert frequency[0] == pytest.approx(F0) and frequency[-1] == pytest.approx(3 * F0)
    expected = PLANTED_DBC + 20 * math.log10(gain[-1] / gain[0])
    t, out = transient["time"], transient["v(out_third)"]
    assert thd_dbc(t, out, F0, PERIODS) == pytest.approx(expected, abs=0.1)
    fundamental, second, third = harmonics(t, out, F0, PERIODS, last=3)
    assert fundamental == pytest.approx(0.5 * gain[0], rel=1e-3)
    assert third == pytest.approx(0.5e-3 * gain[-1], rel=1e-2)
    assert second < 1e-5 * fundamental


def test_thd_bench_runs_with_the_proven_options():
    bench = (DECK.parent / "thd.sp").read_text().lower()
    floor = DECK.read_text().lower()
    options = [re.search(r"^\.options\b.*$", text, re.M) for text in (bench, floor)]
    assert all(options) and options[0].group(0) == options[1].group(0)
    steps = [re.search(r"^\.tran\s+(\S+)\s+\S+\s+\S+\s+(\S+)", text, re.M) for text in (bench, floor)]
    assert all(steps) and steps[0].groups() == steps[1].groups()
    post = (DECK.parent / "thd.py").read_text()
    assert float(re.search(r"^F0_HZ = (\S+)$", post, re.M).group(1)) == F0
    assert int(re.search(r"^PERIODS = (\d+)$", post, re.M).group(1)) == PERIODS
