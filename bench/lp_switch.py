from figures import emit, refuse, run_folder, waves
from measure import hold_excursion, hold_settling, in_lp, level_edges, window_mean, worst

BAND_V = 1e-3
FINAL_S = 1e-6
# each hold after an edge, as the deck holds it; the first hold, LP low from the start, is shorter
HOLD_S = 20e-6
FIRST_HOLD_S = 10e-6
# a settled hold: its last microsecond within a tenth of the band of the microsecond that ended 4 us
# before, so that a slow tail cannot pass for the final value
DRIFT_V = 0.1e-3
DRIFT_LOOKBACK_S = 4e-6
# the mode change's kick: the largest excursion from each hold's final value this soon after its edge
GLITCH_S = 5e-6
# a driver that lost its working point sits away from its input, settled but wrong
INPUT_TOLERANCE_V = 10e-3
# copies of the driver in the deck: the name of its figures and the suffix of its nodes
COPIES = (("mid", "a"), ("lo", "b"), ("test", "c"))
# LP low to high enters LP, high to low leaves it; the hold before the first edge is LP low
EDGES = (("enter", 1), ("leave", -1))
HOLD_MODES = (False, True, False)

record = waves(run_folder(), "lp_switch.raw")
wanted = ["v(lpx)", "v(vdd)", "v(test_c)"] + [f"v({name}_{node})" for _, node in COPIES
                                              for name in ("out", "lp", "inp")]
missing = [name for name in wanted if name not in record]
if missing:
    refuse([f"no wave {name} in the record" for name in missing])
t = record["time"]
v_dd = window_mean(t, record["v(vdd)"], t[0], t[-1])
edges = level_edges(t, record["v(lpx)"], v_dd / 2)
if [sense for _, sense in edges] != [sense for _, sense in EDGES]:
    refuse([f"the LP drive crosses mid-supply at {[(round(1e6 * at, 3), sense) for at, sense in edges]} (us, sense), "
            "not once up and once down"])
times = [at for at, _ in edges]
holds = [times[0] - t[0]] + [stop - start for start, stop in zip(times, times[1:] + [t[-1]])]
faults = []
if holds[0] < 0.99 * FIRST_HOLD_S:
    faults.append(f"LP is low for {1e6 * holds[0]:.2f} us before its first edge, under {1e6 * FIRST_HOLD_S:.0f} us")
faults += [f"the hold after the {name} edge lasts {1e6 * hold:.2f} us, under {1e6 * HOLD_S:.0f} us"
           for (name, _), hold in zip(EDGES, holds[1:]) if hold < 0.99 * HOLD_S]
if faults:
    refuse(faults)

if window_mean(t, record["v(test_c)"], t[0], t[-1]) < 0.8 * v_dd:
    faults.append("test: TEST is not high")
found, kicks = {}, {}
for copy, node in COPIES:
    out, pin, v_in = (record[f"v({name}_{node})"] for name in ("out", "lp", "inp"))
    trouble = []
    # each hold: the copy's own LP pin at its end (low, high, low), the output at its input, and a
    # last microsecond that has stopped moving
    for stop, wanted in zip(times + [t[-1]], HOLD_MODES):
        window = (stop - FINAL_S, stop)
        try:
            mode = in_lp(window_mean(t, pin, *window), window_mean(t, record["v(vdd)"], *window))
        except ValueError as exc:
            trouble.append(f"hold ending at {1e6 * stop:.2f} us: {exc}")
            continue
        if mode != wanted:
            trouble.append(f"LP is {'high' if mode else 'low'} at the end of the hold ending at {1e6 * stop:.2f} us")
        level = window_mean(t, v_in, *window)
        final = window_mean(t, out, *window)
        if abs(final - level) > INPUT_TOLERANCE_V:
            trouble.append(f"output at {final:.4f} V at {1e6 * stop:.2f} us, {1e3 * (final - level):.1f} mV from the input")
        drift = final - window_mean(t, out, stop - DRIFT_LOOKBACK_S - FINAL_S, stop - DRIFT_LOOKBACK_S)
        if abs(drift) > DRIFT_V:
            trouble.append(f"the output still moves {1e3 * drift:.3f} mV in the last {1e6 * DRIFT_LOOKBACK_S:.0f} us of the hold ending at {1e6 * stop:.2f} us")
    try:
        settled = hold_settling(t, out, times, BAND_V, FINAL_S)
        kicked = hold_excursion(t, out, times, FINAL_S, GLITCH_S)
    except ValueError as exc:
        trouble.append(str(exc))
    if trouble:
        faults += [f"{copy}: {reason}" for reason in trouble]
        continue
    for (name, _), result, kick in zip(EDGES, settled, kicked):
        found[(copy, name)] = result["time"]
        kicks[(copy, name)] = kick["excursion"]
        emit(f"{copy}_{name}_final_v", result["final"])
        emit(f"{copy}_{name}_us", 1e6 * result["time"])
        emit(f"{copy}_{name}_glitch_mv", 1e3 * kick["excursion"])
        emit(f"{copy}_{name}_glitch_at_us", 1e6 * kick["time"])

if faults:
    refuse(faults)
emit("switch_us", 1e6 * worst([found[(copy, name)] for copy in ("mid", "lo") for name, _ in EDGES], "max")[1])
emit("switch_test_us", 1e6 * worst([found[("test", name)] for name, _ in EDGES], "max")[1])
emit("glitch_mv", 1e3 * worst([abs(kick) for kick in kicks.values()], "max")[1])
