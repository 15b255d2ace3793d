"""The drawing's resistor: what Magic reads as the kit's res_high_po, on known geometry."""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import draw_core  # noqa: E402
import klayout.db as db  # noqa: E402


def boxes(layout, layer):
    index = layout.layer(*draw_core.L[layer])
    return sorted((round(b.width(), 3), round(b.height(), 3))
                  for b in (s.dbox for s in layout.top_cell().shapes(index).each()))


def test_resistor_marker_is_its_length_and_heads_take_one_slot():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_core.Cell(layout, "r")
    bottom, top = draw_core.resistor(cell, 0.0, 0.0, 0.35, 12)
    assert bottom == pytest.approx((0.0, 2.08)) and top == pytest.approx((14.08, 16.16))
    # the marker (66/13) is l long; Magic extracts its length as l
    assert boxes(layout, "polyres") == [(0.35, 12.0)]
    assert boxes(layout, "poly") == [(0.35, 16.16)]
    # licon.1b, licon.1c: a 0.19 by 2.0 um slot in each head
    assert boxes(layout, "licon") == [(0.19, 2.0), (0.19, 2.0)]
    # rpm.1a: rpm at least 1.27 um wide
    assert boxes(layout, "rpm")[0][0] == pytest.approx(1.27)


def test_the_output_cell_draws_both_zero_resistors():
    markers = boxes(draw_core.draw("aod_output"), "polyres")
    assert markers == [(0.35, 12.0)] * len(draw_core.RESISTORS["aod_output"]) == [(0.35, 12.0)] * 2


def test_a_resistor_of_another_width_fails():
    cell = draw_core.Cell(db.Layout(), "r")
    with pytest.raises(ValueError, match="w 0.35 only"):
        draw_core.resistor(cell, 0.0, 0.0, 0.69, 12)


@pytest.fixture
def rcell(monkeypatch):
    """A cell of resistors alone: ra and rb a chain through m, rc and rd a pair to the ground."""
    monkeypatch.setitem(draw_core.RESISTORS, "rcell", {
        "ra": ("A", "M", 0.35, 15, 3), "rb": ("M", "B", 0.35, 15, 2),
        "rc": ("C", "VSS", 0.35, 15, 2), "rd": ("D", "VSS", 0.35, 15, 2)})
    monkeypatch.setitem(draw_core.PORTS, "rcell", "A B C D VSS")
    return draw_core.Cell(db.Layout(), "rcell")


def test_a_chain_in_order_bridges_its_own_joints_and_tracks_its_nets(rcell):
    _, _, _, tracks, _ = draw_core.resistor_row(rcell, 0.0, "rcell", ["ra", "rb"], 1)
    # ra's two joints and rb's one are bridged alone; m, a named net, keeps a track for the level above
    assert sorted(tracks) == ["A", "B", "M", "VSS"]
    assert boxes(rcell.layout, "polyres") == [(0.35, 15.0)] * 7


def test_a_pair_laid_a_b_b_a_takes_a_track_for_the_split_joint(rcell):
    _, _, _, tracks, _ = draw_core.resistor_row(rcell, 0.0, "rcell", ["rc:1", "rd:2", "rc:1"], 2)
    assert "RC_1" in tracks and "RD_1" not in tracks
    # the dummies' heads and both resistors' ground ends, above and below the row
    assert len(tracks["VSS"]) == 2


def test_a_resistor_left_half_drawn_or_overdrawn_fails(rcell):
    with pytest.raises(ValueError, match="segments left out"):
        draw_core.resistor_row(rcell, 0.0, "rcell", ["ra:2"], 1)
    with pytest.raises(ValueError, match="asks for 3"):
        draw_core.resistor_row(rcell, 0.0, "rcell", ["rb:3"], 1)


def test_a_row_of_two_sizes_fails(rcell, monkeypatch):
    monkeypatch.setitem(draw_core.RESISTORS["rcell"], "rb", ("M", "B", 0.35, 10, 2))
    with pytest.raises(ValueError, match="one size"):
        draw_core.resistor_row(rcell, 0.0, "rcell", ["ra", "rb"], 1)
