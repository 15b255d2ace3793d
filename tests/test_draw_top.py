"""The top cell's script: each leaf's ports as the top's nets, and the pins it finds in a leaf."""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import draw_top  # noqa: E402
import klayout.db as db  # noqa: E402


def test_every_leaf_port_maps_to_its_top_net():
    nets, ports = draw_top.connections()
    assert ports == "INP INN OUT TPIN IBIAS PD TEST LP VDD VSS VDDO VSSO".split()
    assert nets["aod_output"]["VSSO"] == "VSSO" and nets["aod_test"]["NREP"] == "NREP"
    assert nets["aod_inpair"]["DNP"] == nets["aod_summing"]["DNP"] == "DNP"


def test_a_leaf_that_is_not_placed_fails(monkeypatch):
    monkeypatch.setattr(draw_top, "ORDER", draw_top.ORDER[:-1])
    with pytest.raises(ValueError, match="not those placed"):
        draw_top.connections()


def leaf(labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("leaf")
    pin = layout.layer(*draw_top.L["met3_pin"])
    cell.shapes(pin).insert(db.DBox(0, 0, 1, 10))
    cell.shapes(pin).insert(db.DBox(3, 0, 4, 10))
    for text, x, y in labels:
        cell.shapes(layout.layer(*draw_top.L["met3_label"])).insert(db.DText(text, x, y))
    return layout, cell


def test_pins_are_found_under_their_labels():
    layout, cell = leaf([("A", 0.5, 5), ("B", 3.5, 2)])
    found = draw_top.pins(layout, cell)
    assert found["A"] == db.DBox(0, 0, 1, 10) and found["B"] == db.DBox(3, 0, 4, 10)


def test_a_label_off_every_pin_fails():
    layout, cell = leaf([("A", 0.5, 5), ("B", 2.0, 2)])
    with pytest.raises(ValueError, match="B lies on 0 pins"):
        draw_top.pins(layout, cell)
