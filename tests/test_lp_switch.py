"""The lp_switch post on synthetic records of known settling, and on records it must refuse."""
import math

import numpy as np
import pytest

from rawwrite import write_raw
from test_posts import post

VDD = 1.8
EDGES_S = (10e-6, 30e-6)
STOP_S = 50e-6
BAND = 1e-3
# the output's offset in LP, so that the two holds' final values differ
LP_SHIFT_V = 2e-3


def lp_case(folder, taus, kick_v=10e-3, inputs=(0.9, 0.5, 0.9), stop=STOP_S, lp_level=1.0, drop=(), test_v=VDD,
            out_shift=(0, 0, 0), kicks=None):
    """A record of the deck's vectors: each output leaves its final value by kick_v at each LP edge
    (up on entering, down on leaving, or by kicks[(copy, edge)] where given) and returns exponentially
    with its tau (copy, edge) from taus."""
    t = np.unique(np.concatenate((np.arange(0, stop, 10e-9), [stop], [e + 1e-9 for e in EDGES_S])))
    lpx = np.interp(t, [0, EDGES_S[0], EDGES_S[0] + 1e-9, EDGES_S[1], EDGES_S[1] + 1e-9, stop],
                    [0, 0, VDD, VDD, 0, 0])
    columns = {"time": t, "v(lpx)": lpx, "v(vdd)": np.full_like(t, VDD)}
    for (copy, node), level, shift in zip((("mid", "a"), ("lo", "b"), ("test", "c")), inputs, out_shift):
        out = np.full_like(t, level + shift)
        for (edge_name, edge), sign in zip((("enter", EDGES_S[0]), ("leave", EDGES_S[1])), (1, -1)):
            after = t > edge
            final = level + shift + (LP_SHIFT_V if edge_name == "enter" else 0.0)
            kick = (kicks or {}).get((copy, edge_name), sign * kick_v)
            out[after] = final + kick * np.exp(-(t[after] - edge) / taus[(copy, edge_name)])
        columns[f"v(lp_{node})"] = lpx * lp_level
        columns[f"v(inp_{node})"] = np.full_like(t, level)
        columns[f"v(out_{node})"] = out
    columns["v(test_c)"] = np.full_like(t, test_v)
    for name in drop:
        del columns[name]
    write_raw(folder / "lp_switch.raw", columns)


TAUS = {("mid", "enter"): 50e-9, ("mid", "leave"): 100e-9, ("lo", "enter"): 200e-9, ("lo", "leave"): 80e-9,
        ("test", "enter"): 150e-9, ("test", "leave"): 300e-9}


def expected_us(tau, kick_v=10e-3):
    return 1e6 * tau * math.log(kick_v / BAND)


def test_each_edge_and_copy_is_timed(tmp_path):
    lp_case(tmp_path, TAUS)
    code, figures, text = post("lp_switch.py", tmp_path)
    assert code == 0, text
    for (copy, edge), tau in TAUS.items():
        assert figures[f"{copy}_{edge}_us"] == pytest.approx(expected_us(tau), rel=0.02), (copy, edge)
    assert figures["mid_enter_final_v"] == pytest.approx(0.9 + LP_SHIFT_V, abs=1e-5)
    assert figures["lo_leave_final_v"] == pytest.approx(0.5, abs=1e-5)
    assert figures["switch_us"] == pytest.approx(expected_us(200e-9), rel=0.02)
    assert figures["switch_test_us"] == pytest.approx(expected_us(300e-9), rel=0.02)


@pytest.mark.parametrize("slow", [("mid", "enter"), ("mid", "leave"), ("lo", "enter"), ("lo", "leave")])
def test_switch_takes_the_worst_of_the_two_copies_without_test(tmp_path, slow):
    taus = {key: 60e-9 for key in TAUS}
    taus[slow] = 400e-9
    # the test copy's slower edge stays out of switch_us
    taus[("test", "leave")] = 900e-9
    lp_case(tmp_path, taus)
    code, figures, text = post("lp_switch.py", tmp_path)
    assert code == 0, text
    assert figures["switch_us"] == pytest.approx(expected_us(400e-9), rel=0.02)
    assert figures["switch_test_us"] == pytest.approx(expected_us(900e-9), rel=0.02)


@pytest.mark.parametrize("slow", ["enter", "leave"])
def test_switch_test_takes_the_worse_test_edge(tmp_path, slow):
    taus = {key: 60e-9 for key in TAUS}
    taus[("test", slow)] = 250e-9
    lp_case(tmp_path, taus)
    code, figures, text = post("lp_switch.py", tmp_path)
    assert code == 0, text
    assert figures["switch_test_us"] == pytest.approx(expected_us(250e-9), rel=0.02)
    assert figures["switch_us"] == pytest.approx(expected_us(60e-9), rel=0.02)


def kick_mv(kick_v, tau):
    """The kick as the record's first sample after the edge holds it: 1 ns after the drive's ramp starts."""
    return 1e3 * kick_v * math.exp(-1e-9 / tau)


@pytest.mark.parametrize("sign", [1, -1])
def test_glitch_reads_a_known_kick_with_its_sign(tmp_path, sign):
    kicks = {key: 2e-3 for key in TAUS}
    kicks[("lo", "leave")] = sign * 37e-3
    lp_case(tmp_path, TAUS, kicks=kicks)
    code, figures, text = post("lp_switch.py", tmp_path)
    assert code == 0, text
    assert figures["lo_leave_glitch_mv"] == pytest.approx(kick_mv(sign * 37e-3, TAUS[("lo", "leave")]), rel=1e-3)
    assert figures["mid_enter_glitch_mv"] == pytest.approx(kick_mv(2e-3, TAUS[("mid", "enter")]), rel=1e-3)
    # the edge is where the drive's 1 ns ramp crosses mid-supply, half a nanosecond before that sample
    assert figures["lo_leave_glitch_at_us"] == pytest.approx(0.5e-3, rel=1e-3)
    assert figures["glitch_mv"] == pytest.approx(abs(kick_mv(37e-3, TAUS[("lo", "leave")])), rel=1e-3)


PAIRS = [(("mid", "enter"), ("test", "leave")), (("lo", "leave"), ("mid", "leave")), (("test", "enter"), ("lo", "enter"))]


@pytest.mark.parametrize("large, small", PAIRS + [(b, a) for a, b in PAIRS])
def test_glitch_takes_the_largest_kick_of_any_copy_and_edge(tmp_path, large, small):
    kicks = {key: 3e-3 for key in TAUS}
    taus = {key: 100e-9 for key in TAUS}
    # the larger kick down, a smaller one up elsewhere: the pick is by magnitude
    kicks[large], kicks[small] = -30e-3, 20e-3
    lp_case(tmp_path, taus, kicks=kicks)
    code, figures, text = post("lp_switch.py", tmp_path)
    assert code == 0, text
    assert figures["glitch_mv"] == pytest.approx(kick_mv(30e-3, 100e-9), rel=1e-3)
    assert figures[f"{large[0]}_{large[1]}_glitch_mv"] == pytest.approx(kick_mv(-30e-3, 100e-9), rel=1e-3)
    assert figures[f"{small[0]}_{small[1]}_glitch_mv"] == pytest.approx(kick_mv(20e-3, 100e-9), rel=1e-3)


@pytest.mark.parametrize("order", [(25e-3, 12e-3), (12e-3, 25e-3)])
def test_glitch_takes_the_larger_edge_of_one_copy(tmp_path, order):
    taus = {key: 100e-9 for key in TAUS}
    kicks = {key: 1e-3 for key in TAUS}
    kicks[("test", "enter")], kicks[("test", "leave")] = order
    lp_case(tmp_path, taus, kicks=kicks)
    code, figures, text = post("lp_switch.py", tmp_path)
    assert code == 0, text
    assert figures["glitch_mv"] == pytest.approx(kick_mv(max(order), 100e-9), rel=1e-3)


def test_glitch_ignores_a_kick_after_its_window(tmp_path):
    # a kick 6 us after the leave edge, past the 5 us window, on top of a small one at the edge
    lp_case(tmp_path, TAUS, kicks={key: 2e-3 for key in TAUS})
    from measure import read
    vectors = read(tmp_path / "lp_switch.raw")
    t = vectors["time"]
    late = t > EDGES_S[1] + 6e-6
    vectors["v(out_a)"][late] += 20e-3 * np.exp(-(t[late] - EDGES_S[1] - 6e-6) / 100e-9)
    write_raw(tmp_path / "lp_switch.raw", {name: vectors[name] for name in vectors})
    code, figures, text = post("lp_switch.py", tmp_path)
    assert code == 0, text
    assert figures["glitch_mv"] == pytest.approx(max(kick_mv(2e-3, tau) for tau in TAUS.values()), rel=1e-3)
    assert figures["mid_leave_glitch_mv"] == pytest.approx(kick_mv(2e-3, TAUS[("mid", "leave")]), rel=1e-3)


@pytest.mark.parametrize("wave", ["v(out_c)", "v(lp_a)", "v(inp_b)"])
def test_missing_wave_is_named(tmp_path, wave):
    lp_case(tmp_path, TAUS, drop=(wave,))
    code, figures, text = post("lp_switch.py", tmp_path)
    assert code != 0 and not figures
    assert f"no wave {wave} in the record" in text


def test_short_record_prints_no_glitch(tmp_path):
    lp_case(tmp_path, TAUS, stop=45e-6)
    code, figures, text = post("lp_switch.py", tmp_path)
    assert code != 0 and "glitch_mv" not in figures
    assert "under 20 us" in text


def test_missing_record_fails(tmp_path):
    code, figures, _ = post("lp_switch.py", tmp_path)
    assert code != 0 and not figures


def test_garbled_record_fails(tmp_path):
    (tmp_path / "lp_switch.raw").write_text("Title: test case\nPlotname: Transient Analysis\nValues:\n 0 1e-9\n")
    code, figures, _ = post("lp_switch.py", tmp_path)
    assert code != 0 and not figures


def test_missing_vector_fails(tmp_path):
    lp_case(tmp_path, TAUS, drop=("v(out_b)",))
    code, figures, _ = post("lp_switch.py", tmp_path)
    assert code != 0 and "switch_us" not in figures


REFUSED = {
    "short run": ({"stop": 45e-6}, "under 20 us"),
    "pin at mid-supply": ({"lp_level": 0.5}, "neither low nor high"),
    "output off its input": ({"out_shift": (0, 0.05, 0)}, "from the input"),
    "test low": ({"test_v": 0.0}, "TEST is not high"),
    "still moving": ({"taus": {**TAUS, ("lo", "leave"): 20e-6}}, "still moves"),
}


@pytest.mark.parametrize("case", list(REFUSED))
def test_refused_records_print_no_worst(tmp_path, case):
    change, reason = REFUSED[case]
    arguments = {"taus": TAUS, **change}
    lp_case(tmp_path, **arguments)
    code, figures, text = post("lp_switch.py", tmp_path)
    assert code != 0, text
    assert "switch_us" not in figures and "switch_test_us" not in figures and "glitch_mv" not in figures
    assert reason in text


def test_lp_that_never_toggles_is_refused(tmp_path):
    lp_case(tmp_path, TAUS)
    from measure import read
    vectors = read(tmp_path / "lp_switch.raw")
    vectors["v(lpx)"] = np.zeros_like(vectors["time"])
    write_raw(tmp_path / "lp_switch.raw", {name: vectors[name] for name in vectors})
    code, figures, text = post("lp_switch.py", tmp_path)
    assert code != 0 and not figures and "not once up and once down" in text
