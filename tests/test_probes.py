import pytest

from measure import headroom, probe_faults
from measure.probes import instances, same_number

# the mirror as its schematic writes it, two finger groups a side, and as Magic's merged extraction
# names it, by number with drain and source as found
NETLIST = """* cells
.subckt aod_summing DPM DPP BL VSS
* nmos mirror
xmml_1 DPM BL SML VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 mult=4 m=4 sa=0.45 sb=2.9 sd=0.45 ad=2.9
+ as=2.9 pd=20.58 ps=20.58
xmml_2 DPM BL SML VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 mult=4 m=4 sa=2.9 sb=5.35 sd=0.45 ad=2.9 as=2.9
xmmr_1 DPP BL SMR VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 mult=8 m=8 sa=0.45 sb=2.9 sd=0.45 ad=2.9 as=2.9
xrml SML VSS VSS sky130_fd_pr__res_high_po_5p73 l=5.01
.ends aod_summing
.subckt aod_other A B
xmml A B B B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends aod_other
"""

EXTRACTED = """.subckt aod_summing DNP DNM DPP DPM GP GN VSS
X0 smr bl DPP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=3.9375 as=2.25 pd=18.2875 ps=10.45 m=8 mult=8
X3 sml bl DPM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=3.9375 as=2.25 pd=18.2875 ps=10.45 m=8 mult=8
X36 sml net_6 VSS sky130_fd_pr__res_high_po_5p73 l=5.01
.ends aod_summing
"""

DECK = """title
xdut a b c top
xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xpr pdr pgr 0 pbr sky130_fd_pr__nfet_01v8_lvt W=10.0 L=2
.end
"""

PROBES = {"xpl": ("aod_summing", "DPM", "BL", "SML"), "xpr": ("aod_summing", "DPP", "BL", "SMR")}


def test_instances_join_continuations_and_keep_their_subcircuit():
    inside = instances(NETLIST, "aod_summing")
    assert inside["xmml_1"] == ("sky130_fd_pr__nfet_01v8_lvt", {
        "w": "10", "l": "2", "mult": "4", "m": "4", "sa": "0.45", "sb": "2.9", "sd": "0.45", "ad": "2.9", "as": "2.9",
        "pd": "20.58", "ps": "20.58"})
    assert instances(NETLIST, "aod_other")["xmml"][0] == "sky130_fd_pr__nfet_01v8"
    assert set(instances(DECK)) == {"xdut", "xpl", "xpr"}


@pytest.mark.parametrize("netlist", [NETLIST, EXTRACTED], ids=["schematic", "extracted"])
def test_copies_of_the_mirrors_fingers_pass(netlist):
    assert probe_faults(DECK, netlist, PROBES) == []


@pytest.mark.parametrize("change, words", [
    (("xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=10 l=2", "xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=10 l=2.5"), "l=2.5"),
    (("xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=10 l=2", "xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=80 l=2"), "w=80"),
    (("xpr pdr pgr 0 pbr sky130_fd_pr__nfet_01v8_lvt", "xpr pdr pgr 0 pbr sky130_fd_pr__nfet_01v8"), "xpr is sky130_fd_pr__nfet_01v8,"),
    (("xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=10 l=2", "xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=2"), "m=2"),
    (("xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=10 l=2", "xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=10 l=2 sa=3"), "sa=3"),
    (("xpr pdr", "xpq pdr"), "no probe xpr"),
])
def test_a_probe_unlike_its_device_is_named(change, words):
    faults = probe_faults(DECK.replace(*change), NETLIST, PROBES)
    assert faults and any(words in fault for fault in faults)


def test_one_finger_group_unlike_the_probe_is_named():
    faults = probe_faults(DECK, NETLIST.replace("w=10 l=2 mult=4 m=4 sa=2.9", "w=12 l=2 mult=4 m=4 sa=2.9"), PROBES)
    assert faults == ["xpl has w=10, xmml_2 has w=12"]
    faults = probe_faults(DECK, EXTRACTED.replace("X3 sml bl DPM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2",
                                                  "X3 sml bl DPM VSS sky130_fd_pr__nfet_01v8 w=10 l=2"), PROBES)
    assert faults == ["xpl is sky130_fd_pr__nfet_01v8_lvt, x3 is sky130_fd_pr__nfet_01v8"]


def test_a_mirror_rewired_or_missing_in_the_netlist_is_named():
    faults = probe_faults(DECK, NETLIST.replace("xmmr_1 DPP BL SMR", "xmmr_1 DPP BL SML"), PROBES)
    assert faults == ["the netlist has no transistor on DPP BL SMR in aod_summing"]
    assert probe_faults(DECK, "", PROBES) == ["the netlist has no transistor on DPM BL SML in aod_summing",
                                              "the netlist has no transistor on DPP BL SMR in aod_summing"]


def test_junction_areas_may_differ():
    assert probe_faults(DECK.replace("w=10 l=2\n", "w=10 l=2 ad=1 ps=2\n"), NETLIST, PROBES) == []


def test_numbers_compare_as_numbers():
    assert same_number("10", "10.0") and same_number("2", "2")
    assert not same_number("10", "10.05") and not same_number(None, "10") and not same_number("10", None)
    assert not same_number("10u", "10") and same_number("10u", "10u")


def test_headroom_known_answer_and_refusals():
    assert headroom(0.141, 0.0944) == pytest.approx(0.0466)
    assert headroom(0.05, 0.09) == pytest.approx(-0.04)
    for vds, vdsat in ((0.1, float("nan")), (-0.01, 0.09), (0.1, 0.0), ("x", 0.1), (None, 0.1)):
        with pytest.raises(ValueError):
            headroom(vds, vdsat)
