import pytest

from measure import headroom, probe_faults
from measure.probes import instances

NETLIST = """* cells
.subckt aod_summing DPM DPP BL VSS
* nmos mirror
xmml DPM BL SML VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2
+ pd=160.6 ps=160.6
xmmr DPP BL SMR VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
.ends aod_summing
.subckt aod_other A B
xmml A B B B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends aod_other
"""

DECK = """title
xdut a b c top
xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=80 l=2
xpr pdr pgr 0 pbr sky130_fd_pr__nfet_01v8_lvt W=80 L=2
.end
"""

PROBES = {"xpl": ("aod_summing", "xmml"), "xpr": ("aod_summing", "xmmr")}


def test_instances_join_continuations_and_keep_their_subcircuit():
    inside = instances(NETLIST, "aod_summing")
    assert inside["xmml"] == ("sky130_fd_pr__nfet_01v8_lvt", {"w": "80", "l": "2", "ad": "23.2", "as": "23.2", "pd": "160.6", "ps": "160.6"})
    assert instances(NETLIST, "aod_other")["xmml"][0] == "sky130_fd_pr__nfet_01v8"
    assert set(instances(DECK)) == {"xdut", "xpl", "xpr"}


def test_copies_of_the_mirror_pass():
    assert probe_faults(DECK, NETLIST, PROBES) == []


@pytest.mark.parametrize("change, words", [
    (("xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=80 l=2", "xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=80 l=2.5"), "l=2.5"),
    (("xpr pdr pgr 0 pbr sky130_fd_pr__nfet_01v8_lvt", "xpr pdr pgr 0 pbr sky130_fd_pr__nfet_01v8"), "xpr is sky130_fd_pr__nfet_01v8,"),
    (("xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=80 l=2", "xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=80 l=2 m=2"), "m=2"),
    (("xpr pdr", "xpq pdr"), "no probe xpr"),
])
def test_a_probe_unlike_its_device_is_named(change, words):
    faults = probe_faults(DECK.replace(*change), NETLIST, PROBES)
    assert faults and any(words in fault for fault in faults)


def test_a_mirror_changed_or_renamed_in_the_netlist_is_named():
    faults = probe_faults(DECK, NETLIST.replace("w=80 l=2 ad=23.2 as=23.2 pd", "w=80 l=2 sa=1 ad=23.2 as=23.2 pd"), PROBES)
    assert any("sa=None" in fault for fault in faults)
    faults = probe_faults(DECK, NETLIST.replace("xmmr", "x1"), PROBES)
    assert faults == ["the netlist has no xmmr in aod_summing"]
    assert probe_faults(DECK, "", PROBES) == ["the netlist has no xmml in aod_summing", "the netlist has no xmmr in aod_summing"]


def test_junction_areas_may_differ():
    assert probe_faults(DECK.replace("w=80 l=2\n", "w=80 l=2 ad=1 ps=2\n"), NETLIST, PROBES) == []


def test_headroom_known_answer_and_refusals():
    assert headroom(0.141, 0.0944) == pytest.approx(0.0466)
    assert headroom(0.05, 0.09) == pytest.approx(-0.04)
    for vds, vdsat in ((0.1, float("nan")), (-0.01, 0.09), (0.1, 0.0), ("x", 0.1), (None, 0.1)):
        with pytest.raises(ValueError):
            headroom(vds, vdsat)
