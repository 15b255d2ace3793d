"""The idd bench's measurement on a stand-in driver of known currents, without the kit."""
import re
import shutil

import pytest

from printed import figures

from conftest import ROOT

DECK = ROOT / "bench" / "idd.sp"

# a stand-in with the driver's pins: fixed idle and power-down currents from VDD and VDDO,
# a resistor for the reference diode, nothing on OUT but the bench's load
STAND_IN = """* stand-in for the driver: known currents
.subckt ale_output_driver INP INN OUT TPIN IBIAS PD TEST LP VDD VSS VDDO VSSO
bcore VDD VSS i = v(PD) > 0.9 ? IPD_CORE : 110u
bout VDDO VSSO i = v(PD) > 0.9 ? IPD_OUT : 100u
rdiode IBIAS VSS 50k
.ends ale_output_driver
"""




def run_bench(tmp_path, ngspice, ipd_core="20n", ipd_out="30n", tran=None):
    (tmp_path / "spice").mkdir()
    stand_in = STAND_IN.replace("IPD_CORE", ipd_core).replace("IPD_OUT", ipd_out)
    (tmp_path / "spice" / "ale_output_driver.spice").write_text(stand_in)
    bench = tmp_path / "bench"
    bench.mkdir()
    shutil.copy(ROOT / "bench" / "common.inc", bench)
    text = DECK.read_text()
    title, rest = text.split("\n", 1)
    text = f"{title}\n.param vdd=1.8\n{rest}"
    if tran:
        text, count = re.subn(r"^\.tran .*$", tran, text, flags=re.M)
        assert count == 1
    (bench / "idd.sp").write_text(text)
    return figures(ngspice(bench / "idd.sp").stdout)


def test_known_currents(tmp_path, ngspice):
    found = run_bench(tmp_path, ngspice)
    assert found["idd_ua"] == pytest.approx(210, rel=1e-3)
    assert found["iq_ua"] == pytest.approx(100, rel=1e-3)
    assert found["ipd_ua"] == pytest.approx(0.05, rel=1e-3)
    assert found["out_pd_v"] == pytest.approx(0.9, abs=1e-4)


def test_bias_current_is_stated_apart(tmp_path, ngspice):
    found = run_bench(tmp_path, ngspice)
    # the 10 uA through the reference diode is in ibias_pd_ua and not in the supply current
    assert found["ibias_pd_ua"] == pytest.approx(10, rel=1e-3)
    assert found["ipd_ua"] < 0.1


def test_current_still_moving_prints_no_figure(tmp_path, ngspice):
    # 1 nA more every microsecond: 20 nA between the two windows
    found = run_bench(tmp_path, ngspice, ipd_out="(30n + 1m * max(time - 30u, 0))")
    assert found["ipd_drift_na"] == pytest.approx(-20, rel=1e-2)
    assert "ipd_ua" not in found and "out_pd_v" not in found
    assert found["idd_ua"] == pytest.approx(210, rel=1e-3)


@pytest.mark.parametrize("tran", [".tran 10n 100u", ".tran 10n 20u"])
def test_short_run_prints_no_figure(tmp_path, ngspice, tran):
    # a run that stops before its last window prints nothing, not a stale or zero figure
    found = run_bench(tmp_path, ngspice, tran=tran)
    assert not {"idd_ua", "iq_ua", "ipd_ua", "ipd_drift_na", "out_pd_v", "ibias_pd_ua"} & set(found)
