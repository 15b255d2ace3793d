"""The drawn cells' schematics carry each finger's drawn diffusion extents.

Magic's extraction writes no sa, sb or sd, so signoff/stress.toml simulates the schematics of
every drawn cell with the extents that layout/draw_core.py draws. These tests hold the two
equal, finger by finger, and hold every matched finger's mean stress to what it copies.
"""
import re
import sys
from collections import Counter

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import draw_core  # noqa: E402
from measure.probes import wired  # noqa: E402

CELLS = list(draw_core.ROWS)
MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": "nfet_lvt",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt",
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
}


def schematic_fingers(text, cell):
    """Each transistor finger of the subcircuit as (device, kind, w, l, sa, sb, sd, nets), mult counted.

    An instance xNAME or xNAME_K is a finger group of the drawing's device NAME. A transistor with no
    sa, sb or sd, or a subcircuit that is not there, is an error.
    """
    if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
        raise ValueError(f"no subcircuit {cell}")
    out = []
    for name, (nodes, params) in wired(text, cell).items():
        model = nodes[-1] if len(nodes) == 5 else None
        if model not in MODELS:
            continue
        missing = [key for key in ("w", "l", "sa", "sb", "sd") if key not in params]
        if missing:
            raise ValueError(f"{cell}: {name} has no {', '.join(missing)}")
        device = re.sub(r"_\d+$", "", name[1:])
        nets = tuple(node.upper() for node in nodes[:4])
        finger = (device, MODELS[model], float(params["w"]), float(params["l"]),
                  float(params["sa"]), float(params["sb"]), float(params["sd"]), nets)
        out += [finger] * int(params.get("mult", 1))
    if not out:
        raise ValueError(f"{cell}: no transistors")
    return out


def drawn_fingers(cell):
    """Each drawn finger as (device, kind, w, l, sa, sb, sd, nets), from the drawing's own geometry."""
    devices = draw_core.DEVICES[cell]
    out = []
    for device, sa, sb in draw_core.diffusion(cell):
        kind, w, l, _, d, g, s, b = devices[device]
        out.append((device, kind, float(w), float(l), sa, sb, draw_core.SD, (d, g, s, b)))
    return out


def key(finger):
    # the models' stress is symmetric in sa and sb, so a mirrored finger is the same finger
    device, kind, w, l, sa, sb, sd, nets = finger
    return (device, kind, round(w, 3), round(l, 3), round(min(sa, sb), 3), round(max(sa, sb), 3), round(sd, 3),
            nets)


def differences(schematic, drawn):
    """Fingers the schematic has and the drawing lacks, and the other way round."""
    a, b = Counter(map(key, schematic)), Counter(map(key, drawn))
    return sorted((a - b).elements()), sorted((b - a).elements())


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_carries_the_drawn_extents(cell):
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    extra, missing = differences(schematic_fingers(text, cell), drawn_fingers(cell))
    assert not extra and not missing, f"schematic only: {extra[:5]}; drawing only: {missing[:5]}"


def test_one_finger_moved_is_found():
    text = (ROOT / "spice" / "aod_output.spice").read_text()
    moved = text.replace("xmnr NREP GN VSSO VSSO sky130_fd_pr__nfet_01v8_lvt w=6 l=1 mult=2 m=2 sa=75.85 sb=77.3",
                         "xmnr NREP GN VSSO VSSO sky130_fd_pr__nfet_01v8_lvt w=6 l=1 mult=2 m=2 sa=0.45 sb=152.7")
    assert moved != text, "the replica's line is not where this test expects it"
    extra, missing = differences(schematic_fingers(moved, "aod_output"), drawn_fingers("aod_output"))
    assert [f[0] for f in extra] == ["mnr", "mnr"] and [f[0] for f in missing] == ["mnr", "mnr"]
    assert extra[0][4:6] == (0.45, 152.7)


def test_a_finger_count_slip_is_found():
    # one mult=2 line of mn's switched segment written as mult=1: one finger short
    text = (ROOT / "spice" / "aod_output.spice").read_text()
    slipped = re.sub(r"^(xmns_1 .*?) mult=2 m=2", r"\1 mult=1 m=1", text, count=1, flags=re.M)
    assert slipped != text
    extra, missing = differences(schematic_fingers(slipped, "aod_output"), drawn_fingers("aod_output"))
    assert not extra and len(missing) == 1 and missing[0][0] == "mns"


def test_a_finger_on_the_wrong_segment_is_found():
    # the pair of mn's lp-active fingers next to the switched segment written on the switched gate gns
    text = (ROOT / "spice" / "aod_output.spice").read_text()
    slipped = re.sub(r"^xmn_34 OUT GN ", "xmn_34 OUT GNS ", text, count=1, flags=re.M)
    assert slipped != text
    extra, missing = differences(schematic_fingers(slipped, "aod_output"), drawn_fingers("aod_output"))
    assert [(f[0], f[7]) for f in extra] == [("mn", ("OUT", "GNS", "VSSO", "VSSO"))] * 2
    assert [(f[0], f[7]) for f in missing] == [("mn", ("OUT", "GN", "VSSO", "VSSO"))] * 2


def test_a_transistor_without_extents_fails():
    text = ".subckt aod_output A B\nxmn_1 OUT GN VSSO VSSO sky130_fd_pr__nfet_01v8_lvt w=6 l=1 mult=2 m=2\n.ends\n"
    with pytest.raises(ValueError, match="no sa, sb, sd"):
        schematic_fingers(text, "aod_output")


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        schematic_fingers("* nothing here\n", "aod_output")


@pytest.mark.parametrize("copy, target", draw_core.MATCHED, ids=lambda m: f"{m[0]}:{'+'.join(m[1])}")
def test_matched_fingers_share_their_surroundings(copy, target):
    a, b = draw_core.mean_stress(*copy), draw_core.mean_stress(*target)
    assert abs(a - b) <= draw_core.STRESS_TOLERANCE, f"{copy}: {a:.4f} against {target}: {b:.4f} per um"


@pytest.mark.parametrize("copy, tolerance", draw_core.MATCHED_REFERENCE, ids=lambda m: str(m))
def test_copies_of_undrawn_devices_have_the_reference_surroundings(copy, tolerance):
    a, b = draw_core.mean_stress(*copy), draw_core.reference_stress(*copy)
    assert abs(a - b) <= tolerance, f"{copy}: {a:.4f} against the reference {b:.4f} per um"


def test_the_replica_sits_inside_the_array():
    # known answer: the replica pair in the middle of 104 fingers of pitch 1.45 um with 0.45 um end strips
    replica = [(sa, sb) for dev, sa, sb in draw_core.diffusion("aod_output") if dev == "mnr"]
    assert sorted(replica) == [pytest.approx((75.85, 77.3)), pytest.approx((77.3, 75.85))]


def test_stress_term_known_answer():
    # 1/(0.45 + 0.5) + 1/(17 + 0.5) for the kit note's end finger against 2/17.5 for a middle one
    assert draw_core.stress(0.45, 17, 1) == pytest.approx(1 / 0.95 + 1 / 17.5)
    assert draw_core.stress(17, 0.45, 1) == draw_core.stress(0.45, 17, 1)
    assert draw_core.stress(17, 17, 1) == pytest.approx(2 / 17.5)
