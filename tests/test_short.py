"""The short-circuit deck's figures on a stand-in driver whose output currents are known."""
import re
import shutil
from pathlib import Path

import pytest

from printed import figures

DECK = Path(__file__).resolve().parent.parent / "bench" / "short.sp"

# a stand-in with the driver's ports: it sinks SINK with the input low and sources SOURCE with it high,
# whatever OUT's level, so the current in the short is known
STAND_IN = """* stand-in driver of known output currents
.param vdd=1.8
.subckt ale_output_driver INP INN OUT TPIN IBIAS PD TEST LP VDD VSS VDDO VSSO
rin INP VSS 1meg
rib IBIAS VSS 10k
bout OUT VSSO i = v(INP) < 0.9 ? {sink} : -{source}
.ends ale_output_driver
"""




@pytest.fixture
def short(tmp_path, ngspice):
    def run(sink, source, edit=None):
        (tmp_path / "spice").mkdir(exist_ok=True)
        (tmp_path / "bench").mkdir(exist_ok=True)
        (tmp_path / "spice" / "ale_output_driver.spice").write_text(STAND_IN.format(sink=sink, source=source))
        text = DECK.read_text()
        if edit:
            text = edit(text)
        deck = tmp_path / "bench" / DECK.name
        deck.write_text(text)
        return figures(ngspice(deck).stdout)

    return run


def test_deck_runs_on_one_thread():
    assert re.search(r"^set num_threads=1$", DECK.read_text(), re.M)


def test_deck_leaves_out_the_load():
    assert not re.search(r"^\.include common\.inc", DECK.read_text(), re.M | re.I)
    assert not re.search(r"^rload\b", DECK.read_text(), re.M | re.I)


def test_source_larger(short):
    found = short("5m", "8m")
    assert found["sink_ma"] == pytest.approx(5.0, rel=1e-3)
    assert found["source_ma"] == pytest.approx(8.0, rel=1e-3)
    assert found["short_ma"] == pytest.approx(8.0, rel=1e-3)


def test_sink_larger(short):
    found = short("9m", "3m")
    assert found["sink_ma"] == pytest.approx(9.0, rel=1e-3)
    assert found["source_ma"] == pytest.approx(3.0, rel=1e-3)
    assert found["short_ma"] == pytest.approx(9.0, rel=1e-3)


def test_run_short_of_its_window_prints_nothing(short):
    # the second run stops before its window: its figure and the larger of the two stay unprinted
    found = short("9m", "3m", lambda text: text.replace("\ntran 10n 20u", "\ntran 10n 10u"))
    assert found["sink_ma"] == pytest.approx(9.0, rel=1e-3)
    assert "source_ma" not in found
    assert "short_ma" not in found


def test_first_run_short_of_its_window_prints_nothing(short):
    found = short("9m", "3m", lambda text: text.replace("\n.tran 10n 20u", "\n.tran 10n 10u"))
    assert "sink_ma" not in found
    assert found["source_ma"] == pytest.approx(3.0, rel=1e-3)
    assert "short_ma" not in found


def test_window_past_the_runs_prints_nothing(short):
    # a measure over a window past the end of a run reads 0, not a failure: neither figure may stand
    found = short("9m", "3m", lambda text: text.replace("set wfrom = 18u\nset wto = 20u", "set wfrom = 28u\nset wto = 30u"))
    assert not {"sink_ma", "source_ma", "short_ma"} & set(found)
