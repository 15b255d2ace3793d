import numpy as np

from figures import emit, refuse, run_folder, waves
from measure import settling_time, window_mean

BAND_V = 1e-3
FINAL_TOLERANCE_V = 10e-3
FINAL_S = 1e-6
# the deck's edges and holds: 0.3 V to 1.3 V at 10 us, back at 20 us, each level held 10 us
HOLD_S = 10e-6
EDGES = (("rise", 10e-6, 1.3), ("fall", 20e-6, 0.3))
START_V = 0.3
# slew between 20 % and 80 % of the rising step
SLEW_SHARES = (0.2, 0.8)

record = waves(run_folder(), "step.raw")
missing = [name for name in ("time", "v(out)") if name not in record]
if missing:
    refuse([f"step.raw holds no {', '.join(missing)}"])
t, v_out = np.real(record["time"]), np.real(record["v(out)"])
if len(t) < 2 or (np.diff(t) <= 0).any():
    refuse(["step.raw's time is empty or not increasing"])
end = EDGES[-1][1] + HOLD_S
if t[0] > 0 or t[-1] < end * (1 - 1e-6):
    refuse([f"the record runs from {1e6 * t[0]:.3f} to {1e6 * t[-1]:.3f} us, not over the deck's 0 to {1e6 * end:.0f} us"])

faults, found = [], {}
for name, edge, level in EDGES:
    stop = min(edge + HOLD_S, t[-1])
    final = window_mean(t, v_out, stop - FINAL_S, stop)
    found[f"{name}_final_v"] = final
    if abs(final - level) > FINAL_TOLERANCE_V:
        faults.append(f"{name}: final value {final:.4f} V is {1e3 * (final - level):.1f} mV from the input {level} V")
        continue
    hold = t <= stop
    found[f"{name}_us"] = 1e6 * settling_time(t[hold], v_out[hold], edge, BAND_V, final=final)


def crossing(level, start, stop):
    """First time in [start, stop] at which the output rises through level, interpolated."""
    inside = np.flatnonzero((t >= start) & (t <= stop))
    above = inside[v_out[inside] >= level]
    if not above.size or above[0] == inside[0]:
        return None
    k = above[0]
    return t[k - 1] + (level - v_out[k - 1]) / (v_out[k] - v_out[k - 1]) * (t[k] - t[k - 1])


step = EDGES[0][2] - START_V
low, high = (START_V + share * step for share in SLEW_SHARES)
t_low, t_high = (crossing(level, EDGES[0][1], EDGES[1][1]) for level in (low, high))
if t_low is None or t_high is None or not t_high > t_low:
    faults.append(f"rise: the output does not pass {low:.2f} V and then {high:.2f} V between the edges, so no slew")
else:
    found["slew_vus"] = 1e-6 * (high - low) / (t_high - t_low)
for name, value in found.items():
    emit(name, value)
if faults:
    refuse(faults)
