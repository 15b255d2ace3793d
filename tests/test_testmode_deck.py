"""The testmode bench's ratio on a stand-in driver of known currents, in and out of LP, without the kit."""
import shutil

import pytest

from printed import figures

from conftest import ROOT

DECK = ROOT / "bench" / "testmode.sp"

# a stand-in with the driver's pins: the output nmos current into VSSO and, with TEST high, the
# replica's current from the test pin into VSSO; both follow the LP pin as the driver's do
STAND_IN = """* stand-in for the driver: known replica and output currents
.subckt ale_output_driver INP INN OUT TPIN IBIAS PD TEST LP VDD VSS VDDO VSSO
rin INP VSS 1meg
rib IBIAS VSS 10k
rrep NREP VSS 1k
bmn VDDO VSSO i = v(LP) > 0.9 ? {imn_lp} : {imn}
brep TPIN VSSO i = v(TEST) > 0.9 ? (v(LP) > 0.9 ? {irep_lp} : {irep}) : 0
.ends ale_output_driver
"""


def run_bench(tmp_path, ngspice, lp, imn="100u", irep="2u", imn_lp="34u", irep_lp="2u"):
    (tmp_path / "spice").mkdir()
    stand_in = STAND_IN.format(imn=imn, irep=irep, imn_lp=imn_lp, irep_lp=irep_lp)
    (tmp_path / "spice" / "ale_output_driver.spice").write_text(stand_in)
    bench = tmp_path / "bench"
    bench.mkdir()
    common = (ROOT / "bench" / "common.inc").read_text()
    assert common.count(".param lp=0 ") == 1
    (bench / "common.inc").write_text(common.replace(".param lp=0 ", f".param lp={lp} "))
    title, rest = DECK.read_text().split("\n", 1)
    (bench / "testmode.sp").write_text(f"{title}\n.param vdd=1.8\n{rest}")
    return figures(ngspice(bench / "testmode.sp").stdout)


# outside lp 2 uA at the test pin against 100 uA in the output nmos, 1:50; in lp 2 uA against 34 uA in
# the active output nmos, 1:17; no error in either
@pytest.mark.parametrize("lp, ratio, iq_ua", [(0, 50, 100), (1, 17, 34)])
def test_ratio_follows_the_lp_pin(tmp_path, ngspice, lp, ratio, iq_ua):
    found = run_bench(tmp_path, ngspice, lp=lp)
    assert found["replica_ratio"] == ratio
    assert found["iq_ua"] == pytest.approx(iq_ua, rel=1e-3)
    assert found["tpin_iq_ua"] == pytest.approx(iq_ua, rel=1e-3)
    assert found["err_pct"] == pytest.approx(0, abs=0.1)


def test_error_in_lp_is_read_with_the_lp_ratio(tmp_path, ngspice):
    # 2.2 uA against 34 uA: 17 x 2.2 = 37.4 uA, 10 % over
    found = run_bench(tmp_path, ngspice, lp=1, irep_lp="2.2u")
    assert found["err_pct"] == pytest.approx(10, rel=1e-2)
    assert found["tpin_iq_ua"] == pytest.approx(37.4, rel=1e-3)


def test_pin_neither_low_nor_high_prints_no_test_figure(tmp_path, ngspice):
    found = run_bench(tmp_path, ngspice, lp=0.5)
    assert not {"err_pct", "tpin_iq_ua", "iq_ua", "itest_ua", "replica_ratio"} & set(found)
