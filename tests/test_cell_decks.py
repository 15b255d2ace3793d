"""The drawn blocks' own benches (bench/cell_bias.sp, bench/cell_test.sp) on stand-ins of known
currents, without the kit: the figure each prints, its worst pick, and no figure from a cut run."""
import re
import shutil

import pytest

from printed import figures

from conftest import ROOT

# the bias block: vbp held VSG under vdd; a stand-in pmos that carries 2.5 uA per volt of vsg for each
# instance, so the bench's copy (m=4) reads 10 uA per volt
BIAS_STAND_IN = """* stand-in for the bias block: vbp at a known level
.subckt aod_bias IBIAS PD PDB LP LPB VBN VBP VBPT VCN VCP GN VLIM VDD VSS
vdrop VDD VBP VSG
.ends aod_bias
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
bsd s d i = 2.5u * v(s, g)
.ends sky130_fd_pr__pfet_01v8
"""

# the test block: 1 nA per 0.9 V between the pin and nrep (at mid-supply), and a fixed current
# LEAK into the pin
TEST_STAND_IN = """* stand-in for the test block: known pin leakage
.subckt aod_test TEST NREP TPIN VDD VSS
rleak TPIN NREP 0.9g
ileak TPIN VSS LEAK
.ends aod_test
"""


def run_deck(tmp_path, ngspice, deck, cell, stand_in, tran=None):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / f"{cell}.spice").write_text(stand_in)
    bench = tmp_path / "bench"
    bench.mkdir()
    text = (ROOT / "bench" / deck).read_text()
    title, rest = text.split("\n", 1)
    text = f"{title}\n.param vdd=1.8\n{rest}"
    if tran:
        text, count = re.subn(r"^\.tran .*$", tran, text, flags=re.M)
        assert count == 1
    (bench / deck).write_text(text)
    return figures(ngspice(bench / deck).stdout)


def bias_stand_in(vsg):
    return BIAS_STAND_IN.replace("VSG", str(vsg))


def test_bias_known_copy_current(tmp_path, ngspice):
    found = run_deck(tmp_path, ngspice, "cell_bias.sp", "aod_bias", bias_stand_in(1.1))
    assert found["vbp_vsg_v"] == pytest.approx(1.1, abs=1e-6)
    assert found["vbp_ua"] == pytest.approx(4 * 2.5 * 1.1, rel=1e-6)


def test_bias_cut_run_prints_no_figure(tmp_path, ngspice):
    found = run_deck(tmp_path, ngspice, "cell_bias.sp", "aod_bias", bias_stand_in(1.1), tran=".tran 10n 5u")
    assert "vbp_ua" not in found and "vbp_vsg_v" not in found


@pytest.mark.parametrize("leak, vss_na, vdd_na, worst", [
    # 2 nA in beside the resistor: -1 + 2 at vss, +1 + 2 at vdd; the pin at vdd is the worse
    ("2n", 1.0, 3.0, 3.0),
    # 2 nA out: the pin at vss is the worse, and the worst is a magnitude
    ("-2n", -3.0, -1.0, 3.0),
])
def test_test_pin_worst_of_both_levels(tmp_path, ngspice, leak, vss_na, vdd_na, worst):
    found = run_deck(tmp_path, ngspice, "cell_test.sp", "aod_test", TEST_STAND_IN.replace("LEAK", leak))
    assert found["tpin_leak_vss_na"] == pytest.approx(vss_na, abs=1e-4)
    assert found["tpin_leak_vdd_na"] == pytest.approx(vdd_na, abs=1e-4)
    assert found["tpin_leak_na"] == pytest.approx(worst, abs=1e-4)


def test_test_pin_cut_run_prints_no_figure(tmp_path, ngspice):
    # the first run (pin at vss) stops short of its window: no figure of it and no worst; the second
    # run, at its own full length, still gives the pin at vdd
    found = run_deck(tmp_path, ngspice, "cell_test.sp", "aod_test", TEST_STAND_IN.replace("LEAK", "2n"),
                     tran=".tran 10n 1u")
    assert "tpin_leak_na" not in found and "tpin_leak_vss_na" not in found
    assert found["tpin_leak_vdd_na"] == pytest.approx(3.0, abs=1e-4)


def test_decks_simulate_their_cell_alone():
    # each block's bench instantiates its own cell and no other of the driver's
    cells = ["aod_bias", "aod_inpair", "aod_summing", "aod_classab", "aod_output", "aod_test", "ale_output_driver"]
    for deck, cell in (("cell_bias.sp", "aod_bias"), ("cell_test.sp", "aod_test")):
        text = (ROOT / "bench" / deck).read_text().lower()
        used = {c for c in cells if re.search(rf"^x\S*\s.*\s{c}\s*$", text, flags=re.M)}
        assert used == {cell}, f"{deck}: {used}"
