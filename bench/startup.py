import numpy as np

from figures import emit, refuse, run_folder, waves
from measure import in_lp, point_faults, settling_time, window_mean

OUT_BAND_V = 10e-3
IQ_BAND = 0.10
FINAL_S = 2e-6
INPUT_TOLERANCE_V = 10e-3
# the deck: every event at about 10 us and the record to 40 us, so each event is followed by about
# 30 us of steady conditions (the bias edge ends at 10.001 us)
RUN_S = 40e-6
HOLD_S = 29e-6
COPIES = "abc"
WAVES = [f"{kind}({name}_{copy})" for copy in COPIES for kind, name in
         (("v", "out"), ("i", "vsso"), ("i", "vddo"), ("v", "inp"), ("v", "lp"), ("v", "vdd"))] + ["v(pd_a)", "i(vib_c)"]

record = waves(run_folder(), "startup.raw")
missing = [name for name in ["time"] + WAVES if name not in record]
if missing:
    refuse([f"startup.raw holds no {', '.join(missing)}"])
t = np.real(record["time"])
if len(t) < 2 or (np.diff(t) <= 0).any():
    refuse(["startup.raw's time is empty or not increasing"])
end = t[-1]
if end < RUN_S * (1 - 1e-6):
    refuse([f"the record ends at {1e6 * end:.3f} us, before the deck's {1e6 * RUN_S:.0f} us"])
faults = []


def first_crossing(signal, level, rising=False):
    """Time at which a signal first passes level (falling unless rising), interpolated."""
    past = np.flatnonzero(signal >= level if rising else signal <= level)
    if not past.size or past[0] == 0:
        refuse([f"the event signal does not {'rise' if rising else 'fall'} through {level:.3g} during the run"])
    k = past[0]
    share = (signal[k - 1] - level) / (signal[k - 1] - signal[k])
    return float(t[k - 1] + share * (t[k] - t[k - 1]))


def event_time(name, origin, out, i_sink, i_source, v_in, v_lp, v_dd):
    final_out, final_iq, final_source, final_in = (window_mean(t, wave, end - FINAL_S, end) for wave in (out, i_sink, i_source, v_in))
    # the load range from the copy's own LP pin at the end of the run
    try:
        lp = in_lp(window_mean(t, v_lp, end - FINAL_S, end), window_mean(t, v_dd, end - FINAL_S, end))
    except ValueError as exc:
        faults.append(f"{name}: {exc}")
        return None
    emit(f"{name}_out_v", final_out)
    emit(f"{name}_isink_ua", 1e6 * final_iq)
    emit(f"{name}_isource_ua", 1e6 * final_source)
    # a driver that never started leaves the output where the load holds it, settled but wrong
    if abs(final_out - final_in) > INPUT_TOLERANCE_V:
        faults.append(f"{name}: output ends at {final_out:.4f} V, {1e3 * (final_out - final_in):.1f} mV from the input")
    faults.extend(f"{name}: {fault}" for fault in point_faults(final_out, final_in, final_iq, final_source, idle=False, lp=lp))
    if faults:
        return None
    t_out = settling_time(t, out, origin, OUT_BAND_V, final=final_out)
    t_iq = settling_time(t, i_sink, origin, IQ_BAND * final_iq, final=final_iq)
    value = max(t_out, t_iq)
    emit(f"t_{name}_us", 1e6 * value)
    return value


# each event's origin: PD falling through half supply, the ramped supply reaching its final value,
# the bias current rising through half its final value
supply = np.real(record["v(vdd_b)"])
vdd = window_mean(t, supply, end - FINAL_S, end)
t_pd = first_crossing(np.real(record["v(pd_a)"]), vdd / 2)
t_ramp = first_crossing(supply, vdd * (1 - 1e-6), rising=True)
bias = np.real(record["i(vib_c)"])
t_bias = first_crossing(bias, window_mean(t, bias, end - FINAL_S, end) / 2, rising=True)
late = [f"{name} at {1e6 * at:.3f} us leaves {1e6 * (end - at):.3f} us of the record, under {1e6 * HOLD_S:.0f} us"
        for name, at in (("pd", t_pd), ("ramp", t_ramp), ("bias", t_bias)) if end - at < HOLD_S]
if late:
    refuse(late)
times = [
    event_time("pd", t_pd, record["v(out_a)"], record["i(vsso_a)"], -record["i(vddo_a)"], record["v(inp_a)"], record["v(lp_a)"], record["v(vdd_a)"]),
    event_time("ramp", t_ramp, record["v(out_b)"], record["i(vsso_b)"], -record["i(vddo_b)"], record["v(inp_b)"], record["v(lp_b)"], record["v(vdd_b)"]),
    event_time("bias", t_bias, record["v(out_c)"], record["i(vsso_c)"], -record["i(vddo_c)"], record["v(inp_c)"], record["v(lp_c)"], record["v(vdd_c)"]),
]
if faults:
    refuse(faults)
emit("t_us", 1e6 * max(times))
