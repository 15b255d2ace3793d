import shutil
import sys

import numpy as np
import pytest

from conftest import ROOT
from breakwrite import write_break
from rawwrite import write_raw

sys.path.insert(0, str(ROOT / "doc"))
import datasheet

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "fs_hot"]
CELLS = "* The cells of bench x\n* aod_classab, extracted by Magic\n* aod_output, extracted by Magic\n* aod_bias\n* aod_test\n"

# row: (bench, unit, suffix of the point, values in the order of CORNERS)
ROWS = {
    "swing_low": ("swing", "mV", " vdd=1.6", [5.6, 4.1, 7.6, 3.8, 28.6]),
    "swing_high": ("swing", "mV", " vdd=1.6", [71.1, 67.4, 86.6, 54.3, 71.2]),
    "thd": ("thd", "dBc", "", [-76.0, -72.8, -70.7, -81.6, -72.3]),
    "phase_margin": ("loop", "deg", "", [64.3, 65.4, 67.3, 59.8, 65.3]),
    "loop_gain": ("loop", "dB", "", [75.6, 76.7, 69.4, 81.3, 66.4]),
    "settle_rise": ("step", "us", "", [0.57, 0.63, 0.68, 0.49, 0.61]),
    "settle_fall": ("step", "us", "", [0.61, 0.68, 0.74, 0.51, 0.71]),
    "supply_current": ("idd", "uA", "", [209.2]),
    "test_mode": ("testmode", "%", "", [0.04, 0.20, 0.08, 0.03, 0.11]),
    "tpin_screen": ("testmode", "uA", " temp=27 vdd=1.8", [99.1, 85.5, 85.5, 115.0, 111.7]),
    "tpin_leak": ("tpinleak", "nA", "", [0.004, 0.002, 0.049, 0.011, 0.040]),
    "startup": ("startup", "us", "", [0.52, 0.56, 0.54, 0.54, 1.06]),
    "noise": ("noise", "nV/rtHz", "", [65.4, 65.0, 78.0, 53.0, 84.6]),
    "pd_current": ("idd", "uA", "", [0.0015, 0.0004, 0.0048, 0.0006, 0.613]),
    "short_circuit": ("short", "mA", "", [11.9, 14.2, 13.0, 11.9, 12.0]),
}
PRINTED = {
    ("loop", "ugf_mhz"): [3.56, 3.20, 2.48, 5.19, 2.82],
    ("step", "slew_vus"): [1.82, 1.57, 1.57, 2.10, 1.72],
    ("testmode", "iq_ua"): [99.1, 55.4, 80.6, 121.7, 102.4],
    ("idd", "ipd_ua"): [0.0041],
    ("idd", "ibias_pd_ua"): [10.0],
    ("idd", "out_pd_v"): [0.9],
    ("model", "thd_dbc"): [-74.0, -71.0, -69.0, -80.0, -70.0],
    ("model", "thd_transistor_dbc"): [-76.0, -72.8, -70.7, -81.6, -72.3],
    ("model", "thd_err_db"): [2.0, 1.8, 1.7, 1.6, 2.3],
    ("model", "eff_pct"): [30.0, 28.0, 29.0, 31.0, 27.0],
    ("model", "vos_mv"): [0.05, 0.04, 0.08, 0.03, 0.13],
    ("model", "gain_err_pct"): [0.02, 0.015, 0.03, 0.01, 0.05],
    ("model", "en_nv"): [60.0, 61.0, 75.0, 50.0, 80.0],
}
TEMPERATURES = [-40, 27, 85]


def run_folder(folder, corner="tt, 1.8 V, 27 C", temperature=27):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(f"* run at {corner}\n.temp {temperature}\n")
    return folder


def driver_run(root):
    spec = root / "spec"
    lines = ["row,where,value,unit,netlist"]
    for row, (bench, unit, suffix, values) in ROWS.items():
        for corner, value in zip(CORNERS, values):
            lines.append(f"{row},{corner}{suffix},{value},{unit},schematic")
            run_folder(spec / bench / (corner + suffix.replace(" ", "_").replace("=", "_")))
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for (bench, name), values in PRINTED.items():
        log = "command.log" if bench == "model" else "post.log"
        for corner, value in zip(CORNERS, values):
            folder = run_folder(spec / bench / corner)
            with open(folder / log, "a") as stream:
                stream.write(f"{name} = {value}\n")


def curve_runs(root):
    folder = run_folder(root / "datasheet-step" / "spec" / "step" / "tt")
    t = np.linspace(0, 30e-6, 3001)
    source = np.where((t > 10e-6) & (t <= 20e-6), 1.3, 0.3)
    out = np.convolve(source, np.ones(20) / 20)[: len(t)]
    write_raw(folder / "step.raw", {"time": t, "v(inx)": source, "v(out)": out})

    folder = run_folder(root / "datasheet-loop" / "spec" / "loop" / "tt")
    f = np.logspace(0, 9, 91)
    for n, level in enumerate((0.3, 0.6, 0.9, 1.2, 1.5)):
        write_raw(folder / f"loop_op{n}.raw", {"v(inp)": [level], "v(out)": [level]}, plotname="Operating Point")
        loop = 1e4 / (1 + 1j * f / 300) / (1 + 1j * f / 8e6)
        write_break(folder, "loop", n, f, loop)

    for temperature in TEMPERATURES:
        folder = run_folder(root / "datasheet-idd" / "spec" / "idd" / f"tt_temp_{temperature}.0",
                            f"tt, 1.8 V, {temperature} C", temperature)
        (folder / "run.log").write_text(f"iq_ua = {99 + temperature / 10}\nipd_ua = 0.089\n"
                                        "out_pd_v            =  9.000010e-01 from=  5.500000e-05 to=  6.000000e-05\n")


@pytest.fixture
def case(tmp_path):
    driver_run(tmp_path / "driver")
    curve_runs(tmp_path)
    doc = tmp_path / "doc"
    doc.mkdir()
    shutil.copy(ROOT / "doc" / "datasheet.md", doc / "datasheet.md")
    (doc / "sweeps.csv").write_text(
        "corner,amplitude_vpp,frequency_hz,thd_model_dbc,thd_transistor_dbc\n"
        "tt,0.2,10000,-90.1,\ntt,1.0,10000,-74.0,-76.0\ntt,1.4,10000,-68.2,-69.0\n"
    )
    return tmp_path


def generate(case, *extra):
    return datasheet.main(["--driver", str(case / "driver"), "--runs", str(case), "--sweeps", str(case / "doc" / "sweeps.csv"),
                           "--doc", str(case / "doc" / "datasheet.md"), "--lock", str(ROOT / "signoff" / "driver.limits.toml"),
                           *extra])


def table_row(text, name, conditions=""):
    found = [line for line in text.splitlines() if line.startswith(f"| {name} | {conditions}")]
    assert len(found) == 1, found
    return [cell.strip() for cell in found[0].strip("|").split("|")]


@pytest.mark.parametrize(
    "values, expected",
    [
        ({"tt": 2.0, "ss": 1.0, "ff": 3.0}, (("ss", 1.0), 2.0, ("ff", 3.0))),
        ({"ff": 3.0, "tt": 2.0, "ss": 1.0}, (("ss", 1.0), 2.0, ("ff", 3.0))),
        ({"ss": -70.7, "ff": -81.6, "tt": -76.0}, (("ff", -81.6), -76.0, ("ss", -70.7))),
        ({"tt": 5.0, "ss": 5.0}, (("tt", 5.0), 5.0, ("tt", 5.0))),
    ],
)
def test_spread_picks_least_typical_and_greatest(values, expected):
    assert datasheet.spread(values) == expected


def test_spread_needs_the_typical_corner():
    with pytest.raises(datasheet.Missing, match="typical"):
        datasheet.spread({"ss": 1.0, "ff": 2.0})


def test_whole_case_fills_every_cell(case, capsys):
    assert generate(case) == 0, capsys.readouterr().err
    text = (case / "doc" / "datasheet.md").read_text()
    assert "missing" not in text.split("## Typical curves")[0].split("begin characteristics")[1]
    # least before greatest in the corner order, and after it
    assert table_row(text, "Output swing to VSS")[2:5] == ["3.8 (ff_cold)", "5.6", "28.6 (fs_hot)"]
    assert table_row(text, "Phase margin")[2:5] == ["59.8 (ff_cold)", "64.3", "67.3 (ss_hot)"]
    assert table_row(text, "Loop gain")[2:5] == ["66.4 (fs_hot)", "75.6", "81.3 (ff_cold)"]
    assert table_row(text, "Test-pin screen current")[2:5] == ["85.5 (ss_cold)", "99.1", "115.0 (ff_cold)"]
    assert table_row(text, "Supply current")[2:5] == ["tt only", "209", "tt only"]
    assert table_row(text, "Power-down supply current", "PD high, 1.8 V, 85 C")[3] == "89.0"
    assert table_row(text, "THD, model")[7] == "model"
    assert table_row(text, "THD")[7] == "extracted core, other blocks schematic"
    for name in ("step_response", "loop_gain", "quiescent_current", "thd_amplitude"):
        png = case / "doc" / f"{name}.png"
        assert png.stat().st_size < 100_000
        assert f"]({name}.png)" in text


def test_missing_report_fails_and_writes_nothing(case, capsys):
    (case / "driver" / "spec" / "values.csv").unlink()
    before = (case / "doc" / "datasheet.md").read_text()
    assert generate(case) == 1
    assert "values.csv does not exist" in capsys.readouterr().err
    assert (case / "doc" / "datasheet.md").read_text() == before


@pytest.mark.parametrize("garble", ["row,where,value\n", "row,where,value,unit,netlist\nthd,tt,loud,dBc,schematic\n"])
def test_garbled_report_fails(case, capsys, garble):
    (case / "driver" / "spec" / "values.csv").write_text(garble)
    assert generate(case) == 1
    assert "garbled" in capsys.readouterr().err


def test_missing_model_log_fails_and_says_so(case, capsys):
    shutil.rmtree(case / "driver" / "spec" / "model" / "ss_hot")
    assert generate(case) == 1
    err = capsys.readouterr().err
    assert "model.thd_dbc" in err and "spec/model/ss_hot does not exist" in err
    text = (case / "doc" / "datasheet.md").read_text()
    assert table_row(text, "THD, model")[2:5] == ["missing"] * 3
    assert table_row(text, "THD")[3] == "-76.0"


def test_missing_figure_at_one_corner_fails(case, capsys):
    (case / "driver" / "spec" / "step" / "ff_cold" / "post.log").write_text("refused: clipped\n")
    assert generate(case) == 1
    assert "prints no slew_vus" in capsys.readouterr().err
    assert table_row((case / "doc" / "datasheet.md").read_text(), "Slew rate")[3] == "missing"


def test_missing_sweeps_fail_the_thd_plot(case, capsys):
    (case / "doc" / "sweeps.csv").unlink()
    assert generate(case) == 1
    assert "sweeps.csv does not exist" in capsys.readouterr().err
    assert not (case / "doc" / "thd_amplitude.png").exists()
    assert (case / "doc" / "step_response.png").exists()


def test_temperature_sweep_must_reach_both_ends(case, capsys):
    shutil.rmtree(case / "datasheet-idd" / "spec" / "idd" / "tt_temp_-40.0")
    assert generate(case) == 1
    assert "not -40 to 85 C" in capsys.readouterr().err


@pytest.mark.parametrize("cells, kind", [
    ("* The cells of bench x\n* aod_bias, extracted by the project\n* aod_bias\n* aod_test, extracted by the project\n* aod_test\n",
     "extracted"),
    ("* The cells of bench x\n* aod_bias, extracted by the project\n* aod_bias\n* aod_test\n",
     "extracted aod_bias, other blocks schematic"),
    ("* The cells of bench x\n* aod_bias\n* aod_test\n", "schematic"),
])
def test_netlist_kind_of_a_run_with_extracted_netlists_that_open_with_their_name(tmp_path, cells, kind):
    (tmp_path / "cells.spice").write_text(cells)
    assert datasheet.netlist(tmp_path) == kind
