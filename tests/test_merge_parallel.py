"""The merge of Magic's parallel fingers: known answers on a small netlist, and refusals."""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import merge_parallel  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def instances(text):
    # merged lines carry m and mult, which parse_mos refuses in Magic's netlist: read them without
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and merge_parallel.MOS.match(words[5]):
            params = dict(word.split("=") for word in words[6:])
            found.append((*words[:6], {key: float(value) for key, value in params.items()}))
    return found


def test_three_fingers_become_one_instance_with_the_same_sums():
    text, fingers, count = merge_parallel.merge(CASE.read_text())
    # X5, the shorted dummy, is dropped
    assert (fingers, count) == (5, 2)
    by_width = {(p["w"], d, s): p for _, d, g, s, b, model, p in instances(text)}
    merged = by_width[(6.0, "Y", "VSS")]
    assert merged["m"] == 3 and merged["mult"] == 3
    # X2 is written the other way round: its source area (1.35) is a drain area of the group's orientation.
    # drain areas 1.35 + 1.35 + 1.35, source areas 2.7 + 0 + 0, each sum over 3
    assert merged["ad"] == pytest.approx(1.35) and merged["as"] == pytest.approx(0.9)
    assert merged["pd"] == pytest.approx((6.45 + 6.45 + 6.45) / 3)
    assert merged["ps"] == pytest.approx((12.9 + 0 + 0) / 3)


def test_other_widths_and_nets_stay_apart():
    text, _, _ = merge_parallel.merge(CASE.read_text())
    found = instances(text)
    assert sorted((p["w"], p.get("m", 1)) for *_, p in found) == [(6.0, 3), (12.0, 1)]
    assert not [p for name, d, g, s, b, model, p in found if d == g == s == b == "VSS"]


def test_other_lines_are_kept():
    text, _, _ = merge_parallel.merge(CASE.read_text())
    assert "X0 A Y sky130_fd_pr__cap_mim_m3_1 l=20 w=20" in text
    assert "C0 A VSS 1.5f" in text
    assert text.index("C0 A VSS") < text.index(".ends cell")
    assert all(line in text for line in (".subckt cell A Y VSS", ".ends cell"))


def test_a_garbled_transistor_line_fails():
    garbled = CASE.read_text().replace("ad=1.35 pd=6.45 as=0 ps=0 w=12", "ad=1.35 pd=6.45 as=O ps=0 w=12")
    with pytest.raises(merge_parallel.NetlistError, match="not a number"):
        merge_parallel.merge(garbled)


def test_a_transistor_without_width_fails():
    with pytest.raises(merge_parallel.NetlistError, match="no w"):
        merge_parallel.merge(".subckt c A\nX1 A A 0 0 sky130_fd_pr__nfet_01v8 l=1\n.ends c\n")


def test_a_netlist_without_transistors_fails():
    with pytest.raises(merge_parallel.NetlistError, match="no transistor"):
        merge_parallel.merge(".subckt c A\nC0 A 0 1f\n.ends c\n")


def test_a_missing_file_fails(tmp_path, capsys):
    assert merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_a_scale_suffix_is_read():
    # Magic writes a junction of 1,294 um as ps=1.294k
    assert merge_parallel.number("1.294k") == pytest.approx(1294)
    assert merge_parallel.number("2.5") == 2.5 and merge_parallel.number("3Meg") == pytest.approx(3e6)
    line = "X2 tp tp tp tp sky130_fd_pr__pfet_01v8_lvt ad=2.25 pd=10.45 as=279 ps=1.294k w=10 l=0.35"
    assert merge_parallel.parse_mos(line)[6]["ps"] == pytest.approx(1294)


def test_a_garbled_suffix_fails():
    for text in ("1.294q", "1.2.3", "k", ""):
        with pytest.raises(ValueError):
            merge_parallel.number(text)


def test_a_shorted_dummy_is_dropped_and_one_on_another_body_kept():
    text = (".subckt cell A VSS\n"
            "X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1\n"
            "X1 A A A VSS sky130_fd_pr__nfet_01v8 w=2 l=1\n"
            "X2 A VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1\n"
            ".ends\n")
    merged, fingers, count = merge_parallel.merge(text)
    assert (fingers, count) == (3, 2)
    assert [words[:5] for *words, _ in instances(merged)] == [["X1", "A", "A", "A", "VSS"], ["X2", "A", "VSS", "VSS", "VSS"]]


def test_a_shorted_resistor_segment_is_dropped_and_a_joined_one_kept():
    text = (".subckt cell A B VSS\n"
            "X0 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=15\n"
            "X1 A B VSS sky130_fd_pr__res_high_po_0p35 l=15\n"
            "X2 A A VSS sky130_fd_pr__res_high_po_0p35 l=15\n"
            "X3 A VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1\n"
            ".ends\n")
    merged, _, _ = merge_parallel.merge(text)
    kept = [line.split()[0] for line in merged.splitlines() if line.startswith("X")]
    assert kept == ["X1", "X2", "X3"]
